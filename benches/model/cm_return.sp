model block run: common-mode return at the middle of the line, differential y
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

vp p 0 dc 0 ac 0.5
vn n 0 dc 0 ac -0.5
xdut p n 0 cm_return

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 21 55g 65g
let y = (i(vn) - i(vp)) / 2
wrdata cm_return y
.endc
.end

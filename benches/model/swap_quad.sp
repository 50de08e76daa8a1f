model block run: swap quad differential y-parameters, both paths
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* each side driven differentially in turn, the other side held at 0 v
vap ap 0 dc 0 ac 0.5
van an 0 dc 0 ac -0.5
vbp bp 0 dc 0 ac 0
vbn bn 0 dc 0 ac 0

* swap and swap_b from their drivers, straight path first
vsup vsup 0 {vdd}
vin in 0 {vdd}
vinb inb 0 0
xdrv in swap vsup 0 driver
xdrvb inb swap_b vsup 0 driver
xdut ap an bp bn swap swap_b 0 swap_quad

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let supply = v(vsup)
set supply = "$&supply"

* straight path
alter vap ac = 0.5
alter van ac = -0.5
alter vbp ac = 0
alter vbn ac = 0
ac lin 21 55g 65g
let y11 = (i(van) - i(vap)) / 2
let y21 = (i(vbn) - i(vbp)) / 2
wrdata quad_straight_a y11 y21
alter vap ac = 0
alter van ac = 0
alter vbp ac = 0.5
alter vbn ac = -0.5
ac lin 21 55g 65g
let y12 = (i(van) - i(vap)) / 2
let y22 = (i(vbn) - i(vbp)) / 2
wrdata quad_straight_b y12 y22

* crossed path
alter vin dc = 0
alter vinb dc = $supply
alter vap ac = 0.5
alter van ac = -0.5
alter vbp ac = 0
alter vbn ac = 0
ac lin 21 55g 65g
let y11 = (i(van) - i(vap)) / 2
let y21 = (i(vbn) - i(vbp)) / 2
wrdata quad_crossed_a y11 y21
alter vap ac = 0
alter van ac = 0
alter vbp ac = 0.5
alter vbn ac = -0.5
ac lin 21 55g 65g
let y12 = (i(van) - i(vap)) / 2
let y22 = (i(vbn) - i(vbp)) / 2
wrdata quad_crossed_b y12 y22
.endc
.end

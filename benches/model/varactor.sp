model block run: varactor differential admittance, both controls
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* line held at 0 v, as the port inductors hold it
vap a 0 dc 0 ac 0.5
van b 0 dc 0 ac -0.5

* control from its driver
vin in 0 0
vsup vsup 0 {vdd}
xdrv in ctl vsup 0 driver
xdut a b ctl varactor

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let supply = v(vsup)
set supply = "$&supply"

* driver input low, so the control is at vdd and the channel inverted
ac lin 21 55g 65g
let y = (i(van) - i(vap)) / 2
wrdata varactor_inverted y

alter vin dc = $supply
ac lin 21 55g 65g
let y = (i(van) - i(vap)) / 2
wrdata varactor_depleted y
.endc
.end

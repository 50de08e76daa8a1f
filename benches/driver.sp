driver edge into one section control
.param vdd=1.2

vsup vdd 0 {vdd}

* logic edge into the logic's own output buffer and the wire to the driver
vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rsrc src th 1k
xbuf buf th vdd 0 sg13g2_buf_16
cwth buf 0 10f
xdrv buf ctl vdd 0 driver

* one section's control: its three units and the wire to them. the line between them
* is left out, since it is nearly a short at the edge's frequencies and each unit sees
* the 50 ohm ports that hold the line at 0 V
cw ctl 0 20f
xv1 ap1 an1 ctl varactor
xv2 ap2 an2 ctl varactor
xv3 ap3 an3 ctl varactor
rap1 ap1 0 50
ran1 an1 0 50
rap2 ap2 0 50
ran2 an2 0 50
rap3 ap3 0 50
ran3 an3 0 50

* n-well junction of each unit, which magic does not extract. the kit models no plain
* n-well, so its isolated well to substrate diode stands in, sized to the drawn well
xwell1 ctl 0 ddnwpsub w=6.56u l=15.34u
xwell2 ctl 0 ddnwpsub w=6.56u l=15.34u
xwell3 ctl 0 ddnwpsub w=6.56u l=15.34u

.control
save v(ctl)
tran 5p 3.5n 0 5p

let rail = v(ctl)[0]
let low = 0.1 * rail
let high = 0.9 * rail
meas tran fall trig v(ctl) val=$&high fall=1 targ v(ctl) val=$&low fall=1
meas tran rise trig v(ctl) val=$&low rise=1 targ v(ctl) val=$&high rise=1
let fall_ps = fall * 1e12
let rise_ps = rise * 1e12
let edge_ps = max(fall_ps, rise_ps)
print fall_ps rise_ps edge_ps
.endc
.end

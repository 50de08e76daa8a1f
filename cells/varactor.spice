.subckt varactor a b ctl
* units of four 0.15 um fingers at 0.14 um, each with its own gate strap: the rf model
* puts a fixed gate access resistance on every device, so one large device has q under 2
* and sixteen small ones reach about 12 at ss_hot with cmax/cmin of 1.6.
* the sixteen units of an array are one kit device with m=16. this costs one psp
* evaluation instead of sixteen, and the units share one mismatch draw, which overstates
* an array's mismatch

* gate a
xa ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1 m=16

* gate b
xb ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1 m=16

.ends varactor

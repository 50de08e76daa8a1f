.subckt varactor a b ctl
* units of four 0.15 um fingers at 0.14 um, each with its own gate strap: the rf model
* puts a fixed gate access resistance on every device, so one large device has q under 2
* and sixteen small ones reach about 12 at ss_hot with cmax/cmin of 1.6
* gate a
xa1 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa2 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa3 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa4 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa5 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa6 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa7 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa8 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa9 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa10 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa11 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa12 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa13 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa14 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa15 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xa16 ctl a ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1

* gate b
xb1 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb2 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb3 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb4 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb5 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb6 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb7 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb8 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb9 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb10 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb11 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb12 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb13 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb14 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb15 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1
xb16 ctl b ctl ctl sg13_lv_pmos w=0.6u l=0.14u ng=4 as=0.159p ad=0.114p ps=2.42u pd=1.52u rfmode=1

* n-well to substrate, about 12 um x 4 um
cwell ctl 0 15f
.ends varactor

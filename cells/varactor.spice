.subckt varactor a b ctl
* one ladder node. fingers of 1.25 um, so that the rf card's width offset gives under a
* third of the tuning rather than most of it while each finger's own gate stays short,
* l = 0.15 um for cmax/cmin of about 1.7 with q about 12 at ss_hot, and 16 fingers a gate.
* each finger is one device with ng=1, as magic extracts it, because the rf card widens
* each device for its charge rather than each finger

* gate a
xa ctl a ctl ctl sg13_lv_pmos w=1.25u l=0.15u ng=1 as=0.2375p ad=0.2375p ps=0.38u pd=0.38u rfmode=1 m=16

* gate b
xb ctl b ctl ctl sg13_lv_pmos w=1.25u l=0.15u ng=1 as=0.2375p ad=0.2375p ps=0.38u pd=0.38u rfmode=1 m=16

.ends varactor

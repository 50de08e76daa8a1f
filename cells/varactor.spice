.subckt varactor a b ctl
* provisional unit: 16 fingers of 1.5 um at 0.15 um a gate
xa ctl a ctl ctl sg13_lv_pmos w=24u l=0.15u ng=16 rfmode=1
xb ctl b ctl ctl sg13_lv_pmos w=24u l=0.15u ng=16 rfmode=1
.ends varactor

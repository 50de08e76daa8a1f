sg13_lv mos against gate voltage
.param vds=0.6

* pmos gate and drain mirror the nmos ones, so one sweep serves both
vgs gate_n 0 0
egate gate_p 0 gate_n 0 -1
vdn drain_n 0 {vds}
vdp drain_p 0 {-vds}

xn130 drain_n gate_n 0 0 sg13_lv_nmos w=5u l=0.13u ng=5
xp130 drain_p gate_p 0 0 sg13_lv_pmos w=5u l=0.13u ng=5
xp140 drain_p gate_p 0 0 sg13_lv_pmos w=5u l=0.14u ng=5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @n.xn130.nsg13_lv_nmos[ids] @n.xn130.nsg13_lv_nmos[gm] @n.xn130.nsg13_lv_nmos[gds] @n.xn130.nsg13_lv_nmos[fug]
save @n.xp130.nsg13_lv_pmos[ids] @n.xp130.nsg13_lv_pmos[gm] @n.xp130.nsg13_lv_pmos[gds] @n.xp130.nsg13_lv_pmos[fug]
save @n.xp140.nsg13_lv_pmos[ids] @n.xp140.nsg13_lv_pmos[gm] @n.xp140.nsg13_lv_pmos[gds] @n.xp140.nsg13_lv_pmos[fug]
dc vgs 0 1.2 5m
wrdata mos_lv.txt all
.endc
.end

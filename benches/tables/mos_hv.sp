sg13_hv mos against gate voltage
.param vds=1.5

* pmos gate and drain mirror the nmos ones, so one sweep serves both
vgs gate_n 0 0
egate gate_p 0 gate_n 0 -1
vdn drain_n 0 {vds}
vdp drain_p 0 {-vds}

xn450 drain_n gate_n 0 0 sg13_hv_nmos w=5u l=0.45u ng=5
xn500 drain_n gate_n 0 0 sg13_hv_nmos w=5u l=0.5u ng=5
xn1000 drain_n gate_n 0 0 sg13_hv_nmos w=5u l=1u ng=5
xn2000 drain_n gate_n 0 0 sg13_hv_nmos w=5u l=2u ng=5
xn10000 drain_n gate_n 0 0 sg13_hv_nmos w=5u l=10u ng=5
xp450 drain_p gate_p 0 0 sg13_hv_pmos w=5u l=0.45u ng=5
xp1000 drain_p gate_p 0 0 sg13_hv_pmos w=5u l=1u ng=5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save @n.xn450.nsg13_hv_nmos[ids] @n.xn450.nsg13_hv_nmos[gm] @n.xn450.nsg13_hv_nmos[gds] @n.xn450.nsg13_hv_nmos[fug]
save @n.xn500.nsg13_hv_nmos[ids] @n.xn500.nsg13_hv_nmos[gm] @n.xn500.nsg13_hv_nmos[gds] @n.xn500.nsg13_hv_nmos[fug]
save @n.xn1000.nsg13_hv_nmos[ids] @n.xn1000.nsg13_hv_nmos[gm] @n.xn1000.nsg13_hv_nmos[gds] @n.xn1000.nsg13_hv_nmos[fug]
save @n.xn2000.nsg13_hv_nmos[ids] @n.xn2000.nsg13_hv_nmos[gm] @n.xn2000.nsg13_hv_nmos[gds] @n.xn2000.nsg13_hv_nmos[fug]
save @n.xn10000.nsg13_hv_nmos[ids] @n.xn10000.nsg13_hv_nmos[gm] @n.xn10000.nsg13_hv_nmos[gds] @n.xn10000.nsg13_hv_nmos[fug]
save @n.xp450.nsg13_hv_pmos[ids] @n.xp450.nsg13_hv_pmos[gm] @n.xp450.nsg13_hv_pmos[gds] @n.xp450.nsg13_hv_pmos[fug]
save @n.xp1000.nsg13_hv_pmos[ids] @n.xp1000.nsg13_hv_pmos[gm] @n.xp1000.nsg13_hv_pmos[gds] @n.xp1000.nsg13_hv_pmos[fug]
dc vgs 0 3.3 10m
wrdata mos_hv.txt all
.endc
.end

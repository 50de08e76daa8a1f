.subckt gilbert lo_p lo_n rf_p rf_n det_p det_n vtest nbias off vss
* self-heating is off in every npn13g2 (selft=0): its model stalls at zero current,
* and every device starts there when vtest comes up

* lo coupling, bias resistors high to keep the lo inputs light
xclp lo_p lo_base_p cap_cmim w=10u l=10u
xcln lo_n lo_base_n cap_cmim w=10u l=10u
xrlp quad_bias lo_base_p vss rppd w=0.5u l=29u
xrln quad_bias lo_base_n vss rppd w=0.5u l=29u

* rf coupling
xcrp rf_p rf_base_p cap_cmim w=8u l=8u
xcrn rf_n rf_base_n cap_cmim w=8u l=8u
xrrp pair_bias rf_base_p vss rppd w=0.5u l=19u
xrrn pair_bias rf_base_n vss rppd w=0.5u l=19u

* wire
cwl1 lo_base_p vss 3f
cwl2 lo_base_n vss 3f
cwr1 rf_base_p vss 2f
cwr2 rf_base_n vss 2f

* switching quad
xq1 out_p lo_base_p node_a vss npn13G2 Nx=1 selft=0
xq2 out_n lo_base_n node_a vss npn13G2 Nx=1 selft=0
xq3 out_p lo_base_n node_b vss npn13G2 Nx=1 selft=0
xq4 out_n lo_base_p node_b vss npn13G2 Nx=1 selft=0

* rf pair at nx=1: each input loads the output tap with about 0.7 ms, against 1.9 ms at nx=3
xq5 node_a rf_base_p tail vss npn13G2 Nx=1 selft=0
xq6 node_b rf_base_n tail_b vss npn13G2 Nx=1 selft=0

* emitter degeneration, 151 ohm between the split tails. undegenerated, the pair's input
* capacitance grew with the tone and detuned the output tap's tank, so that the reading
* turned 17 degrees from 15 to 60 mv at tt; 303 and 587 ohm turn it the other way through
* the quad (note Detector linearity)
xrd tail tail_b vss rppd w=2u l=0.9u

* tails, three units of the reference each, so that no dc crosses the degeneration
xmt tail nbias vss vss sg13_hv_nmos w=30u l=0.5u ng=6 as=6.45p ad=5.7p ps=37.6u pd=32.3u
xmtb tail_b nbias vss vss sg13_hv_nmos w=30u l=0.5u ng=6 as=6.45p ad=5.7p ps=37.6u pd=32.3u

* loads, 0.4 v drop at tt: conversion follows the drop over vt
xrop vtest out_p vss rppd w=1u l=3.3u
xron vtest out_n vss rppd w=1u l=3.3u

* output filter, 0.1 ns with the loads
xcfp out_p vtest cap_cmim w=8u l=8u
xcfn out_n vtest cap_cmim w=8u l=8u

* pin isolation: 50 kohm, so that 10 pf of tester lead moves the filter node by under 2 %
* of a step and never holds a collector up
xrsp out_p det_p vss rppd w=0.5u l=97u
xrsn out_n det_n vss rppd w=0.5u l=97u

* collectors tied to vtest when off, so they fall with it on disable
xmdp out_p off vtest vss sg13_hv_nmos w=5u l=0.45u ng=1
xmdn out_n off vtest vss sg13_hv_nmos w=5u l=0.45u ng=1

* bias string from vtest, one vbe between the quad and pair bases
xra vtest quad_bias vss rppd w=0.5u l=20u
xqd quad_bias quad_bias diode_low vss npn13G2 Nx=1 selft=0
xrb diode_low pair_bias vss rppd w=0.5u l=9u
xms pair_bias nbias vss vss sg13_hv_nmos w=2.5u l=0.5u ng=1

* the rf coupling caps tie the rf bases to vtest, so pair bias carries as much again to
* ground and comes up at about its own half of vtest; pulled to 0 v once off
xcp pair_bias vss cap_cmim w=11u l=11u
xmo pair_bias off vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* inner nodes returned to 0 v once off; coupled below ground at the end of the disable edge
* they gave -0.4 v collector to emitter
xmna node_a off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmnb node_b off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
* the tail pull-down split with the tail, half the width on each side
xmtl tail off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u
xmtlb tail_b off vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.7u pd=4.7u

* diode emitter pulled down with the rest: left to its 9 um rppd it stayed above the
* falling quad bias, -0.11 v collector to emitter at ff_cold
xmdl diode_low off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
.ends gilbert

.include ../models/inductor.spice

.subckt tap in_p in_n out_p out_n vtest nbias off vss
* self-heating is off in every npn13g2 (selft=0): its model stalls at zero current,
* and every device starts there when vtest comes up

* line coupling, 14.7 ff a side on the line at 60 ghz at ss_hot, the most the line allows
xccp in_p base_p cap_cmim w=5u l=5u
xccn in_n base_n cap_cmim w=5u l=5u
xrbp pair_bias base_p vss rppd w=0.5u l=5u
xrbn pair_bias base_n vss rppd w=0.5u l=5u

* wire
cwi1 in_p vss 1.5f
cwi2 in_n vss 1.5f

* pair, with a cascode so that the tuned gain puts no miller capacitance on the line
xq1 lower_p base_p emitter vss npn13G2 Nx=2 selft=0
xq2 lower_n base_n emitter vss npn13G2 Nx=2 selft=0
xq3 out_p cascode_bias lower_p vss npn13G2 Nx=2 selft=0
xq4 out_n cascode_bias lower_n vss npn13G2 Nx=2 selft=0

* loads: the spiral resonates the collector and two gilbert rf inputs at 60 ghz,
* and the rsil sets the bandwidth so that the gain holds over the corners
xrlp vtest out_p vss rsil w=0.5u l=71u
xrln vtest out_n vss rsil w=0.5u l=71u
xlp vtest out_p spiral l=175p q=15 cp=1.4f
xln vtest out_n spiral l=175p q=15 cp=1.4f

* wire
cwo1 out_p vss 5f
cwo2 out_n vss 5f

* tail, twelve units of the reference
xmt emitter nbias vss vss sg13_hv_nmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=140u pd=129u

* bias string from vtest, one vbe between the cascode and pair bases
xrc vtest cascode_bias vss rppd w=0.5u l=2u
xcc cascode_bias vtest cap_cmim w=10u l=10u
xqd cascode_bias cascode_bias diode_low vss npn13G2 Nx=1 selft=0
xrp diode_low pair_bias vss rppd w=0.5u l=3u
xms pair_bias nbias vss vss sg13_hv_nmos w=2.5u l=0.5u ng=1

* pair bias coupled to vtest at its own ratio, so that the bases follow vtest on both edges
* rather than the line they are coupled to, and pulled to 0 v once off
xcp pair_bias vtest cap_cmim w=14u l=14u
xmo pair_bias off vss vss sg13_hv_nmos w=0.5u l=2u ng=1

* inner nodes returned to 0 v once off; coupled below ground at the end of the disable edge
* they gave -0.3 v collector to emitter
xmlp lower_p off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
xmln lower_n off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.17p ad=0.17p ps=1.7u pd=1.7u
xme emitter off vss vss sg13_hv_nmos w=0.5u l=0.45u ng=1
.ends tap

.subckt swap_quad ap an bp bn swap swap_b vss
* 30 um a device in five units of 6 x 1 um, drawn alike for both paths. the units are
* one kit device with m=5, so they share one mismatch draw
* each unit's gate is fed through its own 4.7 kohm, so it follows the channel at 60 ghz
* instead of shunting the line through its gate capacitance into the driver

* straight pair
xsp ap gsp bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1 m=5
xrsp swap_b gsp vss rppd w=0.5u l=9u m=5
xsn an gsn bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1 m=5
xrsn swap_b gsn vss rppd w=0.5u l=9u m=5

* crossed pair
xcp ap gcp bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1 m=5
xrcp swap gcp vss rppd w=0.5u l=9u m=5
xcn an gcn bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1 m=5
xrcn swap gcn vss rppd w=0.5u l=9u m=5

.ends swap_quad

.subckt swap_quad ap an bp bn swap swap_b vss
* 30 um a device in five units of 6 um, drawn alike for both paths. the units are
* one kit device with m=5, so they share one mismatch draw
* fingers of 3 um, not 1 um: the rf card adds about 0.48 um of charge width to every
* finger, and the drawn quad with 10 fingers of 3 um loses 0.7 dB less than with 30 of 1 um
* each unit's gate is fed through its own 9.3 kohm (8.5 kohm with fast resistors at 125 c),
* so it follows the channel at 60 ghz instead of shunting the line through its gate
* capacitance into the driver

* straight pair
xsp ap gsp bp vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.32p ad=1.14p ps=8.08u pd=6.76u rfmode=1 m=5
xrsp swap_b gsp vss rppd w=0.5u l=18u m=5
xsn an gsn bn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.32p ad=1.14p ps=8.08u pd=6.76u rfmode=1 m=5
xrsn swap_b gsn vss rppd w=0.5u l=18u m=5

* crossed pair
xcp ap gcp bn vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.32p ad=1.14p ps=8.08u pd=6.76u rfmode=1 m=5
xrcp swap gcp vss rppd w=0.5u l=18u m=5
xcn an gcn bp vss sg13_lv_nmos w=6u l=0.13u ng=2 as=1.32p ad=1.14p ps=8.08u pd=6.76u rfmode=1 m=5
xrcn swap gcn vss rppd w=0.5u l=18u m=5

.ends swap_quad

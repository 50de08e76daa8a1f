.subckt swap_quad ap an bp bn swap swap_b vss
* 30 um a device in five units of 6 x 1 um, drawn alike for both paths
* each gate is fed through 4.7 kohm, so it follows the channel at 60 ghz instead of
* shunting the line through its gate capacitance into the driver
* straight pair
xs1p ap gs1p bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrs1p swap_b gs1p vss rppd w=0.5u l=9u
xs2p ap gs2p bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrs2p swap_b gs2p vss rppd w=0.5u l=9u
xs3p ap gs3p bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrs3p swap_b gs3p vss rppd w=0.5u l=9u
xs4p ap gs4p bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrs4p swap_b gs4p vss rppd w=0.5u l=9u
xs5p ap gs5p bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrs5p swap_b gs5p vss rppd w=0.5u l=9u
xs1n an gs1n bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrs1n swap_b gs1n vss rppd w=0.5u l=9u
xs2n an gs2n bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrs2n swap_b gs2n vss rppd w=0.5u l=9u
xs3n an gs3n bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrs3n swap_b gs3n vss rppd w=0.5u l=9u
xs4n an gs4n bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrs4n swap_b gs4n vss rppd w=0.5u l=9u
xs5n an gs5n bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrs5n swap_b gs5n vss rppd w=0.5u l=9u

* crossed pair
xc1p ap gc1p bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrc1p swap gc1p vss rppd w=0.5u l=9u
xc2p ap gc2p bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrc2p swap gc2p vss rppd w=0.5u l=9u
xc3p ap gc3p bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrc3p swap gc3p vss rppd w=0.5u l=9u
xc4p ap gc4p bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrc4p swap gc4p vss rppd w=0.5u l=9u
xc5p ap gc5p bn vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrc5p swap gc5p vss rppd w=0.5u l=9u
xc1n an gc1n bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrc1n swap gc1n vss rppd w=0.5u l=9u
xc2n an gc2n bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrc2n swap gc2n vss rppd w=0.5u l=9u
xc3n an gc3n bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrc3n swap gc3n vss rppd w=0.5u l=9u
xc4n an gc4n bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrc4n swap gc4n vss rppd w=0.5u l=9u
xc5n an gc5n bp vss sg13_lv_nmos w=6u l=0.13u ng=6 as=2.04p ad=1.71p ps=10.04u pd=7.14u rfmode=1
xrc5n swap gc5n vss rppd w=0.5u l=9u

* crossing wires
cwa ap vss 6f
cwb an vss 6f
cwc bp vss 6f
cwd bn vss 6f
.ends swap_quad

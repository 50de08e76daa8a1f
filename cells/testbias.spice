.subckt testbias test_en vdd vddio vtest nbias off vss
* self-heating is off in every npn13g2 (selft=0): its model stalls at zero current,
* and every device starts there when vtest comes up

* core-rail buffer: both shifter inputs come from vdd, so without vdd both sit at 0 v
* and test_en cannot reach the latch
xmip enable_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmin enable_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u
xmep enable enable_b vdd vdd sg13_lv_pmos w=1u l=0.13u
xmen enable enable_b vss vss sg13_lv_nmos w=0.5u l=0.13u

* level shifter
xmn1 latch_b enable vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmn2 latch enable_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmp1 latch_b latch vddio vddio sg13_hv_pmos w=0.5u l=1u ng=1
xmp2 latch latch_b vddio vddio sg13_hv_pmos w=0.5u l=1u ng=1

* weak pull towards off, so the latch comes up off and stays off without vdd
xmw latch vddio vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xcl latch vss cap_cmim w=4u l=4u
xclb latch_b vddio cap_cmim w=4u l=4u

* forced off while vdd is low. the sense is pulled up only while the test mode is on, so it
* draws nothing from vddio with the test mode off, whether vdd is present or not
* holds the sense within 6 mv at 1.08 v, ss, -40 c and 3.6 v, and lets it go once vdd has
* fallen to 0.73 v there and to 0.45 v at ff and 125 c
xms sense vdd vss vss sg13_hv_nmos w=4u l=0.45u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* long load, about 3 ua while the test mode is on
xmsl sense_supply vss vddio vddio sg13_hv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* smallest switch, because latch_b sets the timing of both enable edges
xmsg sense latch_b sense_supply vddio sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
* far stronger than the latch pmos, so the latch flips within 3 ns of the sense rising
xmf latch sense vss vss sg13_hv_nmos w=2u l=0.45u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* header driver
xmb1p drive latch_b vddio vddio sg13_hv_pmos w=4u l=0.45u ng=1
xmb1n drive latch_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1

* off is released with the latch on enable, but asserted on disable only once vtest has
* fallen below about 2 v, so that the clamp and the pull-downs never pull a bias string
* ahead of the collectors. the vtest input is skewed high because at ss and -40 c the
* stacks stop drawing current with vtest still at 1.6 v
xmb2p off_pull drive vddio vddio sg13_hv_pmos w=10u l=0.45u ng=1
xmb2q off vtest off_pull vddio sg13_hv_pmos w=10u l=0.45u ng=1
xmb2n off vtest vss vss sg13_hv_nmos w=0.5u l=2u ng=1
xmb2m off drive vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xro off vddio vss rhigh w=0.5u l=73u
xco off vddio cap_cmim w=8u l=8u

* the header gate falls fast, so vtest is up about 4 ns after test_en, and rises through the
* release resistor, so that on disable the stacks themselves take vtest down
xmb3p header_gate drive release vddio sg13_hv_pmos w=20u l=0.45u ng=2
xrl vddio release vss rppd w=0.5u l=5u
xmb3n header_gate drive slow vss sg13_hv_nmos w=10u l=0.45u ng=2
xrs slow vss vss rppd w=1u l=1u
xrg header_gate vddio vss rhigh w=0.5u l=73u
xcg header_gate vddio cap_cmim w=18u l=18u

* header and vtest clamp
xmh vtest header_gate vddio vddio sg13_hv_pmos w=800u l=0.45u ng=80
xmc vtest off vss vss sg13_hv_nmos w=10u l=0.45u ng=2
xcd vtest vss cap_cmim w=25u l=25u

* reference: delta vbe over rppd, so the tail currents follow absolute temperature and the
* gilbert drop over vt holds from -40 to 125 c; the nmos cascode keeps the widlar npn at one vbe
xrr vtest reference_top vss rppd w=0.5u l=46u
xmx reference_top reference_top reference vss sg13_hv_nmos w=5u l=1u ng=1
xqr reference reference vss vss npn13G2 Nx=1 selft=0
xqw widlar reference degeneration vss npn13G2 Nx=8 selft=0
xrw degeneration vss vss rppd w=1u l=4.4u
xmk mirror reference_top widlar vss sg13_hv_nmos w=5u l=1u ng=1
xmpd mirror mirror vtest vtest sg13_hv_pmos w=10u l=1u ng=2
xmpo nbias mirror vtest vtest sg13_hv_pmos w=30u l=1u ng=6
xmnd nbias nbias vss vss sg13_hv_nmos w=10u l=0.5u ng=2

* nbias coupled to vtest at about a third, its share at ss, so the tails come up with vtest
* and the mirror only finishes the step; from 0 v it took 20 ns at ss. the overshoot at ff
* is taken out by the diode within a nanosecond
xck nbias vtest cap_cmim w=13.5u l=13.5u

* mirror gate tied to vtest and widlar collector to 0 v while off: coupled down with vtest
* they were left at -0.5 v. the mirror gate carries to ground about as much as its gate
* capacitance to vtest, so it comes up one vsg below vtest rather than with it
xmr mirror off vtest vss sg13_hv_nmos w=1u l=0.45u ng=1
xmwr widlar off vss vss sg13_hv_nmos w=1u l=0.45u ng=1
xcm mirror vss cap_cmim w=6u l=6u
.ends testbias

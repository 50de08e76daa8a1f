.subckt testbias test_en vdd vddio vtest nbias off vss
* self-heating is off in every npn13g2 (selft=0): its model stalls at zero current,
* and every device starts there when vtest comes up

* core-side inverter
xmip enable_b test_en vdd vdd sg13_lv_pmos w=1u l=0.13u
xmin enable_b test_en vss vss sg13_lv_nmos w=0.5u l=0.13u

* level shifter
xmn1 latch_b test_en vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmn2 latch enable_b vss vss sg13_hv_nmos w=4u l=0.45u ng=1
xmp1 latch_b latch vddio vddio sg13_hv_pmos w=0.5u l=1u ng=1
xmp2 latch latch_b vddio vddio sg13_hv_pmos w=0.5u l=1u ng=1

* weak pull towards off, so the latch comes up off and stays off without vdd
xmw latch vddio vss vss sg13_hv_nmos w=0.3u l=10u ng=1
xcl latch vss cap_cmim w=4u l=4u
xclb latch_b vddio cap_cmim w=4u l=4u

* off drivers, pulled up with vddio while nothing drives them
xmb1p drive latch_b vddio vddio sg13_hv_pmos w=4u l=0.45u ng=1
xmb1n drive latch_b vss vss sg13_hv_nmos w=2u l=0.45u ng=1
xmb2p off drive vddio vddio sg13_hv_pmos w=20u l=0.45u ng=2
xmb2n off drive vss vss sg13_hv_nmos w=10u l=0.45u ng=1
xro off vddio vss rhigh w=0.5u l=73u
xco off vddio cap_cmim w=8u l=8u

* the header gate falls through the source resistor, so vtest rises in about 6 ns and every
* bias node tracks it; a faster rise leaves the tap bases behind and vce near 2 v
xmb3p header_gate drive vddio vddio sg13_hv_pmos w=20u l=0.45u ng=2
xmb3n header_gate drive slow vss sg13_hv_nmos w=4u l=0.45u ng=1
xrs slow vss vss rppd w=0.5u l=9.5u
xrg header_gate vddio vss rhigh w=0.5u l=73u
xcg header_gate vddio cap_cmim w=18u l=18u

* header and vtest clamp
xmh vtest header_gate vddio vddio sg13_hv_pmos w=800u l=0.45u ng=80
xmc vtest off vss vss sg13_hv_nmos w=20u l=0.45u ng=4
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
.ends testbias

.include ../models/inductor.spice

.subckt reference_line ap an bp bn vtest vss length=850
* the pair of the routes, eight ladder cells of about 17 degrees each at 60 ghz
xp1 ap p1 spiral l={0.60p*length/8}
xp2 p1 p2 spiral l={0.60p*length/8}
xp3 p2 p3 spiral l={0.60p*length/8}
xp4 p3 p4 spiral l={0.60p*length/8}
xp5 p4 p5 spiral l={0.60p*length/8}
xp6 p5 p6 spiral l={0.60p*length/8}
xp7 p6 p7 spiral l={0.60p*length/8}
xp8 p7 bp spiral l={0.60p*length/8}
xn1 an n1 spiral l={0.60p*length/8}
xn2 n1 n2 spiral l={0.60p*length/8}
xn3 n2 n3 spiral l={0.60p*length/8}
xn4 n3 n4 spiral l={0.60p*length/8}
xn5 n4 n5 spiral l={0.60p*length/8}
xn6 n5 n6 spiral l={0.60p*length/8}
xn7 n6 n7 spiral l={0.60p*length/8}
xn8 n7 bn spiral l={0.60p*length/8}

* wire
cpa ap vss {0.060f*length/16}
cp1 p1 vss {0.060f*length/8}
cp2 p2 vss {0.060f*length/8}
cp3 p3 vss {0.060f*length/8}
cp4 p4 vss {0.060f*length/8}
cp5 p5 vss {0.060f*length/8}
cp6 p6 vss {0.060f*length/8}
cp7 p7 vss {0.060f*length/8}
cpb bp vss {0.060f*length/16}
cna an vss {0.060f*length/16}
cn1 n1 vss {0.060f*length/8}
cn2 n2 vss {0.060f*length/8}
cn3 n3 vss {0.060f*length/8}
cn4 n4 vss {0.060f*length/8}
cn5 n5 vss {0.060f*length/8}
cn6 n6 vss {0.060f*length/8}
cn7 n7 vss {0.060f*length/8}
cnb bn vss {0.060f*length/16}

* the detectors put about 23 ff a side more on the output tap than this line puts on the
* reference tap, so the near end carries that much again and one tap tank tunes both
xcbp ap vss cap_cmim w=3.8u l=3.8u
xcbn an vss cap_cmim w=3.8u l=3.8u

* far-end termination, about 335 ohm a side to vtest; with the hybrid across it the line
* sees close to its own 100 ohm
xrtp bp vtest vss rppd w=1u l=1.03u
xrtn bn vtest vss rppd w=1u l=1.03u
.ends reference_line

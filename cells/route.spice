.include ../models/inductor.spice

.subckt route ap an bp bn vss length=50
* pair of 2 um topmetal2 lines 20 um apart over a metal1 shield, per side 0.60 ph/um
* and 0.060 ff/um (100 ohm, 200 ohm differential), q of 15 at 60 ghz; two ladder
* cells, enough up to about 100 um
xp1 ap pm spiral l={0.60p*length/2}
xp2 pm bp spiral l={0.60p*length/2}
xn1 an nm spiral l={0.60p*length/2}
xn2 nm bn spiral l={0.60p*length/2}

* wire
cpa ap vss {0.060f*length/4}
cpm pm vss {0.060f*length/2}
cpb bp vss {0.060f*length/4}
cna an vss {0.060f*length/4}
cnm nm vss {0.060f*length/2}
cnb bn vss {0.060f*length/4}
.ends route

.subckt bias_route vtest nbias off vss length=850
* vtest on a 20 um topmetal1 strap, about 0.3 ff/um to the shield; nbias and off on
* 1 um metal3 wires between ground wires, about 0.12 ff/um
cvtest vtest vss {0.3f*length}
cnbias nbias vss {0.12f*length}
coff off vss {0.12f*length}
.ends bias_route

.include ../models/inductor.spice

* line of one section a side, and the wire along it
.param section_l=216p section_c=12.7f

.subckt ladder_cell ap an bp bn ctl l=50p c=3f
* half the cell's line on each side of its node, so that cells in a row join their
* halves into one line of l a side between nodes
xpa ap p spiral l={l/2}
xpb p bp spiral l={l/2}
xna an n spiral l={l/2}
xnb n bn spiral l={l/2}
xunit p n ctl varactor

* wire at the node
cwp p 0 {c}
cwn n 0 {c}

* n-well junction of the unit, which magic does not extract. the kit models no plain
* n-well, so its isolated well to substrate diode stands in, sized to the drawn well
xwell ctl 0 ddnwpsub w=6.56u l=15.34u
.ends ladder_cell

.subckt section ap an bp bn ctl l={section_l} c={section_c}
* three cells, a varactor unit at every node, so that each cell lies far below its
* bragg cutoff and the step follows frequency nearly as a true time delay
xc1 ap an m1p m1n ctl ladder_cell l={l/3} c={c/3}
xc2 m1p m1n m2p m2n ctl ladder_cell l={l/3} c={c/3}
xc3 m2p m2n bp bn ctl ladder_cell l={l/3} c={c/3}
.ends section

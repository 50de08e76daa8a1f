.include ../models/inductor.spice

.subckt line ap an bp bn l=125p c=8f
* four ladder cells per side, wire capacitance at the joints
xp1 ap p1 spiral l={l/4}
xp2 p1 p2 spiral l={l/4}
xp3 p2 p3 spiral l={l/4}
xp4 p3 bp spiral l={l/4}
xn1 an n1 spiral l={l/4}
xn2 n1 n2 spiral l={l/4}
xn3 n2 n3 spiral l={l/4}
xn4 n3 bn spiral l={l/4}

* wire
cpa ap 0 {c/8}
cp1 p1 0 {c/4}
cp2 p2 0 {c/4}
cp3 p3 0 {c/4}
cpb bp 0 {c/8}
cna an 0 {c/8}
cn1 n1 0 {c/4}
cn2 n2 0 {c/4}
cn3 n3 0 {c/4}
cnb bn 0 {c/8}
.ends line

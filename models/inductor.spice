* spiral inductor, series loss set for q at f0, winding capacitance cp across it
.subckt spiral a b l=100p q=15 f0=60g cp=0
l1 a mid {l}
r1 mid b {6.2831853*f0*l/q}
c1 a b {cp}
.ends spiral

* spiral inductor, series loss set for q at f0
.subckt spiral a b l=100p q=15 f0=60g
l1 a mid {l}
r1 mid b {6.2831853*f0*l/q}
.ends spiral

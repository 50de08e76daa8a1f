* spiral inductor, series loss set for q at f0, winding capacitance cp across it
.subckt spiral a b l=100p q=15 f0=60g cp=0
l1 a mid {l}
r1 mid b {6.2831853*f0*l/q}
c1 a b {cp}
.ends spiral

* centre-tapped spiral. l is the differential inductance of each half and k the coupling of
* the halves, so that the common mode sees l (1 - k) / (1 + k) a side
.subckt spiral_ct a b ct l=600p k=0.6 q=15 f0=60g cp=0
l1 a ma {l/(1+k)}
l2 mb b {l/(1+k)}
kab l1 l2 {k}
r1 ma ct {6.2831853*f0*l/q}
r2 mb ct {6.2831853*f0*l/q}
c1 a ct {cp}
c2 b ct {cp}
.ends spiral_ct

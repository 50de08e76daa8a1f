# Decoupling of the driver rail

The nine drivers take their charge from `vdd`, and a large code change draws it within a few hundred picoseconds. The `drivers` bench feeds the rail through 1 nH of bond wire and package and 1 ohm of on-chip wiring, and a `decap` cell (sg13_lv PMOS in inversion, L = 1 um, fingers of 10 um) sits beside each driver. The largest change is 8 to 7, in which seven section controls and `swap_b` rise together. Each attempt below is the `drivers` bench with `signoff sim`, and the edge is the slowest 10 to 90 % edge of the four largest changes (0 to 7, 7 to 8, 8 to 7 and 15 to 0).

| Attempt | Gate a cell | ss_hot: droop (mV), edge (ps) | tt: droop (mV), edge (ps) | ff_cold: droop (mV), edge (ps) |
|---|---|---|---|---|
| no decoupling | | 118.2, 133.6 | 215.2, 119.2 | 342.4, 221.9 |
| 1 | 560 um² | 39.1, 116.9 | 52.5, 79.6 | 65.3, 55.1 (first edges only) |
| 2 | 2400 um² | 13.8, 106.0 | 16.9, 69.7 | 19.4, 48.0 |

With an ideal supply and no decoupling, the bench gives 104.7 ps at ss_hot, 66.8 ps at tt and 47.1 ps at ff_cold, from the first edge each way of every control.

Attempt 1 was sized for a droop of 5 % of `vdd` on the 5.5 pC of the change from 8 to 7 at ff_cold, and met it (4.9 %). It still made the rising controls up to 17 % slower at ss_hot (116.9 ps against 100.2 ps with an ideal supply). A rising control settles towards the drooped rail, while its edge is timed to 90 % of the rail at rest, so a droop of 3.6 % stretches an exponential edge by about 18 %. The edge grows roughly in proportion to the droop, and holding it within a few percent needs a droop near 1 %.

Attempt 2 has four times the gate and is kept. Its droop is 1.5 % of `vdd` at most, and the section controls rise in 99.4 to 105.8 ps at ss_hot. The slowest edge there is now a fall (106.0 ps on the change from 7 to 8, against 104.7 ps with an ideal supply). Its cause was not isolated. Both figures miss the driver's 100 ps budget, which this bench, with 370 fF estimates of the varactor load, already missed with an ideal supply. The `driver` bench on the drawn units (94.9 ps at ss_hot) was not rerun, since it holds no decoupling.

## Channel and gate resistance

The standard card that the cell uses is quasi-static, so it holds neither the channel's charging delay nor any gate resistance. Attempt 2 was run at ss_hot on the kit's RF card (`rfmode=1`), which holds both:

| Cell on the RF card | Droop (mV) | Edge (ps) |
|---|---|---|
| one device of 240 fingers, L = 1 um | 34.9 | 111.1 |
| one device of 480 fingers, L = 0.5 um, same gate area | 34.4 | 111.0 |
| 240 devices of one finger, L = 1 um | 17.3 | 106.1 |
| standard card, for comparison | 13.8 | 106.0 |

Halving the gate length moves the droop by 0.5 mV, so the channel's own delay is small at L = 1 um. The doubled droop of the single device comes from the gate and well resistances that the RF card puts on each device, sized for an RF transistor. With one device a finger, the card adds a quarter to the droop and nothing measurable to the edge. The cell must therefore be drawn with a gate contact on every finger. The RF card also starts the transient away from its operating point and draws milliamperes for the first nanoseconds, so its idle current is not a figure.

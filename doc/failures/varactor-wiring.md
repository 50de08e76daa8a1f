# Drawn varactor ratio

The drawn varactor bank, extracted and simulated finger by finger with `pre_layout=0`, gives Cmin 49.8 fF and Cmax 70.2 fF at tt (ratio 1.41) and 48.9 and 67.8 fF at ss_hot (1.39), against 35.8 and 58.2 fF (1.62) and 34.3 and 55.2 fF (1.61) on the schematic. Q is higher than on the schematic (23.5 and 24.8 at tt, 22.0 and 18.7 at ss_hot), and the tuning range Cmax - Cmin is 91 % of the schematic's.

The cause is the wiring that each finger brings with it. Without Magic's capacitors, the unit's own fingers give 1.96 and 3.24 fF a side at tt, a ratio of 1.65. The same unit written as two 4-finger devices with `pre_layout=0` gives only 1.42 and 1.96 fF, so the model of a single 0.15 um finger carries much more capacitance than a quarter of a 4-finger device, and the extracted tuning range rests on that. The drawn access adds 1.5 fF a side on the unit and 18.4 fF a side on the bank (about 0.14 fF a finger) as a fixed capacitance with little loss. The kit's estimate on the schematic's 4-finger devices instead raises Cmax more than Cmin (by 1.7 and 0.8 fF on a unit) and lowers Q. It is 11.2 fF from each gate to `ctl`, through the poly over the well and the fringe between the gate straps and the source and drain metal, 1.6 fF from each gate to the substrate, and 2.8 fF from `a` to `b`, which counts twice in the differential figure. Strap spacing was swept on the unit and the best spacing is drawn. A wider finger pitch (0.66 and 0.76 um) lowered the unit's ratio, and fingers of 0.3 um instead of 0.15 um raised it only from 1.37 to 1.39.

Two fixes hold. The sections can be re-centred on the extracted bank as drawn, which tunes by 20.5 fF at tt with a lower ratio and more Q. Or the gate is lengthened, which adds inversion capacitance a finger while the wiring stays the same. A scratch bank of 12 units a gate at L = 0.16 um, in three mirrored rows, is DRC and LVS clean against its own schematic and gives:

| Corner | Cmin (fF) | Qmin | Cmax (fF) | Qmax | Cmax/Cmin |
|---|---|---|---|---|---|
| tt | 37.0 | 14.6 | 59.3 | 13.0 | 1.60 |
| ss_hot | 36.3 | 13.9 | 56.3 | 9.6 | 1.55 |

This is close to the first-cut schematic, and Qmax stays above 7 at ss_hot. Its Cmax - Cmin falls by 10.2 % from tt to ss_hot, against 7.7 % for the drawn bank at L = 0.14 um and 6.6 % on the schematic, so the step must then be centred between the corners with less margin. The choice changes `cells/varactor.spice` and the section lines, and was not made here.

The bank was replaced by one unit a ladder node of 14 fingers of 1.5 um a gate at L = 0.15 um, whose tuning rests far less on the RF card's width offset (27 % of a finger's tuning). Its own wiring is described in the note Varactor wiring capacitance.

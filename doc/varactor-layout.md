# Varactor layout

The varactor is one unit for one node of a section's ladder, drawn by `scripts/draw_core.py`. It holds 16 sg13_lv_pmos fingers on `a` and 16 on `b`, each 1.25 um wide at L = 0.15 um, in four diffusion strips of 8 fingers in one n-well. Each strip carries fingers of one gate only, and the strips are stacked `a`, `b`, `b`, `a` from the top. Every source and drain column holds three contacts, the most that the 1.25 um width allows, and three Via1 cuts, and all of them are on `ctl`.

Each finger's poly runs out of the diffusion at both ends to a pad with two contacts, because the kit's RF model takes every finger as contacted at both ends (`ngcon=2`). One Metal1 strap, 0.64 um wide, lies on each side of a strip over those pads, so no poly passes under a strap of the other gate. The straps of `a` run out to the left to a bus of Metal1 and Metal2, 2 um wide, and those of `b` to the right to a bus of the same size. Both buses span the whole unit and are pinned at their middle.

The differential current flows from a finger of `a` through its channel into the source and drain columns, and across to the columns of the `b` strip beside it. A Metal2 bar, 0.3 um wide, runs over every column from each `a` strip across the two straps between them to the column of its `b` partner, so that path is 3.9 um of Metal2 and two sets of contacts and vias. The bars and a Metal2 strip along the middle of every strip join all columns to `ctl`. A well tie at each end of every strip, under a Metal2 bar, keeps every finger within 5 um of a tie. The n-well covers the strips and all their straps.

| Port | Layer | Place |
|---|---|---|
| a | Metal2 | middle of the bus on the left |
| b | Metal2 | middle of the bus on the right |
| ctl | Metal2 | foot of the tie bar on the left, below the unit |

The unit is 11.8 um wide and 15.8 um high. The count of fingers on a gate is the constant `FINGERS`, shared equally by the two strips of each gate.

![varactor unit](varactor.png)

## Extracted against schematic

Figures are differential, from the `varactor` bench at 60 GHz, with Cmin taken at `ctl` = 0 V and Cmax at `ctl` = `vdd`. C is per side. The schematic is run through `signoff sim signoff/varactor.toml varactor --schematic`, with the kit's RF layout estimate (`pre_layout=1`, its default). The extracted unit is the merged netlist that sign-off simulates, finger by finger with `pre_layout=0`, Magic's wiring capacitance and the computed wiring resistance, run through `signoff sim signoff/varactor.toml varactor`. For the row without wiring resistance, a copy of the merged netlist had its `Rwire` resistors set to 1 mohm and was given as `-D varactor_netlist=`. All rows are runs on commit 80b5531.

| Corner | Netlist | Cmin (fF) | Qmin | Cmax (fF) | Qmax | Cmax/Cmin |
|---|---|---|---|---|---|---|
| tt | schematic | 38.62 | 12.74 | 63.45 | 9.85 | 1.643 |
| tt | extracted, without wiring resistance | 34.12 | 26.86 | 50.91 | 18.56 | 1.492 |
| tt | extracted | 34.11 | 23.54 | 50.81 | 15.19 | 1.490 |
| ss_hot | schematic | 37.56 | 12.62 | 60.59 | 8.81 | 1.613 |
| ss_hot | extracted, without wiring resistance | 33.45 | 26.71 | 49.13 | 16.44 | 1.469 |
| ss_hot | extracted | 33.44 | 22.61 | 49.00 | 13.15 | 1.465 |

The extracted unit tunes by 16.7 fF at tt and 15.6 fF at ss_hot (-6.9 %), which is 16 times the tuning of one finger on the `finger_width` bench (1.049 and 0.980 fF), so the wiring adds no tuning. Its wiring adds about 11 fF a side of fixed capacitance. The kit's layout estimate in the schematic adds 8 fF of tuning and much loss, so the schematic overstates both the ratio and the loss of the drawn unit.

## Finger width

The unit was first drawn with 14 fingers of 1.5 um a gate, with four contacts a column. Once the computed wiring carried the kit's temperature coefficient, the shifter's mean loss at ss_hot rose to 13.07 dB, over its limit. The RF card's gate loss of a finger grows with the square of its width, so more, narrower fingers keep the tuning and raise Q, while the fewer contacts of a narrower column cost less. Sixteen fingers of 1.25 um give the same tuning within 0.1 % at tt and ss_hot, raise Qmax at ss_hot from 12.39 to 13.15 with the wiring at temperature, and keep the width offset's share under a third. The attempts are in the note Mean loss with the wiring at temperature in `doc/failures/`.

## Wiring capacitance

| Capacitance from Magic | fF |
|---|---|
| a to b | 0.44 |
| a to ctl | 6.86 |
| a to substrate | 3.41 |
| b to ctl | 7.14 |
| b to substrate | 2.88 |

A side sees its capacitance to `ctl` and to the substrate once and its capacitance to the other gate twice: 11.1 fF for `a` and 10.9 fF for `b`. The first drawing of this unit alternated `a` and `b` fingers in each strip, so that the differential current flowed through the shared diffusion. Every finger then had to pass under the other gate's strap to reach its own on the far side, and two stacked straps lay on each side of a strip. That gave 26 fF a side and a ratio of 1.37, and the shifter lost 13.6 dB at ss_hot in the model (note Varactor wiring capacitance in `doc/failures/`). Strips of one gate cut it to less than half, at the cost of the path through the columns and bars.

## Wiring resistance

Magic extracts capacitance only, so `draw_core.py` computes the series resistance of each RF path from the drawing's cut counts and squares with the kit's typical sheet and cut resistances, and `merge_fingers.py` puts it in series with the merged device's terminals. The poly of the finger itself is left out, because the RF model carries its own gate sheet resistance and offset. A strap counts a third of its end-to-end resistance, since its fingers are spread along it, and each half of a bus counts in full, since the bus is fed at its middle and its straps lie towards its ends. The figures below hold at 27 C. Every wiring resistor carries the temperature coefficient of the kit's parasitic resistor model (TC1 = 0.00353 about 27 C), so it is 35 % higher at 125 C and 24 % lower at -40 C.

| Path, per side | Part | Resistance at 27 C (ohm) |
|---|---|---|
| gate | 64 poly contacts, two at each end of 16 fingers | 0.234 |
| gate | 4 Metal1 straps, 4.0 um over the fingers and 1.9 um to the bus | 0.138 |
| gate | two halves of the bus, Metal1 and Metal2, with 124 Via1 cuts | 0.090 |
| source and drain | 9 columns a strip, each 3 contacts, 3 Via1 cuts and half a bar, two strips | 0.578 |
| whole side | | 1.040 |

Against the same netlist without it, the wiring resistance lowers Qmax by 18.2 % at tt and 20.0 % at ss_hot, and Qmin by 12.4 % and 15.4 %, more than the 15 % aimed at (on the pending list). The contacts of the columns are the largest part, and they cannot be added to within the finger's width.

As a check outside CI, the earlier unit of 14 fingers of 1.5 um was extracted again with Magic's resistance extraction (`parasitics = "rc"` in a scratch copy of its configuration), which gave 222 resistors and every finger as its own device, and run on the `varactor` bench without the temperature coefficient: Qmax 14.01 at tt and 12.96 at ss_hot, Qmin 21.95 and 21.99, and the same capacitance within 0.01 fF, against 14.10, 13.04, 22.28 and 22.34 from its merged netlist with the computed resistance. That check was not repeated on the unit of 16 fingers. The merged netlist is the one signed off, because it costs two PSP devices where Magic's costs one a finger.

## Width offset

The kit's RF card (`rfmode=1`) computes the charge of every device on a finger about 0.48 um wider than drawn. The `finger_width` bench of `signoff/foyvane.toml` simulates one drawn finger on each gate, as the extraction writes it, at the drawn 1.25 um and at twice that width, fits the tuning as k (W + w0) and prints the share w0 / (W + w0) that the offset gives at the drawn width. The project holds that share at a third or less (row `width_offset_share`). Results from the clean-clone CI run named in the README:

| Corner | Cmax - Cmin at 1.25 um (fF) | at 2.5 um (fF) | k (fF/um) | w0 (um) | Share |
|---|---|---|---|---|---|
| tt | 1.049 | 1.789 | 0.592 | 0.521 | 0.294 |
| ss_hot | 0.980 | 1.674 | 0.555 | 0.516 | 0.292 |
| ff_cold | 1.098 | 1.872 | 0.619 | 0.526 | 0.296 |

The tuning of the earlier unit's fingers was checked against the kit's standard card (`rfmode=0`) in single-device runs at tt, with 16 fingers of 1.5 um at L = 0.15 um on each gate. With its default `pre_layout=1`, the standard card gives 18.72 fF of tuning, whether written as one device of 16 fingers or as 16 devices of one finger, against 19.19 fF on the RF card as the extraction writes it (16 devices of one finger), 2.5 % apart. With `pre_layout=0` the standard card gives 0.726 fF a finger, proportional to the width. The RF card written as one device of 16 fingers gives 9.80 fF and a Qmax of 4, because its charge length and gate resistance follow `ng`. The schematic therefore writes each finger as its own device, as Magic extracts it.

## N-well

The n-well is one rectangle of 6.56 um by 15.34 um, 100.6 um² with a perimeter of 43.8 um. Magic does not extract its junction, which loads `ctl` only. Each ladder cell carries a `ddnwpsub` diode of that size on its control.

## Extracted netlist

Magic writes one device for every finger, 32 for the unit. `scripts/merge_fingers.py` merges the 16 fingers of each gate into one device with m = 16, keeps Magic's capacitors and adds the four wiring resistors. The schematic, `cells/varactor.spice`, writes each gate the same way, as 16 devices of one finger.

## Sign-off

`make layout` draws the cells, extracts them with Magic and merges the fingers. `signoff run signoff/varactor.toml` passes DRC and LVS, and holds Qmax at 7 or more on the `varactor` bench at every corner of the extracted unit (clean-clone CI run named in the README):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Qmax | 15.19 | 14.97 | 13.15 | 17.22 | 15.04 |
| Cmax - Cmin (fF) | 16.71 | 16.46 | 15.56 | 17.52 | 16.69 |
 Its planted fault draws the straps of the first strip of each gate only, which leaves the other strip's fingers floating, and LVS fails on it.

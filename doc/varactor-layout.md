# Varactor layout

The varactor is one unit for one node of a section's ladder, drawn by `scripts/draw_core.py`. It holds 14 sg13_lv_pmos fingers on `a` and 14 on `b`, each 1.5 um wide at L = 0.15 um, in four diffusion strips of 7 fingers in one n-well. Each strip carries fingers of one gate only, and the strips are stacked `a`, `b`, `b`, `a` from the top. Every source and drain column holds four contacts, the most that the 1.5 um width allows, and three Via1 cuts, and all of them are on `ctl`.

Each finger's poly runs out of the diffusion at both ends to a pad with two contacts, because the kit's RF model takes every finger as contacted at both ends (`ngcon=2`). One Metal1 strap, 0.64 um wide, lies on each side of a strip over those pads, so no poly passes under a strap of the other gate. The straps of `a` run out to the left to a bus of Metal1 and Metal2, 2 um wide, and those of `b` to the right to a bus of the same size. Both buses span the whole unit and are pinned at their middle.

The differential current flows from a finger of `a` through its channel into the source and drain columns, and across to the columns of the `b` strip beside it. A Metal2 bar, 0.3 um wide, runs over every column from each `a` strip across the two straps between them to the column of its `b` partner, so that path is 4.2 um of Metal2 and two sets of contacts and vias. The bars and a Metal2 strip along the middle of every strip join all columns to `ctl`. A well tie at each end of every strip, under a Metal2 bar, keeps every finger within 5 um of a tie. The n-well covers the strips and all their straps.

| Port | Layer | Place |
|---|---|---|
| a | Metal2 | middle of the bus on the left |
| b | Metal2 | middle of the bus on the right |
| ctl | Metal2 | foot of the tie bar on the left, below the unit |

The unit is 11.2 um wide and 16.8 um high. The count of fingers on a gate is the constant `FINGERS`, shared equally by the two strips of each gate.

![varactor unit](varactor.png)

## Extracted against schematic

Figures are differential, from the `varactor` bench at 60 GHz, with Cmin taken at `ctl` = 0 V and Cmax at `ctl` = `vdd`. C is per side. The schematic is run through `signoff sim signoff/varactor.toml varactor --schematic`, with the kit's RF layout estimate (`pre_layout=1`, its default). The extracted unit is the merged netlist that sign-off simulates, finger by finger with `pre_layout=0`, Magic's wiring capacitance and the computed wiring resistance, run through `signoff sim signoff/varactor.toml varactor`. For the row without wiring resistance, a copy of the merged netlist had its `Rwire` resistors removed and was given as `-D varactor_netlist=`.

| Corner | Netlist | Cmin (fF) | Qmin | Cmax (fF) | Qmax | Cmax/Cmin |
|---|---|---|---|---|---|---|
| tt | schematic | 38.70 | 12.00 | 63.48 | 9.02 | 1.640 |
| tt | extracted, without wiring resistance | 33.78 | 25.33 | 50.58 | 17.06 | 1.497 |
| tt | extracted | 33.77 | 22.28 | 50.48 | 14.10 | 1.495 |
| ss_hot | schematic | 37.65 | 11.92 | 60.64 | 8.20 | 1.611 |
| ss_hot | extracted, without wiring resistance | 33.11 | 25.28 | 48.81 | 15.37 | 1.474 |
| ss_hot | extracted | 33.10 | 22.34 | 48.71 | 13.04 | 1.472 |

The extracted unit tunes by 16.7 fF at tt and 15.6 fF at ss_hot (-6.6 %), which is 14 times the tuning of one finger on the `finger_width` bench (1.199 and 1.121 fF), so the wiring adds no tuning. Its wiring adds about 11 fF a side of fixed capacitance. The kit's layout estimate in the schematic adds 8 fF of tuning and much loss, so the schematic overstates both the ratio and the loss of the drawn unit.

## Wiring capacitance

| Capacitance from Magic | fF |
|---|---|
| a to b | 0.40 |
| a to ctl | 6.44 |
| a to substrate | 3.52 |
| b to ctl | 6.70 |
| b to substrate | 3.04 |

A side sees its capacitance to `ctl` and to the substrate once and its capacitance to the other gate twice: 10.8 fF for `a` and 10.5 fF for `b`. The first drawing of this unit alternated `a` and `b` fingers in each strip, so that the differential current flowed through the shared diffusion. Every finger then had to pass under the other gate's strap to reach its own on the far side, and two stacked straps lay on each side of a strip. That gave 26 fF a side and a ratio of 1.37, and the shifter lost 13.6 dB at ss_hot in the model (note Varactor wiring capacitance in `doc/failures/`). Strips of one gate cut it to less than half, at the cost of the path through the columns and bars.

## Wiring resistance

Magic extracts capacitance only, so `draw_core.py` computes the series resistance of each RF path from the drawing's cut counts and squares with the kit's typical sheet and cut resistances, and `merge_fingers.py` puts it in series with the merged device's terminals. The poly of the finger itself is left out, because the RF model carries its own gate sheet resistance and offset. A strap counts a third of its end-to-end resistance, since its fingers are spread along it, and each half of a bus counts in full, since the bus is fed at its middle and its straps lie towards its ends. The resistance is the same at every corner.

| Path, per side | Part | Resistance (ohm) |
|---|---|---|
| gate | 56 poly contacts, two at each end of 14 fingers | 0.268 |
| gate | 4 Metal1 straps, 3.5 um over the fingers and 1.9 um to the bus | 0.130 |
| gate | two halves of the bus, Metal1 and Metal2, with 132 Via1 cuts | 0.096 |
| source and drain | 8 columns a strip, each 4 contacts, 3 Via1 cuts and half a bar, two strips | 0.562 |
| whole side | | 1.056 |

Against the same netlist without it, the wiring resistance lowers Qmax by 17.4 % at tt and 15.2 % at ss_hot, and Qmin by 12.1 % and 11.6 %, somewhat more than the 15 % aimed at. The contacts of the columns are the largest part, and they cannot be added to within the 1.5 um width. Against its devices' own Q (one finger of 1.5 um, 13.6 at tt and 12.1 at ss_hot) the unit's Qmax is higher, because its wiring capacitance is lossless.

As a check outside CI, the unit was extracted again with Magic's resistance extraction (`parasitics = "rc"` in a scratch copy of its configuration), which gives 222 resistors and every finger as its own device, and run on the `varactor` bench: Qmax 14.01 at tt and 12.96 at ss_hot, Qmin 21.95 and 21.99, and the same capacitance within 0.01 fF, against 14.10, 13.04, 22.28 and 22.34 from the merged netlist with the computed resistance. The merged netlist is the one signed off, because it costs two PSP devices where Magic's costs 28.

## Width offset

The kit's RF card (`rfmode=1`) computes the charge of every device on a finger about 0.48 um wider than drawn. The `finger_width` bench of `signoff/foyvane.toml` simulates one drawn finger on each gate, as the extraction writes it, at the drawn 1.5 um and at 3 um, fits the tuning as k (W + w0) and prints the share w0 / (W + w0) that the offset gives at the drawn width. The project holds that share at a third or less (row `width_offset_share`). Results of `signoff sim signoff/foyvane.toml finger_width`:

| Corner | Cmax - Cmin at 1.5 um (fF) | at 3 um (fF) | k (fF/um) | w0 (um) | Share |
|---|---|---|---|---|---|
| tt | 1.199 | 2.074 | 0.583 | 0.556 | 0.270 |
| ss_hot | 1.121 | 1.941 | 0.546 | 0.552 | 0.269 |
| ff_cold | 1.255 | 2.169 | 0.609 | 0.560 | 0.272 |

The tuning was checked against the kit's standard card (`rfmode=0`) in single-device runs at tt, with 16 fingers of 1.5 um at L = 0.15 um on each gate. With its default `pre_layout=1`, the standard card gives 18.72 fF of tuning, whether written as one device of 16 fingers or as 16 devices of one finger, against 19.19 fF on the RF card as the extraction writes it (16 devices of one finger), 2.5 % apart. With `pre_layout=0` the standard card gives 0.726 fF a finger, proportional to the width. The RF card written as one device of 16 fingers gives 9.80 fF and a Qmax of 4, because its charge length and gate resistance follow `ng`. The schematic therefore writes each finger as its own device, as Magic extracts it.

## N-well

The n-well is one rectangle of 6.03 um by 16.34 um, 98.5 um² with a perimeter of 44.7 um. Magic does not extract its junction, which loads `ctl` only. Each ladder cell carries a `ddnwpsub` diode of that size on its control.

## Extracted netlist

Magic writes one device for every finger, 28 for the unit. `scripts/merge_fingers.py` merges the 14 fingers of each gate into one device with m = 14, keeps Magic's capacitors and adds the four wiring resistors. The schematic, `cells/varactor.spice`, writes each gate the same way, as 14 devices of one finger.

## Sign-off

`make layout` draws the cells, extracts them with Magic and merges the fingers. `signoff run signoff/varactor.toml` passes DRC and LVS, and holds Qmax at 7 or more on the `varactor` bench at every corner of the extracted unit (clean-clone CI run of commit ef80cae):

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Qmax | 14.10 | 13.44 | 13.04 | 15.03 | 14.80 |
| Cmax - Cmin (fF) | 16.71 | 16.45 | 15.61 | 17.49 | 16.72 |
 Its planted fault draws the straps of the first strip of each gate only, which leaves the other strip's fingers floating, and LVS fails on it.

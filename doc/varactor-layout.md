# Varactor layout

The varactor is one unit for one node of a section's ladder, drawn by `scripts/draw_core.py`. It holds 16 sg13_lv_pmos fingers on `a` and 16 on `b`, each 1.5 um wide at L = 0.15 um, in two diffusion strips in one n-well. Each strip carries 8 fingers of each gate, alternating a, b, a, b on the kit PCell's pitch of 0.53 um, so the differential current flows between neighbouring fingers through the shared source and drain diffusion. Every source and drain column holds four contacts, the most that the 1.5 um width allows, and all of them are on `ctl`, joined by a Metal2 strip along the middle of the strip. A dummy finger at each end of a strip has its gate tied to its end column, and a well tie at each end of a strip keeps every finger within 6 um of a tie. The count of fingers on a gate is the constant `FINGERS`, and the strips share it equally.

Each finger's poly runs out of the diffusion at both ends to a contacted pad with two contacts. On each side of a strip lie two Metal1 straps, 0.64 um wide: the inner one for `a` above the strip and for `b` below it, the outer one for the other gate. A finger contacts the inner strap at one end and passes under it, uncontacted, to the outer strap at the other end, so both gates have the same poly and the same straps. Every strap is covered by a Metal2 and a Metal3 strap of the same size, joined to it by two rows of Via1 and Via2 cuts along its whole length (19 cuts a row). The Metal3 straps of `a` run out to the left to a Metal3 bus beside the well, and those of `b` to the right to a second bus. The inner and outer straps are 1.2 um apart, and the two strips are 1.2 um apart, which keeps the stacked straps of `a` and `b` from coupling (see Wiring capacitance). Two Metal2 bars over the well ties join the `ctl` strips of both strips.

| Port | Layer | Place |
|---|---|---|
| a | Metal3 | middle of the bus on the left |
| b | Metal3 | middle of the bus on the right |
| ctl | Metal2 | foot of the bar on the left, below the unit |

The unit is 14.86 um wide and 15.72 um high, with the `ctl` pin stub below it. The buses are 1.5 um wide and 13.1 um long.

## Extracted against schematic

Figures are differential, from the `varactor` bench at 60 GHz, with Cmin taken at `ctl` = 0 V and Cmax at `ctl` = `vdd`. C is per side. The schematic is simulated through `signoff sim signoff/varactor.toml varactor --schematic`, with the kit's RF layout estimate (`pre_layout=1`, its default). The extracted unit is the merged netlist that sign-off simulates, finger by finger with `pre_layout=0` and Magic's wiring capacitance, run through `signoff sim signoff/varactor.toml varactor`. For the run without wiring resistance, a copy of the merged netlist had its two `Rwire` resistors removed and was given as `-D varactor_netlist=`.

| Corner | Netlist | Cmin (fF) | Qmin | Cmax (fF) | Qmax | Cmax/Cmin |
|---|---|---|---|---|---|---|
| tt | schematic | 44.23 | 12.00 | 72.54 | 9.02 | 1.640 |
| tt | extracted, without wiring resistance | 52.27 | 33.55 | 71.44 | 21.09 | 1.367 |
| tt | extracted | 52.26 | 30.93 | 71.38 | 18.88 | 1.366 |
| ss_hot | schematic | 43.03 | 11.92 | 69.30 | 8.20 | 1.611 |
| ss_hot | extracted, without wiring resistance | 51.49 | 33.90 | 69.41 | 19.20 | 1.348 |
| ss_hot | extracted | 51.48 | 31.33 | 69.35 | 17.46 | 1.347 |

The extracted unit tunes by 19.1 fF at tt and 17.9 fF at ss_hot (-6.5 %), which is 16 times the tuning of one finger on the `finger_width` bench (1.199 and 1.121 fF), so the wiring adds no tuning. Its wiring adds 26.1 fF a side of fixed capacitance, and the ratio is 1.37. The kit's layout estimate in the schematic adds 9 fF of tuning (28.3 fF against 19.1 fF at tt) and much loss, so the schematic overstates both the ratio and the loss of the drawn unit.

## Wiring resistance

Magic extracts capacitance only, so `draw_core.py` computes the series resistance of each gate's RF path from the drawing's cut counts and squares with the kit's typical sheet and cut resistances, and `merge_fingers.py` puts it in series with the gate of the merged device. The poly of the finger itself is left out, because the RF model carries its own gate sheet resistance and offset. A strap counts a third of its end-to-end resistance, since its fingers are spread along it and it is fed from one end, and the bus counts a twelfth, since it is fed at its middle.

| Part of the path of `a` (the same for `b`) | Resistance (ohm) | Share of Qmax at tt |
|---|---|---|
| 64 poly contacts, two at each end of 16 fingers | 0.234 | 4.9 % |
| 4 straps, Metal1, Metal2 and Metal3 in parallel, 7.72 x 0.64 um | 0.032 | 0.7 % |
| 152 Via1 cuts | 0.059 | 1.2 % |
| 152 Via2 cuts | 0.059 | 1.2 % |
| 4 Metal3 feeds from the bus to the straps, 1.81 x 0.64 um | 0.062 | 1.3 % |
| Metal3 bus, 12.44 x 1.5 um | 0.061 | 1.3 % |
| whole path | 0.507 | 10.5 % |

The wiring resistance lowers Qmax by 10.5 % at tt and 9.1 % at ss_hot, and Qmin by 7.8 % and 7.6 %, within the 15 % allowed. The share of each part is taken in proportion to its resistance. The poly contacts are nearly half of it.

## Wiring capacitance

| Capacitance from Magic | fF |
|---|---|
| a to b | 6.79 |
| a to ctl | 7.95 |
| a to substrate | 4.52 |
| b to ctl | 7.63 |
| b to substrate | 4.58 |
| ctl to substrate | 0.59 |

A side sees its capacitance to `ctl` and to the substrate once and its capacitance to the other gate twice, 26.1 fF in all, or 1.6 fF a finger. Most of it is the poly outside the channel, which every finger needs in order to reach a strap at each end and to pass under the inner strap, and the stacked straps. With the straps 0.28 um apart and the buses beside the strips, Magic gave 20.2 fF between `a` and `b`. It gave 9.3 fF at 0.8 um and 7.6 fF at 1.2 um, and moving the buses outside the well brought it to 6.8 fF. A larger finger pitch made it worse, because the straps grow longer.

## Width offset

The kit's RF card (`rfmode=1`) computes the charge of every device on a finger about 0.48 um wider than drawn. The `finger_width` bench of `signoff/foyvane.toml` simulates one drawn finger on each gate, at the drawn 1.5 um and at 3 um, fits the tuning as k (W + w0) and prints the share w0 / (W + w0) that the offset gives at the drawn width. The project holds that share at a third or less (row `width_offset_share`). Results of `signoff sim signoff/foyvane.toml finger_width` at each corner:

| Corner | Cmax - Cmin at 1.5 um (fF) | at 3 um (fF) | k (fF/um) | w0 (um) | Share |
|---|---|---|---|---|---|
| tt | 1.199 | 2.074 | 0.583 | 0.556 | 0.270 |
| ss_hot | 1.121 | 1.941 | 0.546 | 0.552 | 0.269 |
| ff_cold | 1.255 | 2.169 | 0.609 | 0.560 | 0.272 |

The same deck run with `rfmode=0` at tt gives 0.726 fF at 1.5 um and 1.458 fF at 3 um, proportional to the width, so the standard card has no width offset. At L = 0.15 um it gives 61 % of the RF card's tuning of a 1.5 um finger, and at L = 0.14 um 58 % (0.568 against 0.987 fF).

## N-well

The n-well is one rectangle of 11.86 um by 10.18 um around both strips and their ties, 120.7 um² with a perimeter of 44.1 um. Magic does not extract its junction, which loads `ctl` only. A `ddnwpsub` diode with w = 11.86u and l = 10.18u has the same area and perimeter.

## Extracted netlist

Magic writes 36 devices for the unit, of which 4 are dummies with all terminals on `ctl`. `scripts/merge_fingers.py` drops the dummies, merges the 16 fingers of each gate into one device with m = 16, keeps Magic's capacitors and adds the two wiring resistors. The schematic, `cells/varactor.spice`, draws each gate the same way, as 16 devices of one finger, because the RF card widens each device for its charge rather than each finger.

## Sign-off

`make layout` draws the cells, extracts them with Magic and merges the fingers. `signoff run signoff/varactor.toml -j 3` passes DRC and LVS, and holds Qmax at 7 or more on the `varactor` bench at every corner of the extracted unit:

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Qmax | 18.88 | 17.98 | 17.46 | 20.13 | 19.86 |

Its planted fault draws the Metal3 feeds from the buses for the first strip only, which leaves the second strip's fingers on a net of their own, and LVS fails on it.

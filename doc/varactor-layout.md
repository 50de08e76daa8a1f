# Varactor layout

The varactor is drawn by `scripts/draw_core.py` as rows of sg13_lv_pmos fingers in one n-well. Every row holds one strip of diffusion, and its gate fingers alternate between `a` and `b`, so that the well current of the differential signal only flows between neighbouring fingers. Every source and drain pad is on `ctl`. The finger geometry follows the kit's pmos PCell for 0.15 um fingers: 0.3 um contact pads on a 0.58 um pitch, the 0.15 um channel between them, and L = 0.14 um. The PCell itself is not placed, because it leaves its fingers unstrapped and cannot alternate two gates in one strip.

Each finger runs out of the diffusion to its own poly pad and contact on a Metal1 gate strap, `a` fingers to one side of the row and `b` fingers to the other. No finger is fed through the poly of another, so each unit keeps its own gate access as the schematic assumes. Rows are mirrored in pairs, so the strap between two rows serves both. The `a` straps leave to the left and the `b` straps to the right, each through a via stack onto a Metal3 bus. The source and drain pads are joined by a Metal2 strip along each row, and the strips by Metal2 bars at both ends.

A dummy finger at each end of every row has its gate tied to `ctl` through the end pad, so it is a shorted device that LVS drops. A well tie sits at both ends of every row, which keeps every finger well within the 20 um that the latch-up rule allows.

| Cell | Rows | Units a row | Gate fingers | Size |
|---|---|---|---|---|
| varactor_unit | 1 | 1 | 4 on `a`, 4 on `b`, 2 dummies | 10.4 um x 2.5 um |
| varactor | 4 | 4 | 64 on `a`, 64 on `b`, 8 dummies | 24.3 um x 8.6 um |

A unit is one 4-finger device of each array. The bank holds the 16 units of each array. Its middle pair of rows is not mirrored, and the two straps there are kept 1.2 um apart: with four mirrored rows `b` would carry three straps against two for `a`, and 2.7 fF more wiring a side.

| Port | Layer | Place |
|---|---|---|
| a | Metal3 | bus on the left |
| b | Metal3 | bus on the right |
| ctl | Metal2 | bar on the left, joined to the bar on the right |

![varactor unit](varactor_unit.png)

![varactor bank](varactor.png)

## Strap spacing

The gate straps couple to the Metal1 pads of the sources and drains beside them. On the unit, the wiring capacitance a side fell from 1.95 fF with the straps 0.18 um from the pads to 1.51 fF at 0.45 to 0.6 um, and rose again beyond, where the longer poly adds more than the strap saves. The straps are drawn 0.5 um from the pads.

## Extracted against schematic

Figures are differential, from the `varactor` bench (a copy pointed at the unit for the unit), at 60 GHz. Cmin is taken with `ctl` at 0 V and Cmax with `ctl` at `vdd`. The schematic is simulated with the kit's RF layout estimate (`pre_layout=1`). The extracted netlist is simulated finger by finger with `pre_layout=0` and Magic's wiring capacitance.

| Cell, corner | Netlist | Cmin (fF) | Qmin | Cmax (fF) | Qmax | Cmax/Cmin |
|---|---|---|---|---|---|---|
| unit, tt | schematic | 2.24 | 14.1 | 3.64 | 14.0 | 1.62 |
| unit, tt | extracted | 3.47 | 26.3 | 4.75 | 26.9 | 1.37 |
| unit, ss_hot | schematic | 2.14 | 13.6 | 3.45 | 11.7 | 1.61 |
| unit, ss_hot | extracted | 3.41 | 24.6 | 4.59 | 20.3 | 1.35 |
| bank, tt | schematic | 35.8 | 14.1 | 58.2 | 14.0 | 1.62 |
| bank, tt | extracted | 49.8 | 23.5 | 70.2 | 24.8 | 1.41 |
| bank, ss_hot | schematic | 34.3 | 13.6 | 55.2 | 11.7 | 1.61 |
| bank, ss_hot | extracted | 48.9 | 22.0 | 67.8 | 18.7 | 1.39 |

The drawn bank tunes by 20.5 fF at tt and 18.9 fF at ss_hot, 91 % of the schematic's 22.4 and 20.9 fF, with a Q well above it. Its Cmin is 39 % higher, because the wiring adds 18.4 fF a side that the model's estimate does not hold. Cmax - Cmin moves by -7.7 % from tt to ss_hot, against -6.6 % on the schematic.

| Wiring of the bank, Magic | Capacitance |
|---|---|
| a to ctl, b to ctl | 11.2 fF each |
| a to b | 2.8 fF |
| a to substrate, b to substrate | 1.6 fF each |
| ctl to substrate | 1.2 fF |

The n-well to substrate junction is not extracted. The bank's n-well is 190 um² with a perimeter of 61 um, and its capacitance loads `ctl` only.

## Extracted netlist

Magic writes one device for every finger: 10 for the unit and 136 for the bank, of which 8 are dummies with all terminals on `ctl`. At tt, ngspice takes 1.75 s for the varactor bench on the flat bank against 0.27 s on the schematic (3.4 s and 0.85 s through `signoff sim`). A transient bench pays for every device at every time step, and the 14 varactors of the shifter would hold 1,904 PSP devices where the schematic has 28. `scripts/merge_fingers.py` drops the shorted dummies and merges fingers with the same nets and size into one device with `m`, which leaves two devices a varactor and keeps Magic's capacitors. The merged bank gives 49.9 and 70.2 fF, Q of 24.2 and 24.9 at tt, and 49.0 and 67.8 fF, Q of 22.5 and 18.7 at ss_hot, within 0.3 % in C and 3 % in Q of the flat netlist, in 0.19 s. The source and drain areas are averaged over the merged fingers, and since source, drain and well are all on `ctl` they hardly matter.

## Sign-off

`make layout` draws the cells, extracts them with Magic and merges the fingers, and the merged netlist is the extraction that the varactor's own configuration and the shifter simulate. The varactor configuration holds Qmax at 7 or more on the `varactor` bench at every corner.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Qmax | 24.9 | 22.9 | 18.7 | 30.7 | 25.8 |

The n-well junction is carried in the driver bench only, because `ctl` is held at a DC level by its driver and the differential figures do not see it.


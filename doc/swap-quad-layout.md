# Swap quad layout

The swap quad is drawn by `scripts/draw_core.py` as four identical rows, one a device, stacked in the order xsp, xcp, xcn, xsn. Each row is one strip of 30 sg13_lv_nmos fingers of 1 um at L = 0.13 um, on the 0.51 um pitch of the kit's nmos PCell, so the five 6-finger units of a device share their end diffusions. Drains are contacted in the upper part of the strip and taken through Metal2 stubs to a drain bus above the row. Sources are contacted in the lower part and run down to a Metal1 source bus below the row. A substrate tie runs under every row to the `vss` bar.

The gate fingers are joined by a poly strip above the drain landings and contacted to a Metal1 strap along its length. Above the strap, five rppd resistors of 0.5 um by 9 um (the kit's PCell, straight) run in parallel from the row's control bus to the strap, so that each device's gate is fed through 4.7 kohm a unit as in the schematic.

Every row is drawn alike, and only the bus that each row reaches differs. Both drains on `ap` sit in the lower half and both on `an` in the upper half, so the input buses share one track. The outputs alternate from row to row and take two tracks, and each path has one device on the near track and one on the far one, so the straight and crossed paths carry the same wiring.

| Port | Layer | Place |
|---|---|---|
| ap, an | Metal3 | one track on the left, lower and upper half |
| bp, bn | Metal3 | two tracks on the right |
| swap, swap_b | Metal3 | two tracks on the far left |
| vss | Metal2 | bar on the far left |

The cell measures 24.2 um by 47.4 um, most of it the resistors.

![swap quad](swap_quad.png)

## Extracted against schematic

Figures are from the `swap_quad` bench at 60 GHz with the matching lines as drawn in the bench (110 pH). The schematic is simulated with the kit's RF layout estimate, the extracted netlist finger by finger with `pre_layout=0` and Magic's wiring capacitance.

| Corner | Netlist | Loss (dB) | Return loss (dB) | Path error (degree) |
|---|---|---|---|---|
| tt | schematic | 3.32 | 17.0 | 0.00 |
| tt | extracted | 4.00 | 10.5 | -0.11 |
| ss_hot | schematic | 4.07 | 16.2 | 0.00 |
| ss_hot | extracted | 4.92 | 10.6 | -0.12 |

| Wiring, Magic | Capacitance |
|---|---|
| drain to source of one device | 1.4 fF |
| ap, an to vss | 3.5, 3.3 fF |
| bp, bn to vss | 5.4, 5.6 fF |
| each gate to vss | 4.5 fF |
| each gate to its drain, to its source | 1.5, 0.6 fF |
| bp to bn | 1.1 fF |

The crossed and straight losses agree within 0.01 dB. The extracted netlist holds 140 devices (120 fingers and 20 resistors). `scripts/merge_fingers.py` reduces it to 4 transistors and the 20 resistors, which gives the same loss within 0.002 dB, and ngspice runs the bench in 0.32 s against 1.58 s flat and 0.31 s on the schematic.

## Sign-off

The swap quad configuration judges the worse of the two paths' loss on the `swap_quad` bench against 3.2 dB at every corner, on the merged extraction. The matching lines in that bench are the schematic `line` cell, included by the bench as a fixture.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Loss (dB) | 4.00 | 4.29 | 4.92 | 3.59 | 4.17 |

The row misses at every corner and stands on the pending list.


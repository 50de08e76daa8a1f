# Driver layout

The driver is the CMOS inverter that sets one control line to 0 or `vdd`. It is drawn by `scripts/draw_core.py` from the kit's nmos and pmos PCells: 12 nmos fingers and 26 pmos fingers of 2 um at L = 0.13 um, both on the PCells' 0.51 um pitch and aligned on the left, so the first 12 fingers of each device stand over one another. The nmos row sits at the bottom and the pmos row above it, in its own n-well.

The gate fingers of both rows run into one poly bar between the rows, contacted at every finger to a Metal1 strap that carries `in`. The drains are taken through a via in the middle of every drain pad onto Metal2 stubs, which meet on one Metal2 bus over the poly bar, so every drain finger reaches `out` over less than 2 um of stub. The sources run out of the rows on Metal1, the nmos sources down to the `vss` rail and the pmos sources up to the `vdd` rail. Each rail lies over its own tie, a substrate tie under `vss` and an n-well tie under `vdd`.

| Port | Layer | Place |
|---|---|---|
| in | Metal1 | gate strap, left end |
| out | Metal2 | drain bus, right end |
| vdd | Metal1 | top rail, left end |
| vss | Metal1 | bottom rail, left end |

The cell measures 15.6 um by 8.1 um (126 um²).

![driver](driver.png)

## Extracted netlist

Magic extracts one device for every finger, 12 nmos and 26 pmos. `scripts/merge_fingers.py` folds them into one device of each type with `m`, and keeps Magic's capacitors. The wiring adds 10.2 fF from `out` to the rails, 5.4 fF from `in` to the rails and 1.5 fF from `in` to `out`, against the 5 fF and 3 fF that the schematic carried as estimates.

## Control edge

The `driver` bench drives the cell from the logic's output buffer (sg13g2_buf_16, fed through 1 kohm from a 50 ps edge, with 10 fF of wire) into one section's control: the two varactors, 20 fF of control wire and the n-well junction of each varactor. Magic does not extract the n-well, and the kit has no model of a plain n-well against the substrate, so the kit's isolated-well diode (`ddnwpsub`) is sized to the drawn well (190 um², 61 um of perimeter) and stands in for it. The a and b nodes of each varactor are held at 0 V through the 50 ohm ports, and the line between them is left out, since it is nearly a short at the edge's frequencies.

The figure is the slower of the 10 to 90 % rise and fall at `ctl`.

| Corner | Driver | Load | Fall (ps) | Rise (ps) |
|---|---|---|---|---|
| tt | schematic | schematic varactors | 54.1 | 56.1 |
| tt | schematic | drawn varactors | 56.9 | 59.1 |
| tt | drawn | drawn varactors | 58.4 | 59.6 |
| ss_hot | schematic | schematic varactors | 81.0 | 81.3 |
| ss_hot | schematic | drawn varactors | 85.9 | 86.2 |
| ss_hot | drawn | drawn varactors | 88.6 | 87.4 |

The drawn driver is 0.5 ps slower at tt and 2.3 ps slower at ss_hot than its schematic on the same load, from its output wiring. The drawn varactors add 3 to 5 ps over their schematic. Over the five corners the drawn driver gives 42 ps (ff_cold) to 89 ps (ss_hot) against the 100 ps budget. The n-well diodes account for 8 ps at tt and 13 ps at ss_hot of that, and since the isolated-well model is taken for a plain n-well, this part of the figure is an estimate.

# Driver layout

The driver is the CMOS inverter that sets one control line to 0 or `vdd`. It is drawn by `scripts/draw_core.py` from the kit's nmos and pmos PCells: 12 nmos fingers and 26 pmos fingers of 2 um at L = 0.13 um, both on the PCells' 0.51 um pitch and aligned on the left, so the first 12 fingers of each device stand over one another. The nmos row sits at the bottom and the pmos row above it, in its own n-well.

The gate fingers of both rows run into one poly bar between the rows, contacted at every finger to a Metal1 strap that carries `in`. Every drain pad carries four Via1 cuts along its finger onto a Metal2 stub, and the stubs meet on the `out` bus, which fills the 1.3 um between the rows over the poly bar and is drawn on Metal2 and Metal3 joined by 90 Via2 cuts. The sources run out of the rows on Metal1 stubs as wide as their pads, the nmos sources down to the `vss` rail and the pmos sources up to the `vdd` rail. Each rail lies over its own tie, a substrate tie under `vss` and an n-well tie under `vdd`, and is doubled on Metal2 through a Via1 array along its length.

| Port | Layer | Place |
|---|---|---|
| in | Metal1 | gate strap, left end |
| out | Metal2 | drain bus, right end |
| vdd | Metal1 | top rail, left end |
| vss | Metal1 | bottom rail, left end |

The cell measures 15.6 um by 8.1 um (126 um²).

![driver](driver.png)

## Extracted netlist

Magic extracts one device for every finger, 12 nmos and 26 pmos. `scripts/merge_fingers.py` folds them into one device of each type with `m`, keeps Magic's capacitors, and adds the wiring resistance of each device's drain and source, computed by `scripts/draw_core.py` from the drawing's cut counts and squares with the kit's typical values. The wiring adds 11.9 fF from `out` to the rails, 5.5 fF from `in` to the rails and 1.9 fF from `in` to `out`.

| Path | Contacts | Via1 | Metal | Via2 | Total (ohm) |
|---|---|---|---|---|---|
| nmos drain to `out` | 0.47 | 0.38 | 0.47 | 0.10 | 1.42 |
| pmos drain to `out` | 0.22 | 0.17 | 0.24 | 0.10 | 0.73 |
| nmos source to `vss` | 0.41 | 0.30 | 0.30 | | 1.00 |
| pmos source to `vdd` | 0.20 | 0.15 | 0.40 | | 0.75 |

A source pad's own Metal1 counts a third of its length, since its contacts are spread along it. The on-resistance is 28.2 ohm for the nmos and 38.8 ohm for the pmos at tt (scratch ngspice run of the merged devices, gate fully on, 1 mA), so the wiring adds 8.6 % and 3.8 %.

## Control edge

The `driver` bench drives the cell from the logic's output buffer (sg13g2_buf_16, fed through 1 kohm from a 50 ps edge, with 10 fF of wire) into one section's control: its three varactor units, 20 fF of control wire and the n-well junction of each unit. Magic does not extract the n-well, and the kit has no model of a plain n-well against the substrate, so the kit's isolated-well diode (`ddnwpsub`) is sized to the drawn well of a unit (98.5 um², 44.7 um of perimeter) and stands in for it. The a and b nodes of each unit are held at 0 V through the 50 ohm ports, and the line between them is left out, since it is nearly a short at the edge's frequencies. A unit loads its control with 93 fF at 0 V and 117 fF at `vdd`, well diode included (scratch ngspice run at tt and ff_cold, 1 GHz).

The figure is the slower of the 10 to 90 % rise and fall at `ctl`, from the clean-clone CI run of commit 5f0f30a (extracted driver and units of 16 fingers of 1.25 um, with their wiring resistance at each corner's temperature). DRC and LVS are clean.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Fall (ps) | 62.6 | 84.5 | 95.7 | 44.9 | 57.2 |
| Rise (ps) | 64.2 | 85.0 | 94.9 | 44.0 | 52.1 |

The edge meets its 100 ps budget at every corner, with 4.3 ps to spare at ss_hot. Into the two 0.15 um banks that each section carried before the ladder sections, the same driver gave 61.1 ps at tt and 90.6 ps at ss_hot. The n-well diodes account for part of the edge, and since the isolated-well model is taken for a plain n-well, that part of the figure is an estimate.

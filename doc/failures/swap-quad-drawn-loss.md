# Drawn swap quad loss

The first drawing of the quad ran the drain and source buses side by side on Metal2 over the strip of fingers, with every finger's stub between them. Magic found 7.1 fF from drain to source on every device, and the `swap_quad` bench gave 5.0 dB of loss and 7.1 dB of return loss at tt, against 3.3 dB and 17.0 dB on the schematic. Removing only those capacitors from the netlist gave 3.6 dB, so the coupling across each switch was the cause: on the devices that are off, it adds to their own capacitance and leaks the wrong polarity.

The fix contacts the drains in the upper part of the strip and the sources in the lower part, and moves the buses out of the row, the drain bus above and the source bus below. The drain-to-source wiring fell to 1.4 fF, and the loss to 4.0 dB at tt and 4.9 dB at ss_hot, with 10.5 dB of return loss. The rest is spread between the nodes' capacitance to `vss` (0.37 dB when removed), the gates' capacitance to `vss` through the strap and resistors (0.23 dB) and the remaining drain-to-source wiring (0.24 dB). The matching lines were then swept on the extracted quad, first in the `swap_quad` bench (scratch copies, both lines alike, worse path at 60 GHz) and then in the shifter (scratch copies of the `sparams` bench at ss_hot, one line at a time):

| Attempt | Lines | Quad loss, tt / ss_hot (dB) | Shifter mean loss at ss_hot (dB) | Shifter return loss at ss_hot (dB) |
|---|---|---|---|---|
| 1 | 110 pH, 4 fF a side, both lines (committed) | 4.00 / 4.92 | 13.36 | 9.52 |
| 2 | 80 pH, no capacitance, both lines | 3.69 / 4.65 | not run | not run |
| 3 | 80 pH, 4 fF, both lines | 3.85 / 4.84 | not run | not run |
| 4 | 90 pH, 4 fF, both lines | 3.87 / 4.83 | 13.40 | 8.80 |
| 5 | input 110 pH, output 60, 80, 90, 130 and 150 pH, 4 fF | not run | 13.69, 13.49, 13.43, 13.39, 13.51 | 6.66, 7.87, 8.48, 10.00, 9.71 |

Attempt 2 is the best quad alone, but a drawn line carries its wiring, so its 4 fF stays. In the shifter the quad sees section 7 on one side, not 100 ohm, and the committed 110 pH gives the least mean loss of every length tried. The quad misses the 2.0 dB of its budget at tt and the 3.2 dB of its row at ss_hot, as the schematic already did (3.7 and 4.5 dB, see the note Swap quad loss), and stays on the pending list.

## Wiring resistance and finger width

Once the merged netlist carried the series resistance of each path, the drawing above came to 36 ohm of wiring a device against 23.8 ohm of on-resistance, nearly all of it in the single Via2 cut on each drain bus and the single Via1 and Via2 stack on each source bus. Counted in a scratch netlist, it lost 6.33 dB at tt and 7.18 dB at ss_hot. The quad was redrawn with the rows facing each other across shared 2 um buses on Metal2 and Metal3, a column of Via1 cuts on every stub and a Via2 array along every bus, which brought the wiring to 2.0 to 2.3 ohm a device.

The attempts below are the worse path of the `swap_quad` bench with the wiring counted. Scratch runs edit the merged netlist of the redrawn 30 x 1 um quad and keep its wiring capacitance. Drawn runs are extracted and merged by `make layout`.

| Attempt | Run | Wiring a device (ohm) | tt (dB) | ss_hot (dB) |
|---|---|---|---|---|
| 30 x 1 um, shared buses | drawn | 2.0 to 2.3 | 4.19 | 5.11 |
| 24, 20, 16 and 12 fingers of 1 um | scratch | 2.0 to 2.3 | 3.83, 3.71, 3.76, 4.10 | 4.80, 4.74, 4.88, 5.38 |
| one 4.7 kohm gate resistor a device in place of five | scratch | 2.0 to 2.3 | 3.92 | 4.85 |
| 15 x 2 um | drawn | 2.8 to 3.2 | 3.62 | 4.48 |
| 10 x 3 um (committed) | drawn | 3.0 to 3.3 | 3.49 | 4.33 |
| 5 x 6 um | drawn | 5.2 | 3.61 | 4.44 |
| 10 x 3 um, drains and sources contacted along the whole finger | drawn | 2.4 to 2.7 | 3.85 | 4.71 |

The cause is the RF model, which adds about 0.48 um of charge width to every finger (`dwq` of the RF card), so that a finger of 1 um carries the channel charge of 1.48 um. Wider fingers cut that share, and 3 um gives the least loss once the wiring of the longer fingers and the fewer contacts is counted. Contacting the whole finger lowers the wiring by 0.6 ohm but raises the drain-to-source wiring from 1.0 to 1.5 fF to 3.7 to 4.2 fF, which costs more than the resistance saves. The fix draws 10 fingers of 3 um a device and changes the schematic's units to two fingers each. The single gate resistor was not drawn, since it raises the gate time constant fivefold and the switching benches were not rerun with it. The quad still misses 3.2 dB at every corner but ff_cold (3.12 dB) and stays on the pending list.

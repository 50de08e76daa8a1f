# Drawn swap quad loss

The first drawing of the quad ran the drain and source buses side by side on Metal2 over the strip of fingers, with every finger's stub between them. Magic found 7.1 fF from drain to source on every device, and the `swap_quad` bench gave 5.0 dB of loss and 7.1 dB of return loss at tt, against 3.3 dB and 17.0 dB on the schematic. Removing only those capacitors from the netlist gave 3.6 dB, so the coupling across each switch was the cause: on the devices that are off, it adds to their own capacitance and leaks the wrong polarity.

The fix contacts the drains in the upper part of the strip and the sources in the lower part, and moves the buses out of the row, the drain bus above and the source bus below. The drain-to-source wiring fell to 1.4 fF, and the loss to 4.0 dB at tt and 4.9 dB at ss_hot, with 10.5 dB of return loss. The rest is spread between the nodes' capacitance to `vss` (0.37 dB when removed), the gates' capacitance to `vss` through the strap and resistors (0.23 dB) and the remaining drain-to-source wiring (0.24 dB). Retuning the bench's lines to the extracted quad recovered about 0.3 dB (3.7 dB at tt with 80 pH and no line capacitance). The lines and the last sections are to be retuned on the extracted quad, and the quad still misses the 2.0 dB of its budget, as the schematic already did.

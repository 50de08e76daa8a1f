# Swap quad loss

The first quad was four sg13_lv_nmos of 30 um, each in five units of 6 x 1 um, with the gates tied straight to the drivers and 60 pH lines on each side. The `swap_quad` bench at tt gave 6.9 dB of loss and 5.5 dB of return loss, against a budget of 2.0 dB.

Two causes were found in scratch sweeps of the quad between two short lines. The lines were far too short for the quad's capacitance, so the quad was mismatched. With the lines retuned, the loss was still 4.7 dB at its best (15 um devices), and 3.1 dB with the quasi-static model (`rfmode=0`), because the RF model's gate resistance and the gate capacitance form a lossy shunt path into the driver, which is an AC ground.

The fix feeds each unit's gate through its own 4.7 kohm rppd, so the gate follows the channel at 60 GHz, and retunes the lines to 110 pH. The quad can then be 30 um again. The `swap_quad` bench gives 3.7 dB at tt and 4.5 dB at ss_hot, against 2.0 and 3.2 dB in the budget. The gate time constant is under 0.1 ns, well inside a state's settling.

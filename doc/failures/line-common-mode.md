# Line common mode on a code change

A code change moves the controls of the switching sections by the whole of `vdd`, and every varactor on them moves charge onto both conductors alike. The port inductors hold the line at 0 V, but the common mode has to travel along the line's own inductance to reach them, so for about 100 ps it follows the charge. A varactor whose control is still at `vdd` then sees the common-mode dip on top of its control voltage. The controls also arrive about 150 ps apart at ff_cold (c7 first and c1 last when they fall), because the decode gates differ, so the kicks of the seven sections add up before the line recovers. The fault was found in the design review of the drawn core.

The `code_step` bench steps the code 0, 7, 8, 7, 15, 0 with the tone on and reads every varactor unit on its own ladder node against its control, every quad gate against the quad's nodes and every driver's input against its output. The figures below are at ff_cold with a 0.10 dBm tone, and the common mode is each ladder node pair's mean over one period of the tone. The gate limit is the input at which the worst device reaches 1.5 V, with the code-change part held and the tone part scaled. Mean loss is from `sparams` at ss_hot, against 12.77 dB before.

| Attempt | Common mode (mV) | Highest gate (V) | Gate limit (dBm) | Mean loss, ss_hot (dB) |
|---|---|---|---|---|
| as drawn | 237 | 1.674 | none, 1.53 V without the tone | 12.77 |
| port inductors as one centre-tapped spiral, k = 0.6 | 216 | 1.648 | none | |
| controls all driven from one decode output (a skew-free bench case, not a design) | 280 | 1.586 | none, the quad reaches 1.51 V without the tone | |
| the same with the centre-tapped port | 241 | 1.554 | -10.8 | |
| one control switching alone (c7, sections 1 to 6 held on) | | 1.486 | | |
| centre-tapped port and tanks at six section joints | 51 | 1.525 | -1.2 | 12.21 at tt, against 11.93 |
| centre-tapped port and tanks after sections 2, 4 and 6 | 71 | 1.540 | -2.0 | 12.98 |
| centre-tapped port and tanks after sections 2 and 5 | 104 | 1.542 | -2.3 | |
| centre-tapped port and a tank after section 4 | 125 | 1.567 | -4.0 | 12.88 |
| a tank after section 4, ports as drawn | 137 | 1.576 | -4.6 | 12.81 |

A centre-tapped port spiral returns the common mode through a quarter of its inductance, but the line's own inductance between the switching sections and the ports dominates, so it gains little. Removing the skew alone does not help either. The quad's conducting pair holds its gate at `vdd` through every change, and the common mode of seven sections switching together still dips by 0.28 V. A single section alone kicks the line by about 80 mV.

The kept fix is the cell `cm_return` after section 4: a centre-tapped spiral of 600 pH a side, with 6.9 fF of MIM a side that tunes it to 60 GHz, so that the differential line sees an open tank while the common mode returns to ground at the middle of the line. It costs 0.04 dB of mean loss at ss_hot. Every further tank buys about 1 dB of gate limit for about 0.07 dB of mean loss, which the mean loss row at ss_hot cannot spare, so the largest allowed input was lowered instead. With the decoupling of the drivers in place the controls switch faster, and at ff_cold the gate limit on code changes is -5.57 dBm (`code_step` at ff_cold with a -5 dBm tone), so the datasheet gives -6 dBm as the largest allowed input.

The coupling of 0.6 between the spiral's halves is an estimate for a symmetric spiral, since the kit has no inductor model. At k = 0.5 the common mode would see a third of the inductance instead of a quarter.

# Sections on the drawn core

With the drawn varactor, swap quad and driver in the shifter (merged extractions), the step of the sections falls to about 20.2 degrees at tt, because the drawn bank tunes by 20.5 fF instead of 22.4 fF and carries 14 fF more fixed capacitance a side. The line of every section was lengthened to bring the step back. Each attempt below is the `sparams` bench at all five corners on the drawn core, with the line's capacitance at 4 fF a side.

| Attempt | Line a side | Step at 60 GHz, ss_hot / tt / ff_cold (deg) | Worst step error by S21 (deg) | RMS error, worst corner (deg) | Mean loss at ss_hot (dB) |
|---|---|---|---|---|---|
| 1 | 134 pH | 20.10 / 22.02 / 23.27 | 16.9 (ss_hot) | 12.9 (ss_hot) | 13.32 |
| 2 | 137 pH | 20.60 / 22.58 / 23.88 | 13.4 (ss_hot) | 15.5 (ff_cold) | 13.58 |
| 3 | 140 pH | 21.11 / 23.16 / 24.52 | -14.2 (ff_cold) | 18.8 (ff_cold) | 13.85 |

Attempt 1 was run again on the netlists as committed, with the well junction on each section's control and the test mode's routes in place (`signoff sim signoff/foyvane.toml sparams` and `chain`, all five corners): state 7 at 60 GHz is 139.5 / 152.9 / 161.6 degrees at ss_hot / tt / ff_cold, the RMS error 13.6 degrees at ss_hot and 11.7 at ff_cold, the mean loss 13.36 dB at ss_hot, and the `chain` bench's worst step error 18.0 degrees at ss_hot (at its 0.25 ps step; 17.3 at 0.5 ps).

No length meets the rows together. The step moves by -8.7 % from tt to ss_hot and +5.7 % to ff_cold on the drawn core, against -6.3 % and +4.1 % on the schematic, so even a perfectly centred step leaves the step from state 7 to 8 within 0.2 degree of its 11.25 degree limit at both ends. The longer line also moves the section closer to its cutoff, which steepens the step against frequency, so the RMS error at 59 and 62 GHz grows faster than the centring gains. The mean loss at ss_hot passes 13 dB in every attempt, because the longer line and the drawn quad (4.9 dB at ss_hot) add loss.

The sections keep the first attempt, 134 pH a side, which has the least RMS error and the least loss of the three, and the shifter rows are judged on the drawn core with it. The `function`, `rms_phase_error` and `mean_insertion_loss` rows miss at ss_hot (and the RMS error at ff_cold too) and stand on the pending list with their figures. The drawn core needs a varactor whose tuning range moves less over the corners, and less fixed capacitance in its wiring, before the sections can be centred on it with margin. One direction is a low control level at the minimum of the varactor's C-V curve instead of 0 V, where the curve is flat and the tuning range follows the corners less. The other is the longer gate of the note on the drawn varactor ratio, which restores the ratio but moves more over the corners.

Two more levers were tried on the drawn core after the three lengths. The quad's matching lines were swept in the shifter at ss_hot (note Drawn swap quad loss): the committed 110 pH a side gives the least mean loss, 13.36 dB, of every length tried, so the loss row cannot be met there either. The control levels were swept on the extracted varactor (note Varactor tuning range over the corners): the depleted and inverted capacitances are flat at both ends of the swing, so the corner spread of the tuning range is the gate oxide's, and no control level brings it within the 6 % that the step from state 7 to 8 needs. The three rows stay on the pending list with the figures of attempt 1.

A low control level was then tried in the shifter itself: scratch copies of the `sparams` bench with the seven section drivers' sources on a DC source at a sixth of `vdd` (0.18 to 0.22 V) instead of `vss`, at tt, ss_hot and ff_cold. Worst step error is taken from the 60 GHz phases of the `sparams` bench, RMS error at the worst frequency from 59 to 62 GHz:

| Attempt | Line a side | State 7 at 60 GHz, ss_hot / tt / ff_cold (deg) | Worst step error, ss_hot / ff_cold (deg) | RMS error, ss_hot / tt / ff_cold (deg) | Mean loss at ss_hot (dB) |
|---|---|---|---|---|---|
| 1 (committed, low level 0 V) | 134 pH | 139.5 / 152.9 / 161.6 | 18.2 / 4.2 | 13.6 / 6.0 / 11.7 | 13.36 |
| 4 | 134 pH | 137.4 / 149.4 / 156.6 | 20.3 / 1.6 | 14.8 / 8.0 / 8.5 | 13.17 |
| 5 | 140 pH | 144.4 / 157.4 / 165.2 | 13.2 / 7.8 | 10.9 / 9.1 / 14.8 | 13.70 |
| 6 | 143 pH | 148.0 / 161.5 / 169.8 | 9.6 / 12.4 | 8.8 / 12.0 / 18.1 | 13.98 |
| 7 | 146 pH | 151.7 / 165.8 / 174.5 | 5.9 / 17.1 | 6.6 / 15.1 / 21.4 | 14.28 |

The low level narrows the spread of state 7 over the corners from 14.5 to 12.9 % of tt, and the higher Q of the depleted state takes 0.19 dB off the mean loss. Attempt 6 brings the worst step within 11.25 degrees at ss_hot but not at ff_cold, and no length brings the RMS error within 11 degrees at ss_hot and ff_cold together: the step also grows with frequency across 59 to 62 GHz, so the RMS error at the band's edges adds to the corners' spread. None of these would meet the mean loss. The low level was not adopted, since it needs a bias rail and a separate body tie in the drawn driver for no row met.


## Fix

The cause lay in the sections, not in their length: each carried its varactor as two lumps at its ends, one cell near its Bragg cutoff. Each section is now a ladder of three cells with a varactor unit of 14 fingers of 1.5 um a gate at every node, and its line is 212 pH a side. In the clean-clone run of commit ef80cae the worst step error is 8.79 degrees (ss_hot), the RMS error 7.17 degrees (ss_hot) and the mean loss 12.77 dB (ss_hot), and all three rows are met at every corner. The line was set on the `sparams` bench at ss_hot and ff_cold from three lengths: 210 pH (step 9.58 and 5.06 degrees, 12.73 dB), 212 pH (8.87 and 5.86 degrees, 12.77 dB) and 214 pH (8.14 and 6.67 degrees, 12.81 dB).

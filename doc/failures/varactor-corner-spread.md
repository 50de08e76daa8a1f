# Varactor tuning range over the corners

The architecture asks that Cmax - Cmin of the varactor move by no more than 6 % over the corners, because the step from state 7 to 8 carries seven times its error. Four varactors have been simulated on the `varactor` bench (ss_hot and ff_cold against tt):

| Attempt | Varactor | Cmax - Cmin at tt (fF) | ss_hot | ff_cold |
|---|---|---|---|---|
| 1 | schematic, units of four 0.15 um fingers at L = 0.14 um, 16 units a gate | 22.4 | -6.6 % | +4.4 % |
| 2 | drawn bank of attempt 1, extracted and merged (committed) | 20.3 | -7.8 % | +4.9 % |
| 3 | scratch bank of 12 units a gate at L = 0.16 um, drawn, DRC and LVS clean | 22.3 | -10.2 % | not run |
| 4 | drawn unit of 14 fingers of 1.5 um a gate at L = 0.15 um, one a ladder node (committed) | 16.7 | -6.6 % | +4.7 % |

The longer gate of attempt 3 adds inversion capacitance, which follows the corners more than the fixed wiring of attempt 2 does, so it moves further. The notes Varactor Q and ratio and Drawn varactor ratio hold the sizing of each.

To see whether the control levels could narrow the spread, the committed bank was run with its control from a DC source swept from -0.4 to 1.6 V in 0.1 V steps (a scratch copy of the `varactor` bench on the merged extraction, C from the differential admittance at 60 GHz):

| Control (V) | tt (fF) | ss_hot (fF) | ff_cold (fF) |
|---|---|---|---|
| -0.4 | 49.21 | 48.64 | 49.76 |
| 0 | 49.92 | 49.03 | 50.94 |
| 0.2 | 50.35 | 49.31 | 51.53 |
| 1.1 | 70.18 | 67.81 | 72.41 |
| 1.2 | 70.24 | 67.99 | 72.36 |
| 1.3 | 70.22 | 68.07 | 72.27 |

Below 0.2 V the depleted capacitance is flat within 1.8 fF, and above 1.1 V the inverted capacitance is flat within 0.3 fF, at all three corners; what remains is the gate oxide's spread between the corners. The controls swing from 0 V to `vdd` (1.08 V at ss_hot, 1.32 V at ff_cold). A low level of 0.2 V would move the tuning range to -7.3 % and +4.2 % (11.5 points in all, against 12.8 points with 0 V); tried in the shifter at a sixth of `vdd`, it meets no more rows (note Sections on the drawn core, attempts 4 to 7). No control level in the sweep brings the range within 6 % at ss_hot. The budget stays unmet and on the pending list with -7.8 %.

Attempt 4 is the unit of the ladder sections, from the clean-clone run of commit ef80cae. Its spread is still outside the 6 % budget at ss_hot, but with the loading spread along the sections the step no longer grows with frequency near a cutoff, and the shifter meets its step and RMS rows at every corner with the step centred between ss_hot and ff_cold. The budget stays on the pending list with -6.6 %.

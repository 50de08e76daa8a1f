# Production test

The tester applies a -10 dBm tone at 60 GHz through 100 ohm, raises `test_en`, clears the counter with `rst_n`, and reads I and Q for each of the 16 states as the strobe steps them (see the datasheet). The test is taken at 27 C with `vdd` at 1.2 V and `vddio` at 3.3 V, the typical conditions of the datasheet. `foyvane/production.py` turns the 32 readings of a part into an estimate of the S21 phase and relative loss of every state, and fails a state where the specification's rows would be missed once the guard band of each estimate is applied:

    python -m foyvane.production --reference SIMULATED.csv ... --tester-reference SIMULATED.csv ... -- PART.csv ...

The `--` ends the reference lists. The command prints, for every part, pass or fail, its estimated figures and the reason of each failed state, and exits with status 1 when any state of any part fails.

| File | Columns | Contents |
|---|---|---|
| part under test | `state,i_mv,q_mv` | the 16 readings, I and Q in mV |
| simulated healthy part | `state,i_mv,q_mv,s21_shift_deg,s21_loss_db` | the readings of one `selftest` run, with the S21 phase shift against state 0 and the insertion loss of each state from the same run |

Lines that start with `#` are comments. A table with other columns, a state missing, repeated or outside 0 to 15, or a value that is not a finite number is rejected.

## Estimates

The test mode reads the output against the voltage at the input node, which holds the reflected wave as well as the incident one, so its phase and amplitude are not those of S21. The simulated healthy parts carry both, and their difference is taken off a part's readings state by state.

Every reading is taken about the centre of the constellation. States k and k + 8 differ by the swap alone, so they lie opposite each other, and the centre is the median of their eight midpoints, which holds against a state or two out of place. Where the pairs are not opposite (a stuck swap) the circle through the readings is used instead. The angle of a reading about the centre falls as the lag grows, and the test-mode shift of state k is its angle against state 0, unwrapped across the states.

| Estimate | From the readings | From the simulated healthy parts |
|---|---|---|
| S21 shift of state k | test-mode shift of state k, less its offset | offset: test-mode shift less S21 shift, middle of its range over the parts |
| step into state k | step from state k - 1 in the test mode, less its step offset | step offset: the same for the step, the step into state 0 closing the turn from state 15 |
| relative loss of state k | gain offset, less the size of the reading in dB against its mean over the states | gain offset: size of the reading in dB plus the S21 loss, less its mean over the states |
| mean loss | mean size of the readings in dB, taken from the conversion | conversion: mean size plus mean S21 loss, at the tester's temperature only |

The guard band of each offset is half the width of its range over the simulated parts, so that a guarded estimate never falls below the true figure of any of them.

## Checks

| Row of the specification | Limit | Failed when | States failed |
|---|---|---|---|
| detectors alive | | span of I against span of Q outside 0.2 to 5 | every state, and no other check is made |
| adjacent step | 11.25 deg off 22.5 deg | step error plus its step guard exceeds 11.25 deg | the one of its two states that lies further from its ideal phase |
| RMS phase error against state 0 | 11 deg | RMS over the states of each phase error plus its guard exceeds 11 deg | every state whose guarded error exceeds 11 deg on its own |
| loss spread | 7.5 dB | relative loss plus its guard, against the least relative loss less its guard, exceeds 7.5 dB | that state |
| mean insertion loss | 13 dB | conversion of the weakest tester reference less the mean size exceeds 13 dB | every state |

A step that misses is charged to one state, so that a state set apart fails alone rather than with its neighbours. State 0 is the reference of every phase, so a fault that moves state 0 alone shows on the other states. Once the guarded RMS error exceeds 11 degrees at least one state exceeds it on its own, so the RMS check always names a state. Only 60 GHz is tested, so the RMS row's band edges at 59 and 62 GHz rest on the design.

## Reference parts and guard bands

The reference parts are the `selftest` runs that `make production-cases` made with the circuits of commit a613b9c, which later commits leave unchanged: the five corners, six mismatch samples at tt and six at ss_hot, 17 runs in `build/signoff/production_CORNER`. As in the sign-off rows they come from the schematic with the drawn core extracted: the varactor, swap quad and driver from their merged extractions with wiring resistance, every other block from its schematic with estimated wire loads. The offsets and guards below are taken over all 17.

| State | Offset (deg) | Guard (deg) | Step offset (deg) | Step guard (deg) | Gain (dB) | Guard (dB) |
|---|---|---|---|---|---|---|
| 0 | 0.00 | 0.00 | -6.45 | 3.68 | -0.08 | 1.29 |
| 1 | 3.95 | 5.38 | 3.95 | 5.38 | -0.36 | 1.04 |
| 2 | -1.34 | 9.07 | -5.25 | 3.73 | -0.73 | 0.56 |
| 3 | -1.44 | 9.85 | 0.58 | 1.47 | -0.34 | 0.38 |
| 4 | 4.53 | 7.84 | 5.68 | 2.74 | -0.14 | 0.72 |
| 5 | 8.82 | 6.04 | 2.69 | 3.40 | -0.08 | 0.97 |
| 6 | 8.36 | 3.99 | -1.12 | 2.71 | 0.49 | 0.76 |
| 7 | 6.51 | 3.61 | -1.86 | 1.21 | 0.98 | 0.29 |
| 8 | -0.40 | 2.21 | -6.26 | 3.88 | -0.00 | 1.36 |
| 9 | 4.17 | 5.74 | 5.48 | 4.43 | -0.39 | 1.02 |
| 10 | -1.10 | 7.80 | -4.41 | 2.91 | -0.63 | 0.56 |
| 11 | -1.59 | 8.98 | 0.02 | 1.70 | -0.30 | 0.38 |
| 12 | 4.58 | 7.57 | 5.04 | 3.00 | -0.18 | 0.71 |
| 13 | 8.47 | 6.42 | 2.34 | 2.79 | -0.03 | 0.92 |
| 14 | 8.01 | 4.36 | -1.06 | 2.66 | 0.47 | 0.78 |
| 15 | 6.45 | 3.68 | -1.46 | 1.79 | 0.87 | 0.41 |

In most states ss_hot and its samples set one end of the offset's range and ff_cold the other, and the mismatch samples at ss_hot widen the phase guards of states 2, 3, 10 and 11 to 8 to 10 degrees. The guard bands hold only the spread of the simulated parts. The time-step error of the bench is the same in every run and is not in them. It was last measured on the design before the ladder sections, where halving the step moved the angles between states by up to 2.0 degrees.

The estimates are of S21 as the `selftest` bench takes it, with the test mode on and a 1 ps step. That S21 gives a mean loss of 12.28 dB at tt and 13.33 dB at ss_hot, where the sign-off `sparams` bench gives about 0.4 and 0.5 dB less, and a worst step error of 7.12 degrees at ss_hot, where the `chain` bench gives more (the README's results). The guard bands do not hold that difference either.

## Mean loss

The detectors' conversion moves far more over the corners than the loss does, so the mean loss can be read only against parts at the tester's temperature. The conversion below is the mean size of the readings in dB against 1 mV plus the mean S21 loss in dB, from the same runs.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| conversion (dB) | 63.79 | 60.64 | 56.29 | 65.95 | 65.75 |
| mean S21 loss in the run (dB) | 12.28 | 12.54 | 13.33 | 11.84 | 12.47 |

The six mismatch samples at tt span 63.20 to 64.91 dB. The tester references are the parts at 27 C and typical supplies, the tt run and its six samples, and a part fails every state when the weakest of them puts its mean loss above 13 dB. The hot and cold corners are no reference for an absolute amplitude, and their healthy cases are judged without the mean-loss check. Process corners at 27 C were not simulated. Taking the conversion as linear in temperature between the cold and hot runs gives about 58.5 dB for ss and 65.9 dB for ff at 27 C (at their corners' supplies), so a slow part at 27 C can read about 5 dB below tt and be failed on its mean loss, and a fast part can hide about 2 dB of extra loss. The window needs `selftest` runs of the ss and ff corners at 27 C and typical supplies before it can be trusted across process.

The detectors also compress. The lossy case lost 2.0 dB more than tt, and its readings shrank by about 1.2 dB, so the test reads extra loss about 40 % low. With the spread of 1.7 dB in conversion over the tt samples, the lossy case now passes.

## Cases

`tests/test_production.py` judges every case in `tests/cases/production` against the reference parts there, and compares the cases that come out other than expected with `tests/cases/production/misses.txt`. Healthy cases are expected to pass and every other case to fail. The simulated fault cases are the `selftest` bench at tt on a copy of the netlists with one fault, from the schematic with the drawn core extracted like the reference. A stuck section has its driver's input tied so that its control stays at `vdd` (on) or at 0 V (off). A stuck unit is the varactor unit of the first cell of a section with its control tied to ground. The stuck swap ties both swap drivers' inputs, a dead detector has the tail of its Gilbert cell cut off, and the lossy line has every section spiral at a Q of 10.3 instead of 15, set by hand so that the mean loss rises by about 2 dB at tt. The short step is made from the readings of the tt run, each turned about their centre by a tenth of its ideal section phase. Each fault case carries only its readings, and the mean S21 loss of its run is in its first line. Every figure in the table is the procedure's estimate, and the guarded figure follows the estimate.

| Case | Expected | Judged | States failed | Worst step error, guarded (deg) | RMS error, guarded (deg) | Loss spread (dB) | Mean loss, estimated (dB) | Mean S21 loss in its run (dB) |
|---|---|---|---|---|---|---|---|---|
| dead_i_detector | fail | fail | every state | 154.93, 160.31 | 92.93, 98.84 | 32.76 | 18.79 | 12.27 |
| dead_q_detector | fail | fail | every state | 152.57, 155.57 | 49.21, 55.29 | 24.14 | 16.32 | 12.27 |
| healthy_ff_cold | pass | fail (miss) | 2 to 7, 10 to 15 | 11.80, 15.68 | 9.22, 15.29 | 3.22 | 9.08 | 11.84 |
| healthy_ff_hot | pass | pass | none | 3.16, 6.89 | 3.54, 9.78 | 4.89 | 9.91 | 12.47 |
| healthy_ss_cold | pass | pass | none | 1.44, 6.82 | 3.30, 9.52 | 4.76 | 15.10 | 12.54 |
| healthy_ss_hot | pass | fail (miss) | 2 to 7, 10 to 15 | 8.42, 12.30 | 6.10, 12.16 | 7.01 | 20.23 | 13.33 |
| healthy_ss_hot_sample_1 | pass | fail (miss) | 1 to 7, 9 to 15 | 8.26, 13.64 | 10.58, 16.82 | 7.50 | 18.94 | 13.29 |
| healthy_ss_hot_sample_2 | pass | fail (miss) | 2 to 3, 5 to 7, 10 to 11, 13 to 15 | 8.83, 12.71 | 5.34, 11.11 | 6.61 | 19.91 | 13.34 |
| healthy_ss_hot_sample_3 | pass | fail (miss) | 7, 15 | 11.62, 15.50 | 5.42, 10.74 | 6.38 | 21.13 | 13.29 |
| healthy_ss_hot_sample_4 | pass | fail (miss) | 1 to 7, 9 to 14 | 7.89, 11.77 | 7.12, 13.35 | 7.36 | 20.41 | 13.29 |
| healthy_ss_hot_sample_5 | pass | fail (miss) | 7, 15 | 8.70, 12.38 | 4.95, 10.45 | 6.44 | 20.68 | 13.29 |
| healthy_ss_hot_sample_6 | pass | fail (miss) | 2 to 7, 10 to 15 | 9.37, 13.05 | 6.03, 11.70 | 6.67 | 21.05 | 13.33 |
| healthy_tt | pass | pass | none | 3.60, 7.33 | 4.21, 10.45 | 4.62 | 11.69 | 12.28 |
| healthy_tt_sample_1 | pass | pass | none | 3.65, 7.53 | 2.17, 8.35 | 4.78 | 10.53 | 12.24 |
| healthy_tt_sample_2 | pass | fail (miss) | 2 to 4, 10 to 12 | 4.78, 8.52 | 5.25, 11.46 | 4.61 | 11.35 | 12.29 |
| healthy_tt_sample_3 | pass | fail (miss) | 2 to 4, 10 to 12 | 3.59, 8.97 | 4.88, 11.06 | 4.50 | 12.25 | 12.25 |
| healthy_tt_sample_4 | pass | pass | none | 2.80, 6.48 | 3.70, 9.92 | 4.88 | 11.69 | 12.25 |
| healthy_tt_sample_5 | pass | fail (miss) | 2 to 4, 10 to 12 | 3.87, 9.26 | 4.96, 11.12 | 4.72 | 12.10 | 12.26 |
| healthy_tt_sample_6 | pass | pass | none | 2.50, 7.88 | 4.06, 10.21 | 4.93 | 12.10 | 12.29 |
| lossy_line | fail | pass (miss) | none | 3.40, 7.13 | 3.52, 9.70 | 5.36 | 12.93 | 14.29 |
| section_1_stuck_off | fail | fail | 1 to 7, 9 to 15 | 27.97, 32.40 | 21.16, 27.17 | 3.70 | 11.00 | 11.86 |
| section_1_stuck_on | fail | fail | 1 to 7, 9 to 15 | 27.97, 32.40 | 22.90, 28.85 | 3.61 | 11.81 | 12.34 |
| section_1_unit_stuck | fail | pass (miss) | none | 3.31, 7.04 | 2.69, 8.85 | 4.08 | 11.22 | 12.01 |
| section_2_stuck_off | fail | fail | 2 to 7, 10 to 15 | 18.08, 21.00 | 11.21, 17.10 | 3.94 | 11.31 | 11.84 |
| section_2_stuck_on | fail | fail | 2 to 7, 10 to 15 | 18.08, 21.00 | 12.43, 18.24 | 3.95 | 11.86 | 12.46 |
| section_2_unit_stuck | fail | pass (miss) | none | 1.82, 7.20 | 1.89, 7.96 | 4.75 | 11.90 | 12.24 |
| section_3_stuck_off | fail | fail | 2 to 7, 10 to 15 | 23.05, 24.52 | 15.04, 20.58 | 4.83 | 11.99 | 12.12 |
| section_3_stuck_on | fail | fail | 3 to 7, 11 to 15 | 27.08, 30.96 | 19.78, 24.92 | 4.01 | 11.73 | 12.46 |
| section_3_unit_stuck | fail | fail | 2 to 7, 10 to 15 | 7.31, 11.19 | 5.62, 11.36 | 4.69 | 11.86 | 12.31 |
| section_4_stuck_off | fail | fail | 2 to 7, 10 to 15 | 28.17, 30.91 | 17.20, 22.27 | 4.43 | 11.75 | 12.15 |
| section_4_stuck_on | fail | fail | 1 to 7, 9 to 15 | 28.17, 30.91 | 14.72, 20.54 | 3.72 | 11.87 | 12.54 |
| section_4_unit_stuck | fail | pass (miss) | none | 8.38, 11.12 | 4.82, 10.80 | 4.34 | 11.59 | 12.22 |
| section_5_stuck_off | fail | fail | 2 to 7, 10 to 15 | 25.18, 28.58 | 12.95, 17.95 | 4.09 | 11.55 | 12.10 |
| section_5_stuck_on | fail | fail | 2 to 7, 10 to 15 | 25.18, 28.58 | 13.88, 18.54 | 3.99 | 11.91 | 12.69 |
| section_5_unit_stuck | fail | pass (miss) | none | 6.16, 9.56 | 4.37, 10.58 | 4.41 | 11.64 | 12.24 |
| section_6_stuck_off | fail | fail | 2 to 4, 6 to 7, 10 to 12, 14 to 15 | 21.44, 24.09 | 10.01, 14.99 | 4.28 | 11.63 | 12.18 |
| section_6_stuck_on | fail | fail | 2 to 3, 6 to 7, 10 to 11, 14 to 15 | 23.63, 27.52 | 12.59, 16.95 | 3.85 | 11.78 | 12.63 |
| section_6_unit_stuck | fail | fail | 2 to 4, 10 to 12 | 8.20, 10.86 | 4.85, 11.06 | 4.54 | 11.70 | 12.27 |
| section_7_stuck_off | fail | fail | 2 to 4, 7, 10 to 12, 15 | 19.70, 23.58 | 8.16, 13.22 | 4.30 | 11.65 | 12.22 |
| section_7_stuck_on | fail | fail | 2 to 4, 7, 10 to 12, 15 | 20.74, 24.62 | 9.50, 14.84 | 3.86 | 11.96 | 12.81 |
| section_7_unit_stuck | fail | pass (miss) | none | 4.87, 8.75 | 4.53, 10.73 | 4.51 | 11.67 | 12.27 |
| step_10_percent_short | fail | fail | 5 to 7, 13 to 15 | 13.93, 17.81 | 7.31, 11.90 | 4.62 | 11.69 |  |
| swap_stuck_crossed | fail | fail | 2 to 4, 8 to 15 | 172.95, 176.83 | 124.20, 128.53 | 3.45 | 11.21 | 12.28 |
| swap_stuck_straight | fail | fail | 2 to 4, 8 to 15 | 172.92, 176.80 | 124.20, 128.53 | 3.45 | 11.21 | 12.28 |

Of 44 cases, 27 come out as expected and 17 are listed misses. Every stuck section, stuck swap and dead detector fails, and so does the short step. The misses fall in three groups.

- Healthy parts at ss_hot (the corner and its six samples), at ff_cold and three mismatch samples at tt fail. The corner and mismatch spread of the test-mode phase against S21 is as wide as the margin that these parts keep on their rows, and a part at the end of the range is estimated with an error of up to half the range, to which the guard adds the other half. The RMS check fails every state whose guarded error exceeds 11 degrees on its own, which at ss_hot is most of them.
- Five of the seven stuck units pass. A stuck unit takes about a third of a section's step, and by the S21 of their own runs every stuck-unit part meets the step and RMS rows at tt (worst step error 4.9 to 8.5 degrees, RMS error 1.7 to 6.6 degrees), so passing them is right against the specification at 27 C, and they stand as misses because a fault case is expected to fail. Section 1's unit sits half a cell from the input node, whose voltage is the test mode's reference, and hardly shows (estimated RMS error 2.7 degrees against 6.6 by its own S21). Those of sections 3 and 6 fail.
- The lossy line passes, for the reasons under Mean loss.

A part with a stuck unit that also misses a row when hot can pass, because the test judges the rows at the tester's temperature only.

## Generating the cases

`make production-cases` deletes the cases and makes them all again with `scripts/production_cases.py`, from the control netlist and the drawn core in `build`:

| Cases | Runs |
|---|---|
| healthy, five corners | one `selftest` run at each corner, with six mismatch samples at tt and at ss_hot (17 runs) |
| section 1 to 7 stuck on, stuck off, one unit stuck | 21 runs at tt |
| swap stuck straight or crossed, dead I or Q detector, lossy line | 5 runs at tt |
| step 10 % short | made from the tt run |

Each run keeps its folder in `build/signoff/production_CASE`, a fault's run being made in its own copy of the project. `-j` sets the cores, one for each run, and a corner with samples waits for as many cores as it has runs. A run takes 6 to 10 minutes, so the whole set takes about 430 CPU minutes. `--cases` makes some cases only, and `--keep` takes runs already in their folders. The script ends by judging every case as the tests do and printing the guard bands and the misses. `misses.txt` and this manual are brought up to date from that print by hand. The cases in the tree were made by one `make production-cases JOBS=6` with the circuits of commit a613b9c, 72 minutes on six cores.

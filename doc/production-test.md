# Production test

The tester applies a -10 dBm tone at 60 GHz through 100 ohm, raises `test_en`, clears the counter with `rst_n`, and reads I and Q for each of the 16 states as the strobe steps them (see the datasheet). The test is taken at 27 C with `vdd` at 1.2 V and `vddio` at 3.3 V, the typical conditions of the datasheet. `foyvane/production.py` turns the 32 readings of a part into an estimate of the S21 phase and relative loss of every state, and fails a state where the specification's rows would be missed once the guard band of each estimate is applied: A state here is a code, 0 to 15, as the counter steps it. Code 0 drives the line state with four sections on, so every phase is taken from the middle of the line's delay range.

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

The reference parts are the `selftest` runs that `make production-cases` made on commit 80b5531, whose circuits later commits leave unchanged: the five corners, six mismatch samples at tt and six at ss_hot, 17 runs in `build/signoff/production_CORNER`. As in the sign-off rows they come from the schematic with the drawn core extracted: the varactor, swap quad and driver from their merged extractions with wiring resistance, every other block from its schematic with estimated wire loads. The offsets and guards below are taken over all 17.

| Code | Offset (deg) | Guard (deg) | Step offset (deg) | Step guard (deg) | Gain (dB) | Guard (dB) |
|---|---|---|---|---|---|---|
| 0 | 0.00 | 0.00 | 4.74 | 2.02 | -0.31 | 0.88 |
| 1 | 3.03 | 3.61 | 3.03 | 3.61 | -0.21 | 1.06 |
| 2 | 2.09 | 6.55 | -0.94 | 2.94 | 0.38 | 0.78 |
| 3 | 0.53 | 7.42 | -1.92 | 1.23 | 0.94 | 0.31 |
| 4 | -5.55 | 6.63 | -5.49 | 3.04 | 0.01 | 1.28 |
| 5 | -0.84 | 3.53 | 5.54 | 4.36 | -0.33 | 0.96 |
| 6 | -4.54 | 3.90 | -4.42 | 2.59 | -0.63 | 0.54 |
| 7 | -4.82 | 2.41 | -0.05 | 1.72 | -0.28 | 0.37 |
| 8 | 0.64 | 1.00 | 5.02 | 2.97 | -0.22 | 0.76 |
| 9 | 3.00 | 3.76 | 2.39 | 2.79 | 0.01 | 0.85 |
| 10 | 2.03 | 5.98 | -1.30 | 2.55 | 0.50 | 0.67 |
| 11 | 0.65 | 7.28 | -1.69 | 1.60 | 0.84 | 0.38 |
| 12 | -3.69 | 8.27 | -5.30 | 3.22 | 0.09 | 1.35 |
| 13 | 0.07 | 3.75 | 4.35 | 5.11 | -0.28 | 1.07 |
| 14 | -5.31 | 2.45 | -4.99 | 3.46 | -0.69 | 0.60 |
| 15 | -4.74 | 2.02 | 0.51 | 1.34 | -0.29 | 0.34 |

In most codes ss_hot and its samples set one end of the offset's range and ff_cold the other, and the mismatch samples at ss_hot widen the phase guards of codes 2 to 4 and 10 to 12 to 6.0 to 8.3 degrees. The guard bands hold only the spread of the simulated parts. The time-step error of the bench is the same in every run and is not in them. Halving the step on the ladder sections at tt turned the angles between codes by up to 1.9 degrees (README, accuracy of the benches).

The estimates are of S21 as the `selftest` bench takes it, with the test mode on and a 1 ps step. That S21 gives a mean loss of 12.09 dB at tt and 13.41 dB at ss_hot, and a worst step error of 7.92 degrees at ss_hot and 7.90 degrees at ff_cold, where the sign-off `sparams` and `chain` benches give their own figures (the README's results). The guard bands do not hold that difference either.

## Mean loss

The detectors' conversion moves far more over the corners than the loss does, so the mean loss can be read only against parts at the tester's temperature. The conversion below is the mean size of the readings in dB against 1 mV plus the mean S21 loss in dB, from the same runs.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| conversion (dB) | 63.69 | 60.45 | 56.23 | 65.63 | 65.77 |
| mean S21 loss in the run (dB) | 12.09 | 12.19 | 13.41 | 11.44 | 12.54 |

The six mismatch samples at tt span 63.10 to 64.81 dB. The tester references are the parts at 27 C and typical supplies, the tt run and its six samples, and a part fails every state when the weakest of them puts its mean loss above 13 dB. The hot and cold corners are no reference for an absolute amplitude, and their healthy cases are judged without the mean-loss check. Process corners at 27 C were not simulated. Taking the conversion as linear in temperature between the cold and hot runs gives about 58.5 dB for ss and 65.9 dB for ff at 27 C (at their corners' supplies), so a slow part at 27 C can read about 5 dB below tt and be failed on its mean loss, and a fast part can hide about 2 dB of extra loss. The window needs `selftest` runs of the ss and ff corners at 27 C and typical supplies before it can be trusted across process.

The detectors also compress. The lossy case lost 2.0 dB more than tt, and its readings shrank by about 1.2 dB, so the test reads extra loss about 40 % low. With the spread of 1.7 dB in conversion over the tt samples, the lossy case passes.

## Cases

`tests/test_production.py` judges every case in `tests/cases/production` against the reference parts there, and compares the cases that come out other than expected with `tests/cases/production/misses.txt`. Healthy cases are expected to pass and every other case to fail. The simulated fault cases are the `selftest` bench at tt on a copy of the netlists with one fault, from the schematic with the drawn core extracted like the reference. A stuck section has its driver's input tied so that its control stays at `vdd` (on) or at 0 V (off). A stuck unit is the varactor unit of the first cell of a section with its control tied to ground. The stuck swap ties both swap drivers' inputs, a dead detector has the tail of its Gilbert cell cut off, and the lossy line has every section spiral at a Q of 10.3 instead of 15, set by hand so that the mean loss rises by about 2 dB at tt. The short step is made from the readings of the tt run, each turned about their centre by a tenth of its ideal section phase. Each fault case carries only its readings, and the mean S21 loss of its run is in its first line. Every figure in the table is the procedure's estimate, and the guarded figure follows the estimate.

| Case | Expected | Judged | Codes failed | Worst step error, guarded (deg) | RMS error, guarded (deg) | Loss spread (dB) | Mean loss, estimated (dB) | Mean S21 loss in its run (dB) |
|---|---|---|---|---|---|---|---|---|
| dead_i_detector | fail | fail | every state | 167.80, 170.84 | 55.92, 60.60 | 47.50 | 20.39 | 12.09 |
| dead_q_detector | fail | fail | every state | 152.65, 155.62 | 92.12, 95.83 | 21.52 | 15.91 | 12.09 |
| healthy_ff_cold | pass | fail (miss) | 4, 12 | 11.05, 14.27 | 4.63, 8.80 | 2.96 | 8.91 | 11.44 |
| healthy_ff_hot | pass | pass | none | 2.83, 6.29 | 2.72, 7.49 | 4.67 | 9.88 | 12.54 |
| healthy_ss_cold | pass | pass | none | 1.04, 6.15 | 3.00, 7.84 | 4.10 | 14.85 | 12.19 |
| healthy_ss_hot | pass | fail (miss) | 12 | 8.15, 11.37 | 2.40, 6.95 | 6.70 | 20.28 | 13.41 |
| healthy_ss_hot_sample_1 | pass | fail (miss) | 4, 12 | 7.99, 13.11 | 5.47, 10.08 | 7.50 | 18.98 | 13.38 |
| healthy_ss_hot_sample_2 | pass | fail (miss) | 3, 11 | 9.22, 12.44 | 2.57, 7.37 | 6.39 | 19.95 | 13.42 |
| healthy_ss_hot_sample_3 | pass | fail (miss) | 3, 11 | 11.31, 14.34 | 3.37, 8.15 | 6.09 | 21.17 | 13.37 |
| healthy_ss_hot_sample_4 | pass | fail (miss) | 4 | 6.93, 11.29 | 3.37, 7.79 | 6.96 | 20.47 | 13.38 |
| healthy_ss_hot_sample_5 | pass | fail (miss) | 11 | 9.24, 12.46 | 2.74, 7.51 | 6.28 | 20.72 | 13.38 |
| healthy_ss_hot_sample_6 | pass | fail (miss) | 3, 11 | 10.18, 13.40 | 2.78, 7.58 | 6.36 | 21.09 | 13.42 |
| healthy_tt | pass | pass | none | 1.64, 6.75 | 3.18, 7.99 | 4.25 | 11.50 | 12.09 |
| healthy_tt_sample_1 | pass | pass | none | 1.85, 6.96 | 2.76, 7.29 | 4.37 | 10.36 | 12.06 |
| healthy_tt_sample_2 | pass | pass | none | 4.48, 7.93 | 4.65, 9.48 | 4.21 | 11.17 | 12.10 |
| healthy_tt_sample_3 | pass | pass | none | 3.40, 8.52 | 3.90, 8.74 | 4.18 | 12.06 | 12.06 |
| healthy_tt_sample_4 | pass | pass | none | 3.11, 6.33 | 2.42, 7.03 | 4.50 | 11.51 | 12.06 |
| healthy_tt_sample_5 | pass | pass | none | 3.72, 8.83 | 3.77, 8.63 | 4.34 | 11.91 | 12.08 |
| healthy_tt_sample_6 | pass | pass | none | 3.03, 7.39 | 3.28, 8.03 | 4.51 | 11.91 | 12.10 |
| lossy_line | fail | pass (miss) | none | 1.49, 6.61 | 2.90, 7.75 | 4.97 | 12.72 | 14.11 |
| section_1_stuck_off | fail | fail | 4, 6, 12 to 13 | 28.02, 32.38 | 7.92, 12.07 | 3.38 | 10.83 | 11.68 |
| section_1_stuck_on | fail | fail | 4, 12 | 28.01, 32.37 | 8.42, 12.49 | 3.32 | 11.63 | 12.15 |
| section_1_unit_stuck | fail | pass (miss) | none | 2.97, 6.43 | 2.81, 7.62 | 3.74 | 11.05 | 11.85 |
| section_2_stuck_off | fail | fail | 4 to 5, 12 to 13 | 17.50, 20.96 | 6.24, 10.45 | 3.60 | 11.15 | 11.69 |
| section_2_stuck_on | fail | fail | 4 to 5, 12 to 13 | 17.50, 20.96 | 7.71, 11.72 | 3.62 | 11.67 | 12.26 |
| section_2_unit_stuck | fail | pass (miss) | none | 1.62, 6.74 | 1.98, 6.75 | 4.40 | 11.73 | 12.07 |
| section_3_stuck_off | fail | fail | 4 to 6, 12 to 14 | 23.01, 24.34 | 12.14, 15.64 | 4.44 | 11.82 | 11.96 |
| section_3_stuck_on | fail | fail | 4 to 6, 12 to 14 | 27.04, 30.26 | 14.28, 18.02 | 3.69 | 11.53 | 12.26 |
| section_3_unit_stuck | fail | pass (miss) | none | 9.67, 11.01 | 4.57, 8.85 | 4.32 | 11.68 | 12.12 |
| section_4_stuck_off | fail | fail | 4 to 7, 12 to 15 | 27.51, 30.48 | 17.60, 20.96 | 4.05 | 11.58 | 11.98 |
| section_4_stuck_on | fail | fail | 4 to 7, 12 to 15 | 27.51, 30.48 | 17.08, 20.43 | 3.38 | 11.67 | 12.34 |
| section_4_unit_stuck | fail | pass (miss) | none | 7.93, 10.90 | 4.37, 8.56 | 3.97 | 11.41 | 12.03 |
| section_5_stuck_off | fail | fail | 1 to 4, 9 to 12 | 25.49, 29.09 | 15.62, 19.79 | 3.73 | 11.37 | 11.93 |
| section_5_stuck_on | fail | fail | 1 to 4, 9 to 12 | 25.50, 29.11 | 16.61, 20.83 | 3.67 | 11.71 | 12.48 |
| section_5_unit_stuck | fail | pass (miss) | none | 6.37, 9.98 | 5.40, 10.17 | 4.04 | 11.46 | 12.06 |
| section_6_stuck_off | fail | fail | 2 to 4, 10 to 12 | 21.54, 24.48 | 11.79, 16.08 | 3.91 | 11.45 | 12.00 |
| section_6_stuck_on | fail | fail | 2 to 3, 10 to 11 | 23.86, 27.08 | 12.40, 16.54 | 3.52 | 11.58 | 12.43 |
| section_6_unit_stuck | fail | pass (miss) | none | 8.28, 11.22 | 5.56, 10.28 | 4.18 | 11.52 | 12.08 |
| section_7_stuck_off | fail | fail | 3 to 4, 11 to 12 | 19.24, 22.46 | 9.25, 13.36 | 3.96 | 11.47 | 12.04 |
| section_7_stuck_on | fail | fail | 2 to 4, 10 to 12 | 20.55, 23.77 | 11.15, 15.42 | 3.52 | 11.75 | 12.59 |
| section_7_unit_stuck | fail | pass (miss) | none | 4.73, 7.95 | 4.67, 9.38 | 4.15 | 11.49 | 12.09 |
| step_10_percent_short | fail | fail | 3, 11 | 13.73, 16.95 | 5.34, 10.04 | 4.25 | 11.50 |  |
| swap_stuck_crossed | fail | fail | 2 to 12 | 173.82, 177.04 | 124.89, 128.06 | 3.28 | 11.06 | 12.09 |
| swap_stuck_straight | fail | fail | 2 to 12 | 173.78, 177.00 | 124.89, 128.06 | 3.28 | 11.06 | 12.09 |

Of 44 cases, 28 come out as expected and 16 are listed misses. Every stuck section, stuck swap and dead detector fails, and so does the short step. The misses fall in three groups.

- Healthy parts at ss_hot (the corner and its six samples) and at ff_cold fail. The corner and mismatch spread of the test-mode phase against S21 is as wide as the margin that these parts keep on the step row, and a part at the end of the range is estimated with an error of up to half the range, to which the guard adds the other half. They fail on the steps into or out of codes 3, 4, 11 and 12, which close each half turn. Every healthy part at tt, and its six mismatch samples, passes.
- All seven stuck units pass. A stuck unit takes about a third of a section's step, and by the S21 of their own runs every stuck-unit part meets the step and RMS rows at tt (worst step error 5.1 to 8.5 degrees, RMS error 1.9 to 4.1 degrees), so passing them is right against the specification at 27 C, and they stand as misses because a fault case is expected to fail. With every phase taken from the middle of the line, the RMS error of these parts is about half what it was against a reference with no section on, so none of them reaches the RMS limit with its guard.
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

Each run keeps its folder in `build/signoff/production_CASE`, a fault's run being made in its own copy of the project. `-j` sets the cores, one for each run, and a corner with samples waits for as many cores as it has runs. A run takes 6 to 10 minutes, so the whole set takes about 320 CPU minutes. `--cases` makes some cases only, and `--keep` takes runs already in their folders. The script ends by judging every case as the tests do and printing the guard bands and the misses. `misses.txt` and this manual are brought up to date from that print by hand. The cases in the tree were made by one `make production-cases JOBS=6` on commit 80b5531, 67 minutes on six cores.

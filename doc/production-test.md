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

The reference parts are the `selftest` bench runs listed below, on the working tree of commit 5e85149. As in the sign-off rows they come from the schematic with the drawn core extracted: the varactor, swap quad and driver from their merged extractions with wiring resistance, every other block from its schematic with estimated wire loads. The test bias gained a latch reset on a sense of `vdd` between the first three runs and the rest. The readings of the states that a fault leaves alone agree between the tt run and the later fault runs within 0.04 mV, and the test-mode current moves from 6.223 to 6.226 mA.

| Run | Bench | Corner | Output folder | Used as |
|---|---|---|---|---|
| tt | `selftest` | tt | `build/signoff/h_prod_tt` | reference and tester reference |
| ss_cold | `selftest` | ss_cold | `build/signoff/h_prod_ss_cold` | reference |
| ss_hot | `selftest` | ss_hot | `build/signoff/h_prod_ss_hot` | reference |
| ff_cold | `selftest` | ff_cold | `build/signoff/h_prod_ff_cold` | reference |
| ff_hot | `selftest` | ff_hot | `build/signoff/h_prod_ff_hot` | reference |

The mismatch samples (six at tt and six at ss_hot) belong in the reference and were not run on this design. `make production-cases` runs them. The post script of the tt, ss_hot and ff_cold runs was run again on their own waveforms with the project's Python, because the first call found no `foyvane` package.

| State | Offset (deg) | Guard (deg) | Step offset (deg) | Step guard (deg) | Gain offset (dB) | Guard (dB) |
|---|---|---|---|---|---|---|
| 0 | 0.00 | 0.00 | -7.61 | 2.49 | -0.17 | 1.21 |
| 1 | 4.98 | 3.20 | 4.98 | 3.20 | -0.58 | 0.83 |
| 2 | 0.95 | 5.70 | -4.04 | 2.51 | -0.79 | 0.25 |
| 3 | 1.40 | 5.75 | 0.91 | 0.50 | -0.34 | 0.25 |
| 4 | 7.90 | 3.99 | 6.49 | 1.78 | -0.18 | 0.51 |
| 5 | 11.41 | 3.45 | 2.31 | 1.74 | 0.17 | 0.72 |
| 6 | 9.85 | 2.49 | -1.78 | 1.16 | 0.69 | 0.57 |
| 7 | 7.62 | 2.46 | -2.16 | 0.47 | 1.07 | 0.20 |
| 8 | 0.34 | 0.37 | -7.28 | 2.83 | -0.07 | 1.30 |
| 9 | 5.20 | 2.96 | 5.00 | 3.18 | -0.55 | 0.86 |
| 10 | 1.20 | 5.46 | -4.00 | 2.50 | -0.79 | 0.27 |
| 11 | 1.67 | 5.52 | 0.86 | 0.45 | -0.34 | 0.24 |
| 12 | 8.08 | 3.84 | 6.36 | 1.72 | -0.18 | 0.51 |
| 13 | 11.54 | 3.37 | 2.22 | 1.71 | 0.16 | 0.73 |
| 14 | 9.97 | 2.40 | -1.77 | 1.18 | 0.67 | 0.59 |
| 15 | 7.61 | 2.49 | -2.09 | 0.53 | 1.04 | 0.23 |

In almost every state ss_hot sets the low end of the offset's range and ff_cold the high end. Without ss_hot the guards of states 2 and 3 would be 1.6 and 1.3 degrees instead of 5.7 and 5.8, because its test-mode phase in those states lies about 10 degrees from that of the other corners. The guard bands hold only the spread of the simulated parts. The time-step error of the bench is the same in every run and is not in them. It was last measured on the design before the ladder sections, where halving the step moved the angles between states by up to 2.0 degrees.

The estimates are of S21 as the `selftest` bench takes it, with the test mode on and a 1 ps step. That S21 gives a mean loss of 12.23 dB at tt and 13.28 dB at ss_hot, where the sign-off `sparams` bench gives 11.87 and 12.77 dB, and a worst step error of 7.10 degrees at ss_hot, where the `chain` bench gives 8.79. The guard bands do not hold that difference either.

## Mean loss

The detectors' conversion moves far more over the corners than the loss does, so the mean loss can be read only against parts at the tester's temperature. The conversion below is the mean size of the readings in dB against 1 mV plus the mean S21 loss in dB.

| Corner | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| conversion (dB) | 63.77 | 60.62 | 56.28 | 65.92 | 65.74 |
| mean S21 loss in the run (dB) | 12.23 | 12.50 | 13.28 | 11.79 | 12.42 |

The tester references are therefore the parts at 27 C and typical supplies, the tt run and, after the full regeneration, its six mismatch samples. The hot and cold corners are no reference for an absolute amplitude, and their healthy cases are judged without the mean-loss check. Process corners at 27 C were not simulated. Taking the conversion as linear in temperature between the cold and hot runs gives about 58.9 dB for ss and 65.9 dB for ff at 27 C (at their corners' supplies), so a slow part at 27 C can read about 4.9 dB below tt and be failed on its mean loss, and a fast part can hide about 2.1 dB of extra loss. The window needs `selftest` runs of the ss and ff corners at 27 C and typical supplies before it can be trusted across process.

The detectors also compress. The lossy case below lost 2.01 dB more than tt, and its readings shrank by 1.23 dB, so the test reads extra loss about 40 % low.

## Cases

`tests/test_production.py` judges every case in `tests/cases/production` against the reference parts there, and compares the cases that come out other than expected with `tests/cases/production/misses.txt`. Healthy cases are expected to pass and every other case to fail. The simulated fault cases are the `selftest` bench at tt on a copy of the netlists with one fault, from the schematic with the drawn core extracted like the reference. Each fault case carries only its readings. Its own S21, from the same run, is given here for comparison.

| Case | Made by | Own S21: worst step error, RMS error, mean loss | Expected | Judged | States failed | Estimate: worst step guarded, RMS guarded, least mean loss |
|---|---|---|---|---|---|---|
| healthy_tt | run tt | 2.03 deg, 0.90 deg, 12.23 dB | pass | pass | none | 4.97 deg, 5.97 deg, 12.23 dB |
| healthy_ss_cold | run ss_cold | 1.55 deg, 0.78 deg, 12.50 dB | pass | pass | none | 5.44 deg, 5.74 deg, not judged |
| healthy_ss_hot | run ss_hot | 7.10 deg, 4.71 deg, 13.28 dB | pass | fail (miss) | 2 to 7 and 10 to 15, RMS 11.55 deg guarded | 11.91 deg, 11.55 deg, not judged |
| healthy_ff_cold | run ff_cold | 7.96 deg, 4.09 deg, 11.79 dB | pass | fail (miss) | 7 and 15, steps into 8 and 0 guarded 13.63 and 12.9 deg | 13.63 deg, 10.66 deg, not judged |
| healthy_ff_hot | run ff_hot | 1.50 deg, 0.76 deg, 12.42 dB | pass | pass | none | 4.50 deg, 5.15 deg, not judged |
| section_1_unit_stuck | the unit of the first cell of section 1 with its control tied to ground, `build/signoff/h_prod_section_1_unit_stuck` | 8.49 deg, 6.54 deg, 11.97 dB | fail | pass (miss) | none | 4.68 deg, 5.17 deg, 11.76 dB |
| section_4_unit_stuck | the same in section 4, `build/signoff/h_prod_section_4_unit_stuck` | 6.27 deg, 4.10 deg, 12.17 dB | fail | pass (miss) | none | 10.92 deg, 8.44 deg, 12.14 dB |
| section_7_unit_stuck | the same in section 7, `build/signoff/h_prod_section_7_unit_stuck` | 4.89 deg, 1.68 deg, 12.23 dB | fail | pass (miss) | none | 8.41 deg, 6.55 deg, 12.22 dB |
| lossy_line | section spirals at a Q of 10.3 instead of 15, `build/signoff/h_prod_lossy_line` | 1.87 deg, 0.84 deg, 14.24 dB | fail | fail | every state, mean loss 13.47 dB | 4.76 deg, 5.94 deg, 13.47 dB |
| swap_stuck_straight | both swap driver inputs tied, `build/signoff/h_prod_swap_stuck_straight` | 178 deg, 126.8 deg, 12.23 dB | fail | fail | 8 to 15 | 175.0 deg, 127.0 deg, 11.75 dB |
| step_10_percent_short | the readings of run tt, each turned about their centre by a tenth of its ideal section phase | | fail | fail | 5 to 7 and 13 to 15, RMS 11.12 deg guarded, steps into 8 and 0 guarded 17.5 and 17.4 deg | 17.47 deg, 11.12 deg, 12.23 dB |

The Q of the lossy case was set by hand on the case's own run. A Q of 9.3 raised the mean loss by 2.70 dB (14.93 dB, run in `build/signoff/h_prod_lossy_line_q9p3`), and 10.3 by 2.01 dB.

The healthy ss_hot and ff_cold parts fail because the corner spread of the test-mode phase against S21 is as large as the margin that those corners keep on their rows. A part at the end of the range is estimated with an error of up to half the range, and the guard adds the other half. At ff_cold the step into state 8 is 7.96 degrees off by the run's own S21, is estimated at 10.79, and reaches 13.63 with its guard of 2.83 degrees. At ss_hot the guards of 5.5 to 5.8 degrees on states 2, 3, 10 and 11, which come from ss_hot itself, take the guarded RMS error to 11.55 degrees against a true 4.71.

A stuck varactor unit takes a third of a section's step, about 6.3 degrees at tt, and each of the three stuck-unit parts meets every row at tt by its own S21. The test therefore passes them rightly, and they stand as misses because a fault case is expected to fail. Section 1's unit sits half a cell from the input node, and the test mode, which reads the output against the voltage of that node, hardly sees a change of shunt capacitance there. Its estimate has an RMS error of 1.60 degrees against a true 6.54, an error of up to 7 degrees on every state that the guard bands do not cover. A part with such a fault that also missed a row would pass. The test judges the rows at the tester's temperature only. Section 4's stuck unit moves the step into state 0 from -1.95 to +4.61 degrees at tt. Added to the +7.10 degrees of ss_hot by superposition that gives about 13.7 degrees, so such a part can pass at 27 C and miss the step row when hot.

The synthesised short step fails on the steps into states 8 and 0, where all seven sections switch together and the step is 14.6 and 14.9 degrees long (charged to states 7 and 15, which lie furthest from their phases), and on its RMS error of 8.5 degrees, 11.1 with the guard bands, in states 5 to 7 and 13 to 15.

## Generating the cases

`make production-cases` deletes the cases and makes them all again with `scripts/production_cases.py`, from the control netlist and the drawn core in `build`:

| Cases | Runs |
|---|---|
| healthy, five corners | one `selftest` run at each corner, with six mismatch samples at tt and at ss_hot (17 runs) |
| section 1 to 7 stuck on, stuck off, one unit stuck | 21 runs at tt |
| swap stuck straight or crossed, dead I or Q detector, lossy line | 5 runs at tt |
| step 10 % short | made from the tt run |

Each run keeps its folder in `build/signoff/production_CASE`, a fault's run being made in its own copy of the project. `-j` sets the cores, one for each run, and a corner with samples waits for as many cores as it has runs. A run takes 7 to 12 CPU minutes, so the whole set takes about 430 CPU minutes. `--cases` makes some cases only, and `--keep` takes runs already in their folders. The script ends by judging every case as the tests do and printing the guard bands and the misses. `misses.txt` and this manual are brought up to date from that print by hand.

The cases in the tree were made by the runs named above. The stuck sections, the crossed swap, the dead detectors, the units of sections 2, 3, 5 and 6 and the mismatch samples were not simulated on this design.

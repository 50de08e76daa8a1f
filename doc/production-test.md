# Production test

The tester applies a -10 dBm tone at 60 GHz through 100 ohm, raises `test_en`, clears the counter with `rst_n`, and reads I and Q for each of the 16 codes as the strobe steps them (see the datasheet). The test is taken at 27 C with `vdd` at 1.2 V and `vddio` at 3.3 V. `foyvane/production.py` turns the 32 readings of a part into an estimate of the S21 phase and relative loss of every code at 27 C, moves each estimate by the simulated drift of its code to -40 C and to 125 C, and fails a code where the specification's step, RMS or loss spread row would be missed at 27 C or at either end once the guard band of the estimate is applied. Code 0 drives the line state with four sections on, and every phase is taken against it.

    python -m foyvane.production --reference HEALTHY.csv ... --drift drift.csv -- PART.csv ...

The `--` ends the reference list. The command prints, for every part, pass or fail, its worst guarded step and where it falls, its mean loss band (not judged), and the reason of each failed code, and exits with status 1 when any code of any part fails.

| File | Columns | Contents |
|---|---|---|
| part under test | `state,i_mv,q_mv` | the 16 readings, I and Q in mV |
| reference part | `state,i_mv,q_mv,s21_shift_deg,s21_loss_db` | the readings of one `selftest` run at 27 C, with the S21 shift against code 0 and the loss of each code from the `sparams` run of the same part |
| drift | `process,end,state,shift_deg,loss_db` | the change of each code's S21 shift and loss from 27 C to `cold` (-40 C) and `hot` (125 C), for every process |

Lines that start with `#` are comments. A table with other columns, a code missing, repeated or outside 0 to 15, a value that is not a finite number, a drift that moves code 0 or a drift table without both ends is rejected.

## Reference parts

The reference parts are the three process corners at the tester's conditions, each with six mismatch samples (seeds 1 to 6), 21 parts in all:

| Corner | Process | Temperature | vdd, vddio | Passives |
|---|---|---|---|---|
| tt | typical | 27 C | 1.2 V, 3.3 V | typical |
| ss_27 | slow | 27 C | 1.2 V, 3.3 V | worst case |
| ff_27 | fast | 27 C | 1.2 V, 3.3 V | best case |

The corners are in `benches/production.toml`, which is used only for the production cases. Every reference part is a `selftest` run and a `sparams` run with the same seed, on the schematic with the drawn core's merged extraction, as in the sign-off rows.

## Estimates

The test mode reads the output against the voltage at the input node, which holds the reflected wave as well as the incident one, so its phase and amplitude are not those of S21. The reference parts carry both, and their difference is taken off a part's readings code by code.

1. The centre of the readings is the median of the midpoints of codes k and k + 8, which differ by the swap alone. Where those pairs are not opposite (a stuck swap) the circle through the readings is used.
2. The part's own I/Q gain and quadrature imbalance are taken out of its 16 centred readings by whitening them with their covariance, which turns the ellipse that two unequal detectors draw back into a circle of the same area.
3. The test-mode shift of code k is the angle of its corrected reading against code 0, unwrapped.

| Estimate | From the readings | From the reference parts |
|---|---|---|
| S21 shift error of code k | test-mode shift less its offset, less 22.5 k | offset: test-mode shift less S21 shift, middle of its range |
| step error into code k | test-mode step from code k - 1 less its step offset, less 22.5 | step offset: the same for the step, the step into code 0 closing the turn from code 15 |
| relative loss of code k | gain offset less the reading's size in dB against its mean | gain offset: size in dB plus S21 loss, less its mean over the codes |
| mean loss | conversion band less the mean size, printed only | conversion: mean size plus mean S21 loss, range over the 21 parts |

The guard band of each estimate is half the width of its offset's range over the 21 reference parts.

## Drift to the temperature ends

The drift of each code is the change of its S21 shift and loss in `sparams` from 27 C to -40 C and to 125 C, for each process at its corner with no mismatch (tt against tt_cold and tt_hot, ss_27 against ss_cold and ss_hot, ff_27 against ff_cold and ff_hot). A part read at 27 C is judged seven times: as estimated, and with each of the six drifts added to its estimates. It fails where any of them misses a row, which holds every row at the worst drift over the processes, one side at a time. The drift of the mean loss is printed but, like the mean loss, not judged.

| Drift | Phase (deg) | Step (deg) | Mean loss (dB) |
|---|---|---|---|
| tt to -40 C | -1.50 to +1.15 | -2.65 to +0.51 | -0.36 |
| tt to 125 C | -1.96 to +2.56 | -0.83 to +4.51 | +0.69 |
| ss to -40 C | -1.30 to +0.90 | -2.20 to +0.42 | +0.02 |
| ss to 125 C | -2.44 to +3.11 | -1.16 to +5.54 | +1.12 |
| ff to -40 C | -1.09 to +0.90 | -1.99 to +0.52 | -0.53 |
| ff to 125 C | -2.09 to +2.80 | -0.79 to +4.89 | +0.49 |

## Checks

| Row of the specification | Limit | Failed when, at 27 C or with any drift | Codes failed |
|---|---|---|---|
| detectors alive | | span of I against span of Q outside 0.2 to 5 | every code, and no other check is made |
| adjacent step | 11.25 deg off 22.5 deg | step error plus its guard exceeds 11.25 deg | the one of its two codes that lies further from its ideal phase |
| RMS phase error against code 0 | 11 deg | RMS over the codes of each guarded error exceeds 11 deg | every code whose guarded error exceeds 11 deg on its own |
| loss spread | 7.5 dB | relative loss plus its guard, against the least relative loss less its guard, exceeds 7.5 dB | that code |
| mean insertion loss | 13 dB | not judged | none |

Only 60 GHz is tested, so the RMS row's band edges at 59 and 62 GHz and the return loss rest on the design.

## Test limits code by code

The guard bands before and after the I/Q correction, and the windows of the estimated step error (into the code) and phase error at 27 C that hold the row at 27 C and at both ends, are printed by `scripts/production_cases.py --summary` from the cases in the tree, and CI prints them at the end of its log. The figures below are from the cases made on the circuits of commit 8545388. A window is the row's limit less the guard band, moved in from each side by the largest drift of that code towards it.

| Code | Phase guard before / after (deg) | Step guard before / after (deg) | Loss guard before / after (dB) | Step error window at 27 C (deg) | Phase error window at 27 C (deg) |
|---|---|---|---|---|---|
| 0 | 0.00 / 0.00 | 2.58 / 0.91 | 0.51 / 0.11 | -9.52 to +9.93 | -11.00 to +11.00 |
| 1 | 2.51 / 1.13 | 2.51 / 1.13 | 0.65 / 0.06 | -9.47 to +9.82 | -9.22 to +9.57 |
| 2 | 4.65 / 2.15 | 2.38 / 1.04 | 0.55 / 0.09 | -9.51 to +9.80 | -7.55 to +8.15 |
| 3 | 6.41 / 2.30 | 2.09 / 0.54 | 0.31 / 0.14 | -9.55 to +10.19 | -6.26 to +7.56 |
| 4 | 6.75 / 2.61 | 1.83 / 1.40 | 0.79 / 0.42 | -7.21 to +4.31 | -6.89 to +5.29 |
| 5 | 4.37 / 2.00 | 3.36 / 1.03 | 0.71 / 0.14 | -9.48 to +9.85 | -7.87 to +6.64 |
| 6 | 3.74 / 2.70 | 2.82 / 1.05 | 0.54 / 0.21 | -9.28 to +9.81 | -7.56 to +6.86 |
| 7 | 2.61 / 1.72 | 1.88 / 1.40 | 0.34 / 0.22 | -9.16 to +9.45 | -8.87 to +8.47 |
| 8 | 0.97 / 0.88 | 2.42 / 1.45 | 0.51 / 0.16 | -8.99 to +9.39 | -10.12 to +10.12 |
| 9 | 2.55 / 1.07 | 1.93 / 1.38 | 0.66 / 0.06 | -9.21 to +9.56 | -9.27 to +9.62 |
| 10 | 4.57 / 1.87 | 2.12 / 1.02 | 0.57 / 0.12 | -9.54 to +9.81 | -7.83 to +8.43 |
| 11 | 6.32 / 2.13 | 1.90 / 0.70 | 0.34 / 0.19 | -9.39 to +10.03 | -6.44 to +7.72 |
| 12 | 6.23 / 2.55 | 1.95 / 1.40 | 0.66 / 0.40 | -7.20 to +4.31 | -6.95 to +5.34 |
| 13 | 4.15 / 1.68 | 3.57 / 1.19 | 0.72 / 0.12 | -9.32 to +9.69 | -8.19 to +6.95 |
| 14 | 3.74 / 2.25 | 2.84 / 0.85 | 0.57 / 0.22 | -9.48 to +10.01 | -8.01 to +7.30 |
| 15 | 2.58 / 0.91 | 1.95 / 1.51 | 0.38 / 0.21 | -9.05 to +9.34 | -9.68 to +9.27 |

After the correction every step guard is 1.51 degrees or less, against 3.57 degrees before, and the 2 degrees aimed at is met on every step. The phase guards of codes 2, 3, 4, 6, 11, 12 and 14 stay above 2 degrees (2.13 to 2.70). The half-turn steps (into codes 4 and 12) have the narrowest windows because the sections' step grows by about 5 degrees from 27 C to 125 C at every process.

## Detector linearity

The reading's size jumps by about 3 dB at the half-turn steps, so the detector path must not turn its phase with level. The `detector` bench of `benches/production.toml` steps a weak tone at the output line through six levels, each at four phases, and takes each detector's response as one complex number. The figures are from its runs at ss_27, tt and ff_27 on the Gilbert cells with degenerated RF pairs (note Detector linearity). The angle is against the 15 mV level, and compression against the small-signal slope.

| Tone at the output line (mV) | ss_27 reading I (mV), angle (deg), compression (dB) | tt | ff_27 |
|---|---|---|---|
| 15 | 128.2, 0.00, 0.19 | 167.6, 0.00, 0.25 | 201.7, 0.00, 0.30 |
| 25 | 205.3, -0.82, 0.54 | 264.6, -1.02, 0.72 | 315.2, -1.12, 0.86 |
| 35 | 271.4, -1.82, 1.03 | 342.8, -2.15, 1.39 | 401.0, -2.32, 1.69 |
| 45 | 324.7, -2.79, 1.66 | 401.2, -3.03, 2.21 | 460.0, -2.87, 2.68 |
| 60 | 382.0, -3.82, 2.75 | 458.8, -3.38, 3.55 | 514.8, -2.51, 4.20 |
| 80 | 427.5, -4.19, 4.27 | 501.6, -2.65, 5.27 | 554.6, -1.20, 6.05 |

| Figure, 25 to 60 mV | ss_27 | tt | ff_27 | Aim |
|---|---|---|---|---|
| amplitude-to-phase conversion, worse detector (deg/dB) | -0.39 | -0.31 | -0.18 | 0.5 or less, met |
| compression at 60 mV, worse detector (dB) | 2.86 | 3.72 | 4.40 | 0.2 or less, missed |
| small-signal conversion | 8.09 | 11.2 | 13.9 | |

Before the degeneration the conversion was 0.60, 1.84 and 2.77 degrees a dB. The compression is set by the Gilbert cells' output range and is listed as pending. Because of it the readings' size follows the loss only in part, which is one reason why the mean loss is not judged.

Each reading settles within its 2 ns dwell. A `selftest` run at ss_27 with every dwell doubled to 4 ns, in a scratch copy of the bench on the circuits of commit 30817e1, moved every step by 0.10 degree at most after the correction, and every reading's size by 0.012 dB at most, against the run with 2 ns.

## Mean loss

The detectors' conversion (mean size of the readings in dB against 1 mV plus the mean S21 loss) spans 58.84 to 64.78 dB over the 21 reference parts, while their mean loss moves by less than 1 dB. No reading on the part cancels the conversion, so the mean loss is printed with its band (the conversion range less the mean size) and not judged, and `signoff/pending` lists it. A part that misses the mean loss row and no other passes.

## Cases

`tests/test_production.py` judges every case in `tests/cases/production` against the reference parts and drift there, and compares the cases that come out other than their own S21 gives with two lists. A false reject (`false_rejects.txt`) is a case whose own S21 meets every row at 27 C and at both ends and that the test fails. An escape (`escapes.txt`) is a case whose own S21 misses a row at 27 C or at either end and that the test passes. Each case's S21 is its own `sparams` run at its process at 27 C, -40 C and 125 C, in `truth.csv`. A listed miss does not fail CI, and a miss that is not listed does.

A stuck section has its driver's input tied so that its control stays at `vdd` (on) or at 0 V (off). A stuck unit is the varactor unit of the first cell of a section with its control and well tied to ground. The stuck swap ties both swap drivers' inputs, a dead detector has the tail of its Gilbert cell cut off, and the lossy line has every section spiral at a Q of 10.3 instead of 15, which adds about 2 dB of mean loss. The short step is made from the readings of the tt part, each turned about the centre as if every section gave 10 % less of its step, and its S21 is that of the tt part turned the same way.

| Cases | Process | Verdict of the test | Own S21 |
|---|---|---|---|
| healthy, with six samples each | ss_27, tt, ff_27 | all 21 pass | all meet every row, the highest mean loss being 12.92 dB (ss sample 6 at 125 C) |
| section 1 to 7 stuck on or off | tt | all 14 fail | all miss the step row |
| section 4 stuck off | ss, ff | both fail | both miss the step and RMS rows |
| stuck unit, sections 1 to 7 | tt | 3, 4, 6 and 7 fail, 1, 2 and 5 pass | all meet every row |
| stuck unit, section 6 | ss | fails | misses the step row at 125 C (14.86 deg) |
| swap stuck straight or crossed | tt | both fail | both miss the step and RMS rows |
| dead I or Q detector | tt | both fail | both meet every S21 row |
| lossy line | tt, ss, ff | all 3 pass | all miss the mean loss row |
| step 10 % short | tt | fails | misses the step row at every temperature |

Of 53 cases, 44 come out as their own S21 gives. Every healthy part passes. The misses are these.

| Case | List | Reason |
|---|---|---|
| dead_i_detector, dead_q_detector | false reject | their shifter meets every S21 row, but a part whose detector is dead misses the I/Q distance row, which the case table does not hold |
| section_3_unit_stuck, section_4_unit_stuck, section_6_unit_stuck, section_7_unit_stuck | false reject | a stuck unit takes about a third of a section's step; these meet every row with less room than their guard band and the 4.5 to 5.5 degrees by which the half-turn step grows at 125 C |
| lossy_line, ss_lossy_line, ff_lossy_line | escape | they miss only the mean loss row, which is not judged |

The stuck unit of section 6 on an ff part is not among the cases. Its `selftest` run at ff_27 stops at the operating point (timestep too small at the bias reference's npn13G2), also with 1000 gmin and source steps, so it has no readings. Its `sparams` runs were made, and it is listed in `signoff/pending`.

## Generating the cases

`make production-cases` deletes the cases and makes them all again with `scripts/production_cases.py`, from the control netlist and the drawn core in `build`:

| Job | Runs |
|---|---|
| healthy_tt, healthy_ss, healthy_ff | `selftest` at the 27 C corner, `sparams` at 27 C, -40 C and 125 C, each at the corner and with six samples |
| 32 fault jobs | `selftest` at the 27 C corner of its process, `sparams` at its three temperatures, each in its own copy of the project with the fault |
| step 10 % short | made from the tt part |

Each job keeps its runs in `build/signoff/production/JOB`. A corner and its samples are two sims, because a sim with samples holds the samples alone. `-j` sets the cores, handed out in the order asked for, `--jobs` runs some jobs only, `--benches` runs the runs of one bench only, and `--keep` takes runs already in their folders. A `selftest` run takes about 5 to 6 minutes and a `sparams` run about 1 minute. The script ends by writing the cases, `drift.csv`, `truth.csv` and the two lists, and printing the guard bands, windows and every case. The cases in the tree were made on the circuits of commit 8545388 by one `make production-cases JOBS=6`, which took 4 hours 20 minutes of wall time, since a sim of six samples waits for six free cores while single `selftest` runs of 11 to 16 minutes hold them.

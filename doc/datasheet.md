# Foyvane datasheet

Foyvane is a 4-bit, 360-degree passive phase shifter for one receive path of a 60 GHz phased array, in IHP SG13G2. Seven varactor-loaded sections of a lumped 100 ohm differential line, each a ladder of three L-C cells with a varactor unit at every node, give eight states 22.5 degrees apart, and a cross-coupled NMOS quad adds 180 degrees. Code 0 has four sections on, so that every code is measured from the middle of the line's delay range. A centre-tapped spiral at the middle of the line returns its common mode to ground. In normal operation the shifter draws only the gate leakage of its decoupling and, on a code change, the charge of its controls (see Supply current). A test mode, powered from `vddio`, mixes the input and output signals in two Gilbert cells and gives I and Q as DC voltages for a production tester.

Every figure here names its source. "Drawn core" means the varactor, swap quad and driver simulated from their extracted layouts, with every other block from its schematic and estimated wire loads. Unless a table says otherwise, the figures come from one `.ci/run` on a clean clone of commit 30817e1 (24 December 2026). Model rows (noise figure, pointing error) were not run again since 5f0f30a. The drawn cells carry the series resistance of their RF paths, computed from their drawing.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rfin_p, rfin_n | in | RF | 100 ohm differential input, AC-coupled |
| rfout_p, rfout_n | out | RF | 100 ohm differential output, AC-coupled |
| code[3:0] | in | vdd | phase state, 22.5 degrees a step |
| test_en | in | vdd | test mode, active high |
| strobe | in | vdd | steps the state in test mode on its rising edge, 50 MHz at most |
| rst_n | in | vdd | clears the test counter, active low |
| det_i_p, det_i_n, det_q_p, det_q_n | out | vddio | detector readings, DC, behind 50 kohm, read by a high-impedance meter |
| vdd, vddio, vss | supply | | core rail, I/O rail, ground |

Code k lags code 0 by 22.5 k degrees nominally. The logic drives line state (k + 4) mod 16, where line state m has m mod 8 sections on and the quad crossed for m of 8 or more (table below). `code` reaches the controls within 1.14 ns at every corner (`drivers` bench, the drivers from their extraction).

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| vdd (V) | 1.08 | 1.2 | 1.32 |
| vddio (V) | 3.0 | 3.3 | 3.6 |
| temperature (C) | -40 | 27 | 125 |
| frequency band of the phase rows (GHz) | 59 | | 62 |
| source and load, differential (ohm) | | 100 | |
| input power (dBm) | | -10 | -7.5 |

The largest allowed input is the smallest of the 1 dB compression point, the input at which every sg13_lv gate stays within its 1.5 V rating with a code held, and the input at which it still does across the largest code changes. A code change kicks the line's common mode, and a gate whose control has not moved yet sees the kick on top of the control voltage and the tone. The code-change limit is the smallest, at ff_cold, and it moves with the tone's phase at the code edge and with frequency. The largest allowed input is -7.5 dBm, which holds 0.91 dB of margin to the lowest code-change limit found, -6.59 dBm at ff_cold and 55 GHz. At 60 GHz the margin is 1.71 dB. The table gives the limits at 60 GHz, with the tone at its worst phase against the code changes:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input 1 dB compression, worse of codes 12 and 3 (dBm) | 11.70 | 13.06 | 10.92 | 11.58 | 8.27 |
| input with every sg13_lv gate within 1.5 V, codes 12 and 3 held (dBm) | 4.09 | 6.94 | 6.94 | -0.32 | -0.32 |
| input with every sg13_lv gate within 1.5 V across the code changes, tone at 90 degrees (dBm) | 2.45 | 5.13 | | -5.79 | -4.49 |
| highest gate voltage across the code changes with a -6.5 dBm tone at 90 degrees (V) | 1.336 | 1.216 | | 1.492 | 1.477 |

The first two rows are from `compression` runs at every corner on commit 30817e1 with the post script that bounds a gate limit beyond the sweep, outside CI. Code 12 keeps every gate within 1.5 V up to the 14 dBm top of its sweep, so code 3 sets the held-code limit. The bench holds code 12 (no section on) and code 3 (every section on), steps the tone up to +14 and +18 dBm, and reads every varactor unit on its own ladder node against its control, every quad device on its own gate inside its gate resistor and every driver's input against its output, under the trapezoidal rule. Its post script takes the varactor units from the netlist that was run and stops when one is not read. Code 3 holds within 1 dB up to the +18 dBm top of its sweep at tt, ss_cold and ff_cold, and compresses at 17.59 dBm at ss_hot and 16.97 dBm at ff_hot.

The last two rows are from the `code_step` bench, which steps the code 3, 12, 3, 4, 11, 4, 3, 11, 12 (line states 7, 0, 7, 8, 15, 8, 7, 15, 0) with the tone on. Every control rises and falls with the quad straight and crossed, and the quad turns both ways. The bench reads the same nodes as `compression`, except that each quad device is read on its own gate, inside its gate resistor. Its input limit holds the code-change part of each gate voltage and scales the tone part. The code edges fall on whole periods of the 60 GHz tone, and the deck's `tone_deg` sets the tone's phase at the middle of every edge. The figures come from `signoff sim` runs of the bench outside CI on commit d9ce216, with the quad's earlier 4.7 kohm gate feeds, one at each of tt, ss_cold, ff_cold and ff_hot, at 60 GHz with a -6.5 dBm tone at 90 degrees. ss_hot was not run on this sequence. CI runs the bench at ff_cold and ff_hot with the deck's own -7.5 dBm at 90 degrees, where the highest gate voltages are 1.484 V and 1.468 V. The limit is extrapolated from each run's own input, and a -7.5 dBm run reads it 0.1 dB lower than a -6.5 dBm run (-5.89 against -5.79 dBm at ff_cold), so the margins above are taken from the runs nearer the limit. Every figure here is on the drawn core, that is, the schematic with the varactor, swap quad and driver from their merged extraction, as in the other shifter benches.

### Phase of the tone at the code edge

`make tone-sweep` runs `code_step` at ff_cold and ff_hot with the tone at every 30 degrees against the code edges. The runs below are on commits 587dcab and 09cb24e, whose deck differs from the present one only in its -6 dBm input and its 0 degree default, with the phases around the worst added at ff_cold and every other phase left out at ff_hot. A rerun takes the deck's present -7.5 dBm, from which the limits read about 0.1 dB lower:

| tone phase at the code edge (deg) | ff_cold gate (V) | ff_cold limit (dBm) | ff_hot gate (V) | ff_hot limit (dBm) |
|---|---|---|---|---|
| 0 | 1.496 | -5.60 | 1.484 | -4.59 |
| 30 | 1.496 | -5.60 | | |
| 45 | 1.496 | -5.65 | | |
| 60 | 1.497 | -5.71 | 1.483 | -4.54 |
| 75 | 1.497 | -5.75 | | |
| 90 | 1.497 | -5.75 | | |
| 105 | 1.497 | -5.71 | | |
| 120 | 1.496 | -5.65 | 1.483 | -4.50 |
| 150 | 1.494 | -5.46 | | |
| 180 | 1.496 | -5.57 | 1.483 | -4.53 |
| 210 | 1.496 | -5.57 | | |
| 240 | 1.497 | -5.71 | 1.482 | -4.49 |
| 270 | 1.497 | -5.72 | | |
| 300 | 1.496 | -5.63 | 1.483 | -4.53 |
| 330 | 1.495 | -5.47 | | |

At ff_cold the limit spans 0.29 dB over the period and is lowest at 90 degrees (-5.751 dBm, against -5.746 at 75), where the first varactor unit of section 2 sets it on its p side during the change from code 3 to 12. Near 270 degrees the same unit's n side sets a limit 0.03 dB higher. At ff_hot the last unit of section 1 sets the limit at every phase, 1.0 to 1.2 dB above ff_cold's.

### Band edges

At 55 and 65 GHz the code edges fall on half periods, so the tone sits at `tone_deg` plus 180 degrees at every edge. Each row is one `code_step` run at ff_cold with `freq` set, on commit d9ce216 with -6.5 dBm or on commit be260e7 with -7.5 dBm:

| frequency (GHz) | tone phase at the code edge (deg) | input (dBm) | highest gate voltage (V) | limit (dBm) | set by |
|---|---|---|---|---|---|
| 55 | 180 | -6.5 | 1.498 | -6.33 | section 2 cell 3 n |
| 55 | 240 | -6.5 | 1.501 | -6.59 | section 2 cell 3 n |
| 55 | 270 | -6.5 | 1.500 | -6.54 | section 2 cell 3 n |
| 55 | 300 | -7.5 | 1.490 | -6.46 | section 2 cell 3 n |
| 60 | 90 | -6.5 | 1.492 | -5.79 | section 2 cell 1 p |
| 65 | 240 | -7.5 | 1.490 | -6.45 | section 2 cell 2 p |
| 65 | 270 | -6.5 | 1.499 | -6.45 | section 2 cell 2 p |

The band edges lower the limit by 0.7 to 0.8 dB against 60 GHz, and they set the largest allowed input. The tone was run at four phases over half a period at 55 GHz and at two at 65 GHz. At 60 GHz the two halves of the period differ by 0.03 dB, but the other half was not run at the band edges. The other corners were not run at the band edges, and no corner was run with mismatch.

## Performance

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| worst adjacent step error of the 16 codes (deg) | 11.25 or less | 1.50 | 1.36 | 8.01 | 7.66 | 1.18 | drawn core, `chain` transient with the logic |
| RMS phase error against code 0, worst of 59 to 62 GHz (deg) | 11 or less | 2.55 | 1.96 | 3.53 | 4.73 | 2.34 | drawn core, `sparams` |
| RMS phase error against code 0, worst of 55 to 65 GHz (deg) | 11 or less, stretch | 5.75 | 5.05 | 7.23 | 8.16 | 5.56 | drawn core, `sparams` |
| mean insertion loss at 60 GHz (dB) | 13 or less | 11.83 | 11.90 | 12.997 | 11.28 | 12.29 | drawn core, `sparams` |
| loss spread of the 16 codes at 60 GHz (dB) | 7.5 or less | 3.23 | 3.44 | 3.66 | 2.79 | 2.98 | drawn core, `sparams` |
| differential return loss, both ports, 59 to 62 GHz (dB) | 8 or more | 11.18 | 11.39 | 11.82 | 10.76 | 11.15 | drawn core, `sparams` |
| noise figure, code 12 / code 3 at 60 GHz (dB) | | 10.0 / 13.2 | 9.9 / 13.3 | 10.9 / 14.5 | 9.6 / 12.4 | 10.5 / 13.5 | model, the inverse available gain L (the loss less its mismatch part), which is the noise figure with the network at 290 K; at a physical temperature T a passive network's noise figure is 1 + (L - 1) T / 290 |
| worst pointing error of a four-element array (deg) | | 0.18 | 0.20 | 0.84 | 0.73 | 0.12 | model |
| model against transistors on RMS phase error (deg) | 1.5 or less | 0.005 | 0.004 | 0.003 | 0.004 | 0.005 | model and drawn core |

No row misses its limit. Every phase is taken against code 0, which drives the line state with four sections on, the middle of the line's delay range. Against the line state with no section on, as in the clean-clone run of fe63b7c, the RMS error was 7.15 degrees at ss_hot from 59 to 62 GHz and 13.58 degrees from 55 to 65 GHz. The worst adjacent step and the differences between codes do not depend on the reference, since the same pairs of line states stay adjacent. The pointing error is computed on codes, element n at code n m, so it does depend on it, and it moved from 1.40 to 0.84 degrees at ss_hot between the two runs, which also differ in the varactor unit. The step is centred between ss_hot and ff_cold, where the varactor's tuning range lies 6.9 % below and 4.9 % above tt, so the steps that close each half turn (code 3 to 4 and 11 to 12) carry seven times that error. The mean loss includes 0.04 dB at ss_hot for the common-mode return, and the computed wiring of the drawn cells at each corner's temperature.

The line's spirals are taken at a Q of 15 at every corner, as the specification gives it. A spiral of TopMetal2 whose series resistance follows the square root of the metal's resistivity (3800 ppm/K) falls to a Q of 12.80 at 125 C, and the model then gives a mean loss of 13.75 dB at ss_hot against 12.91 dB with Q = 15, and 13.06 dB at ff_hot against 12.20 (`model` bench, `spiral_mean_loss_db`, in the same run), so such a line would miss the loss row at both hot corners. The computed wiring of the drawn cells carries the temperature coefficient of the kit's parasitic resistor model at every corner.

## States

Phase and loss of each code at tt and 60 GHz, from the `sparams` bench (drawn core, `states.md` of its run):

| Code | Line state | Phase shift (deg) | Error (deg) | Insertion loss (dB) |
|---|---|---|---|---|
| 0 | 4 | 0.0 | +0.0 | 11.93 |
| 1 | 5 | 22.4 | -0.1 | 12.47 |
| 2 | 6 | 44.7 | -0.3 | 12.89 |
| 3 | 7 | 67.8 | +0.3 | 13.26 |
| 4 | 8 | 90.6 | +0.6 | 10.07 |
| 5 | 9 | 111.7 | -0.8 | 10.61 |
| 6 | 10 | 135.2 | +0.2 | 11.19 |
| 7 | 11 | 158.0 | +0.5 | 11.59 |
| 8 | 12 | 180.0 | -0.0 | 11.93 |
| 9 | 13 | 202.4 | -0.1 | 12.47 |
| 10 | 14 | 224.7 | -0.3 | 12.89 |
| 11 | 15 | 247.8 | +0.3 | 13.27 |
| 12 | 0 | 270.6 | +0.6 | 10.07 |
| 13 | 1 | 291.7 | -0.8 | 10.61 |
| 14 | 2 | 315.2 | +0.2 | 11.19 |
| 15 | 3 | 338.1 | +0.6 | 11.59 |

![phase and loss of the 16 codes at tt](datasheet-states.png)

![RMS phase error and return loss at every corner](datasheet-corners.png)

## Supply current

In normal operation the shifter draws from `vdd` only the gate leakage of its decoupling, and on a code change the charge of its controls. Nine decoupling cells, one beside each section driver, each an sg13_lv PMOS of 2400 um² of gate (about 300 pF together), hold the local rail within 1.5 % of `vdd`. The figures are from the `drivers` bench with the supply through 1 nH of bond wire and package and 1 ohm of on-chip wiring, for the largest change at every corner, from code 4 to code 3 (line state 8 to 7).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| peak current from the vdd pin (mA) | 6.7 | 5.8 | 5.8 | 7.5 | 7.8 |
| peak current of the drivers on the local rail (mA) | 25.4 | 14.2 | 14.3 | 41.2 | 36.1 |
| charge of the change (pC) | 4.97 | 4.43 | 4.42 | 5.55 | 5.69 |
| droop of the local rail (mV) | 16.3 | 12.8 | 13.2 | 19.0 | 19.5 |
| leakage of the decoupling, no change (uA) | 1.8 | 0.28 | 0.77 | 4.9 | 20 |

The drivers bench loads the controls with capacitor estimates of the varactor units. Without the decoupling cells (the bench's `decoupled=0`, run outside CI on the same circuits) the peak current from the pin is 14.6 to 32.5 mA and the rail droops by up to 342 mV, which slows the control edges to 243 ps. With it the slowest control edge into the bench's 370 fF loads is 106.7 ps at ss_hot, against the plan's 100 ps, and 95.7 ps into the drawn units of the `driver` bench.

## Test mode

With `test_en` high the shifter state comes from a 4-bit counter, which `rst_n` clears and each rising edge of `strobe` advances. The counter also advances on strobe edges while `test_en` is low, so a test sequence clears it with `rst_n` before its first strobe edge. The test blocks take their supply from `vddio` through a header that only the `vdd` domain can switch on, so without `vdd` the test mode stays off whatever `test_en` does. If `vdd` is removed while the test mode is on, a sense of `vdd` in the `vddio` domain turns it off.

A tester applies a -10 dBm tone at 60 GHz, raises `test_en`, clears the counter, waits for the detectors, and then reads I = det_i_p - det_i_n and Q = det_q_p - det_q_n for each of the 16 codes. The detector filter settles within 0.6 ns of a state change, but the pins settle through 50 kohm into the tester's lead capacitance, about 0.5 us for 10 pF.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| least I/Q distance of adjacent codes (mV) | 15 or more | 107.7 | 74.9 | 41.9 | 109.0 | 123.2 | drawn core, `selftest` |
| least I/Q distance over six mismatch samples (mV) | 15 or more | 116.5 | | 36.9 | | | drawn core, `selftest` (ss_hot outside CI, by `make production-cases` on commit 80b5531) |
| worst test-mode phase against S21 (deg) | | 9.99 | 8.80 | 7.89 | 11.19 | 9.59 | drawn core, `selftest` |
| current from vddio in test mode (mA) | 12 or less at tt | 6.23 | 4.18 | 6.04 | 6.53 | 9.12 | drawn core, `selftest` |
| highest npn13G2 collector-emitter voltage (V) | 1.5 or less | 1.22 | 1.17 | 1.04 | 1.39 | 1.23 | drawn core, `selftest` |
| detectors within 2 % after test_en (ns) | | 6.25 | 7.0 | 11.25 | 6.75 | 5.5 | schematic, `gilbert` bench, trapezoidal, on commit 748695c |
| vddio current with vdd at 0 V and test_en high (uA) | | 0.0009 | 0.0004 | 0.016 | 0.0019 | 0.097 | schematic, `testbias` |
| vtest under 0.1 V after vdd is removed with the test mode on (ns) | | 47.7 | 45.6 | 53.1 | 46.7 | 54.4 | schematic, `testbias` |
| vddio current after vdd is removed with the test mode on (uA) | 1 or less, project row | 0.0096 | 0.0069 | 0.024 | 0.01 | 0.11 | schematic, `testbias` |
| detector noise at the pins (uV rms) | | 33.6 | 29.2 | 37.7 | 30.4 | 39.0 | model, an estimate from `.noise` at the quiescent point |

The test mode reads the output against incident plus reflected wave at the input tap, so its phase differs from S21 code by code. The production test (`foyvane/production.py`, described with its cases in `doc/production-test.md`) reads a part at 27 C, takes the part's own I/Q imbalance out of its readings, takes the simulated offset of the test-mode phase and amplitude from S21 off each code, moves each estimate by the simulated drift to -40 C and to 125 C, and judges the step, RMS and loss spread rows at 27 C and at both ends with the spread of the offset as its guard band. The mean loss is printed and not judged. The detector noise leaves out what the switching quads fold down from the LO harmonics, because ngspice has no periodic noise analysis.

![test-mode readings of the 16 codes at every corner](datasheet-detector.png)

## Stability and start-up

The design holds no feedback amplifier. The only bias reference, a delta-VBE cell in the test bias, is fed through a resistor from `vtest`, so it has no state without current and needs no start-up circuit. The `testbias` bench shows the tail bias within 1 % of its final value 3.2 to 10.0 ns after `test_en` rises at every corner, and `vtest` under 0.1 V 18 to 28 ns after it falls.

## Layout

| Varactor unit | Swap quad | Driver |
|---|---|---|
| ![varactor](varactor.png) | ![swap quad](swap_quad.png) | ![driver](driver.png) |

## Models for system simulation

`make touchstone` runs the `sparams` bench at every corner and writes one 2-port Touchstone file for each code and corner into `build/touchstone`, named `foyvane_CORNER_codeK.s2p`, as differential S-parameters referred to 100 ohm from 1 to 110 GHz in 0.5 GHz steps. The rows' band stays 55 to 65 GHz. Every file of the tt run on commit 7118d4f is passive, with a largest singular value of 0.989. The first line of each file names its code, line state and run. `make plots` draws the plots of this page again from the last `make test`.

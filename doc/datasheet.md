# Foyvane datasheet

Foyvane is a 4-bit, 360-degree passive phase shifter for one receive path of a 60 GHz phased array, in IHP SG13G2. Seven varactor-loaded sections of a lumped 100 ohm differential line, each a ladder of three L-C cells with a varactor unit at every node, give eight states 22.5 degrees apart, and a cross-coupled NMOS quad adds 180 degrees. A centre-tapped spiral at the middle of the line returns its common mode to ground. In normal operation the shifter draws only the gate leakage of its decoupling and, on a code change, the charge of its controls (see Supply current). A test mode, powered from `vddio`, mixes the input and output signals in two Gilbert cells and gives I and Q as DC voltages for a production tester.

Every figure here names its source. "Drawn core" means the varactor, swap quad and driver simulated from their extracted layouts, with every other block from its schematic and estimated wire loads. Unless a table says otherwise, the figures come from one `.ci/run` on a clean clone of commit fe63b7c (23 December 2026). The drawn cells carry the series resistance of their RF paths, computed from their drawing.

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

State k shifts the phase by 22.5 k degrees nominally. `code` reaches the controls within 1.0 ns at every corner (`drivers` bench, the drivers from their extraction).

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| vdd (V) | 1.08 | 1.2 | 1.32 |
| vddio (V) | 3.0 | 3.3 | 3.6 |
| temperature (C) | -40 | 27 | 125 |
| frequency band of the phase rows (GHz) | 59 | | 62 |
| source and load, differential (ohm) | | 100 | |
| input power (dBm) | | -10 | -6 |

The largest allowed input is the smallest of the 1 dB compression point, the input at which every sg13_lv gate stays within its 1.5 V rating in a steady state, and the input at which it still does across the largest code changes. A code change kicks the line's common mode, and a gate whose control has not moved yet sees the kick on top of the control voltage and the tone. The code-change limit is the smallest at ff_cold, and -6 dBm is given with 0.4 dB of margin to it:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input 1 dB compression, worse of states 0 and 7 (dBm) | 12.18 | 13.53 | 11.38 | 12.11 | 8.78 |
| input with every sg13_lv gate within 1.5 V, states 0 and 7 held (dBm) | 4.53 | 7.35 | 7.35 | 0.18 | 0.12 |
| input with every sg13_lv gate within 1.5 V across the code changes (dBm) | 2.88 | 6.50 | 6.42 | -5.63 | -3.79 |
| highest gate voltage across the code changes with a -6 dBm tone (V) | 1.339 | 1.233 | 1.199 | 1.496 | 1.477 |

The first two rows are from the `compression` bench, which reads the gate voltage on the section ends only and under Gear integration, so its gate limit reads high (on the pending list). The last two are from the `code_step` bench, which steps the code 0, 7, 8, 7, 15, 0 with the tone on and reads every varactor unit on its own ladder node against its control, every quad gate against the quad's nodes and every driver's input against its output, under the trapezoidal rule. Its input limit holds the code-change part of each gate voltage and scales the tone part. All are on the drawn core. The `code_step` figures at tt, ss_cold and ss_hot come from the clean-clone CI run of commit 4622929, whose circuits are the same, because CI runs that bench at the fast corners only. State 7 does not compress within its sweep to 18 dBm except at ff_hot (17.87 dBm).

## Performance

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| worst adjacent step error of the 16 codes (deg) | 11.25 or less | 1.49 | 1.75 | 8.80 | 5.96 | 1.52 | drawn core, `chain` transient with the logic |
| RMS phase error, worst of 59 to 62 GHz (deg) | 11 or less | 3.04 | 3.09 | 7.15 | 6.57 | 2.82 | drawn core, `sparams` |
| RMS phase error, worst of 55 to 65 GHz (deg) | 11 or less, stretch | 8.83 | 9.75 | **13.58** | **12.21** | 9.15 | drawn core, `sparams` |
| mean insertion loss at 60 GHz (dB) | 13 or less | 11.92 | 12.16 | 12.81 | 11.57 | 12.12 | drawn core, `sparams` |
| loss spread of the 16 states at 60 GHz (dB) | 7.5 or less | 3.42 | 3.73 | 3.64 | 3.15 | 3.01 | drawn core, `sparams` |
| differential return loss, both ports, 59 to 62 GHz (dB) | 8 or more | 11.11 | 11.36 | 11.68 | 10.72 | 10.99 | drawn core, `sparams` |
| noise figure, state 0 / state 7 at 60 GHz (dB) | | 10.0 / 13.5 | 10.1 / 13.8 | 10.8 / 14.4 | 9.8 / 13.0 | 10.4 / 13.4 | model, the loss of a passive network less its mismatch part |
| worst pointing error of a four-element array (deg) | | 0.21 | 0.39 | 1.40 | 0.67 | 0.22 | model |
| model against transistors on RMS phase error (deg) | 1.5 or less | 0.020 | 0.020 | 0.021 | 0.020 | 0.021 | model and drawn core |

Figures in bold miss their limits. Both are stretch rows, which gate nothing. The mean loss includes 0.04 dB at ss_hot for the common-mode return. The step is centred between ss_hot and ff_cold, where the varactor's tuning range lies 6.6 % below and 4.7 % above tt, so the step that closes each half turn carries seven times that error.

![phase and loss of the 16 states at tt](datasheet-states.png)

![RMS phase error and return loss at every corner](datasheet-corners.png)

## Supply current

In normal operation the shifter draws from `vdd` only the gate leakage of its decoupling, and on a code change the charge of its controls. Nine decoupling cells, one beside each section driver, each an sg13_lv PMOS of 2400 um² of gate (about 300 pF together), hold the local rail within 1.5 % of `vdd`. The figures are from the `drivers` bench with the supply through 1 nH of bond wire and package and 1 ohm of on-chip wiring, for the change from 8 to 7, the largest at every corner.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| peak current from the vdd pin (mA) | 6.8 | 6.0 | 6.0 | 7.6 | 7.8 |
| peak current of the drivers on the local rail (mA) | 24.9 | 15.4 | 14.6 | 40.2 | 35.2 |
| charge of the change (pC) | 4.97 | 4.44 | 4.43 | 5.55 | 5.65 |
| droop of the local rail (mV) | 16.9 | 13.5 | 13.8 | 19.4 | 19.7 |
| leakage of the decoupling, no change (uA) | 1.8 | 0.28 | 0.77 | 4.9 | 19.8 |

The drivers bench loads the controls with capacitor estimates of the varactor units. Without the decoupling cells (the bench's `decoupled=0`, run outside CI on the same circuits) the peak current from the pin is 14.6 to 32.5 mA and the rail droops by up to 342 mV, which slows the control edges to 243 ps. With it the slowest control edge into the bench's 370 fF loads is 106.0 ps at ss_hot, against the plan's 100 ps, and 94.9 ps into the drawn units of the `driver` bench.

## Test mode

With `test_en` high the shifter state comes from a 4-bit counter, which `rst_n` clears and each rising edge of `strobe` advances. The counter also advances on strobe edges while `test_en` is low, so a test sequence clears it with `rst_n` before its first strobe edge. The test blocks take their supply from `vddio` through a header that only the `vdd` domain can switch on, so without `vdd` the test mode stays off whatever `test_en` does. If `vdd` is removed while the test mode is on, a sense of `vdd` in the `vddio` domain turns it off.

A tester applies a -10 dBm tone at 60 GHz, raises `test_en`, clears the counter, waits for the detectors, and then reads I = det_i_p - det_i_n and Q = det_q_p - det_q_n for each of the 16 states. The detector filter settles within 0.6 ns of a state change, but the pins settle through 50 kohm into the tester's lead capacitance, about 0.5 us for 10 pF.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| least I/Q distance of adjacent states (mV) | 15 or more | 124.9 | 82.6 | 43.4 | 51.9 | 153.8 | drawn core, `selftest` |
| least I/Q distance over six mismatch samples (mV) | 15 or more | 114.9 | | 37.7 | | | drawn core, `selftest` (ss_hot outside CI, by `make production-cases` with the circuits of commit a613b9c) |
| worst test-mode phase against S21 (deg) | | 11.58 | 10.17 | 8.01 | 14.89 | 12.21 | drawn core, `selftest` |
| current from vddio in test mode (mA) | 12 or less at tt | 6.23 | 4.18 | 6.04 | 6.54 | 9.12 | drawn core, `selftest` |
| highest npn13G2 collector-emitter voltage (V) | 1.5 or less | 1.21 | 1.18 | 1.04 | 1.38 | 1.22 | drawn core, `selftest` |
| detectors within 2 % after test_en (ns) | | 6.25 | 7.0 | 11.25 | 6.75 | 5.5 | schematic, `gilbert` bench on commit 045a11b |
| vddio current with vdd at 0 V and test_en high (uA) | | 0.0009 | 0.0004 | 0.016 | 0.0019 | 0.097 | schematic, `testbias` |
| vtest under 0.1 V after vdd is removed with the test mode on (ns) | | 47.7 | 45.6 | 53.1 | 46.7 | 54.5 | schematic, `testbias` |
| vddio current after vdd is removed with the test mode on (uA) | 1 or less, project row | 0.0096 | 0.0069 | 0.024 | 0.010 | 0.11 | schematic, `testbias` |
| detector noise at the pins (uV rms) | | 33.6 | 29.2 | 37.7 | 30.4 | 39.0 | model, an estimate from `.noise` at the quiescent point |

The test mode reads the output against incident plus reflected wave at the input tap, so its phase differs from S21 by up to 15 degrees. The production test (`foyvane/production.py`, described with its cases in `doc/production-test.md`) therefore takes the simulated offset of the test-mode phase and amplitude from S21 off each state's reading, judges the estimate against the specification's rows with the spread of that offset as its guard band, and reads the mean loss against simulated parts at 27 C. The detector noise leaves out what the switching quads fold down from the LO harmonics, because ngspice has no periodic noise analysis.

![test-mode readings of the 16 states at every corner](datasheet-detector.png)

## Stability and start-up

The design holds no feedback amplifier. The only bias reference, a delta-VBE cell in the test bias, is fed through a resistor from `vtest`, so it has no state without current and needs no start-up circuit. The `testbias` bench shows the tail bias within 1 % of its final value 3.2 to 10.0 ns after `test_en` rises at every corner, and `vtest` under 0.1 V 18 to 28 ns after it falls.

## Layout

| Varactor unit | Swap quad | Driver |
|---|---|---|
| ![varactor](varactor.png) | ![swap quad](swap_quad.png) | ![driver](driver.png) |

## Models for system simulation

`make touchstone` runs the `sparams` bench at every corner and writes one 2-port Touchstone file for each state and corner into `build/touchstone`, as differential S-parameters referred to 100 ohm from 55 to 65 GHz. `make plots` draws the plots of this page again from the last `make test`.

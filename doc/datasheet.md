# Foyvane datasheet

Foyvane is a 4-bit, 360-degree passive phase shifter for one receive path of a 60 GHz phased array, in IHP SG13G2. Seven varactor-loaded sections of a lumped 100 ohm differential line, each a ladder of three L-C cells with a varactor unit at every node, give eight states 22.5 degrees apart, and a cross-coupled NMOS quad adds 180 degrees. The shifter draws no current in normal operation. A test mode, powered from `vddio`, mixes the input and output signals in two Gilbert cells and gives I and Q as DC voltages for a production tester.

Every figure here names its source. "Drawn core" means the varactor, swap quad and driver simulated from their extracted layouts, with every other block from its schematic and estimated wire loads. Unless a table says otherwise, the figures come from one `.ci/run` on a clean clone of commit ef80cae (23 December 2026). The drawn cells carry the series resistance of their RF paths, computed from their drawing.

## Ports

| Port | Direction | Domain | Function |
|---|---|---|---|
| rfin_p, rfin_n | in | RF | 100 ohm differential input, AC-coupled |
| rfout_p, rfout_n | out | RF | 100 ohm differential output, AC-coupled |
| code[3:0] | in | vdd | state, code[3] is the 180-degree swap |
| test_en | in | vdd | test mode, active high |
| strobe | in | vdd | steps the state in test mode on its rising edge, 50 MHz at most |
| rst_n | in | vdd | clears the test counter, active low |
| det_i_p, det_i_n, det_q_p, det_q_n | out | vddio | detector readings, DC, behind 50 kohm, read by a high-impedance meter |
| vdd, vddio, vss | supply | | core rail, I/O rail, ground |

State k shifts the phase by 22.5 k degrees nominally. `code` reaches the controls within 1 ns at ss_hot (`drivers` bench, schematic).

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| vdd (V) | 1.08 | 1.2 | 1.32 |
| vddio (V) | 3.0 | 3.3 | 3.6 |
| temperature (C) | -40 | 27 | 125 |
| frequency band of the phase rows (GHz) | 59 | | 62 |
| source and load, differential (ohm) | | 100 | |
| input power (dBm) | | -10 | 0.10 |

The largest allowed input is the smaller of the 1 dB compression point and the input at which every sg13_lv gate stays within its 1.5 V rating. The gate limit is the smaller at every corner:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input 1 dB compression, worse of states 0 and 7 (dBm) | 12.20 | 13.51 | 11.38 | 12.12 | 8.79 |
| input with every sg13_lv gate within 1.5 V (dBm) | 4.51 | 7.35 | 7.35 | 0.16 | 0.10 |

Both are from the `compression` bench on the drawn core. State 7 does not compress within its sweep to 18 dBm except at ff_hot (17.83 dBm).

## Performance

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| worst adjacent step error of the 16 codes (deg) | 11.25 or less | 1.48 | 1.73 | 8.79 | 5.97 | 1.52 | drawn core, `chain` transient with the logic |
| RMS phase error, worst of 59 to 62 GHz (deg) | 11 or less | 3.05 | 3.10 | 7.17 | 6.58 | 2.83 | drawn core, `sparams` |
| RMS phase error, worst of 55 to 65 GHz (deg) | 11 or less, stretch | 8.96 | 9.86 | **13.68** | **12.28** | 9.30 | drawn core, `sparams` |
| mean insertion loss at 60 GHz (dB) | 13 or less | 11.87 | 12.11 | 12.77 | 11.53 | 12.07 | drawn core, `sparams` |
| loss spread of the 16 states at 60 GHz (dB) | 7.5 or less | 3.43 | 3.73 | 3.65 | 3.16 | 3.01 | drawn core, `sparams` |
| differential return loss, both ports, 59 to 62 GHz (dB) | 8 or more | 11.07 | 11.27 | 11.58 | 10.73 | 11.00 | drawn core, `sparams` |
| noise figure, state 0 / state 7 at 60 GHz (dB) | | 10.0 / 13.4 | 10.0 / 13.8 | 10.7 / 14.4 | 9.8 / 13.0 | 10.4 / 13.4 | model, the loss of a passive network less its mismatch part |
| worst pointing error of a four-element array (deg) | | 0.21 | 0.39 | 1.40 | 0.66 | 0.23 | model |
| model against transistors on RMS phase error (deg) | 1.5 or less | 0.022 | 0.023 | 0.023 | 0.022 | 0.023 | model and drawn core |

Figures in bold miss their limits. Both are stretch rows, which gate nothing. The step is centred between ss_hot and ff_cold, where the varactor's tuning range lies 6.6 % below and 4.7 % above tt, so the step that closes each half turn carries seven times that error.

![phase and loss of the 16 states at tt](datasheet-states.png)

![RMS phase error and return loss at every corner](datasheet-corners.png)

## Test mode

With `test_en` high the shifter state comes from a 4-bit counter, which `rst_n` clears and each rising edge of `strobe` advances. The counter also advances on strobe edges while `test_en` is low, so a test sequence clears it with `rst_n` before its first strobe edge. The test blocks take their supply from `vddio` through a header that only the `vdd` domain can switch on, so without `vdd` the test mode stays off whatever `test_en` does.

A tester applies a -10 dBm tone at 60 GHz, raises `test_en`, clears the counter, waits for the detectors, and then reads I = det_i_p - det_i_n and Q = det_q_p - det_q_n for each of the 16 states. The detector filter settles within 0.6 ns of a state change, but the pins settle through 50 kohm into the tester's lead capacitance, about 0.5 us for 10 pF.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| least I/Q distance of adjacent states (mV) | 15 or more | 125.5 | 83.0 | 43.7 | 51.6 | 154.6 | drawn core, `selftest` |
| least I/Q distance over six mismatch samples (mV) | 15 or more | 109.0 | | 38.1 | | | drawn core, `selftest` (ss_hot outside CI, with the command of `make selftest-ss-hot` on commit f36159f) |
| worst test-mode phase against S21 (deg) | | 11.85 | 10.59 | 8.25 | 14.91 | 12.29 | drawn core, `selftest` |
| current from vddio in test mode (mA) | 12 or less at tt | 6.22 | 4.17 | 6.04 | 6.53 | 9.12 | drawn core, `selftest` |
| highest npn13G2 collector-emitter voltage (V) | 1.5 or less | 1.21 | 1.18 | 1.04 | 1.38 | 1.22 | drawn core, `selftest` |
| detectors within 2 % after test_en (ns) | | 6.25 | 7.0 | 11.25 | 6.75 | 5.5 | schematic, `gilbert` bench on commit 045a11b |
| vddio current with vdd at 0 V and test_en high (uA) | | 0.001 | 0.0004 | 0.016 | 0.002 | 0.097 | schematic, `testbias` bench on commit 045a11b |
| detector noise at the pins (uV rms) | | 33.6 | 29.2 | 37.7 | 30.4 | 39.0 | model, an estimate from `.noise` at the quiescent point |

The test mode reads the output against incident plus reflected wave at the input tap, so its phase differs from S21 by up to 15 degrees. The production test (`foyvane/production.py`, described with its cases in `doc/production-test.md`) therefore compares each part with the simulated readings of every corner and mismatch sample, never with 22.5 degrees times the state. The detector noise leaves out what the switching quads fold down from the LO harmonics, because ngspice has no periodic noise analysis.

![test-mode readings of the 16 states at every corner](datasheet-detector.png)

## Stability and start-up

The design holds no feedback amplifier. The only bias reference, a delta-VBE cell in the test bias, is fed through a resistor from `vtest`, so it has no state without current and needs no start-up circuit. The `testbias` bench shows the tail bias within 1 % of its final value 3.2 to 10.0 ns after `test_en` rises at every corner, and `vtest` under 0.1 V 18 to 28 ns after it falls.

## Layout

| Varactor unit | Swap quad | Driver |
|---|---|---|
| ![varactor](varactor.png) | ![swap quad](swap_quad.png) | ![driver](driver.png) |

## Models for system simulation

`make touchstone` runs the `sparams` bench at every corner and writes one 2-port Touchstone file for each state and corner into `build/touchstone`, as differential S-parameters referred to 100 ohm from 55 to 65 GHz. `make plots` draws the plots of this page again from the last `make test`.

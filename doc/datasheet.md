# Foyvane datasheet

Foyvane is a 4-bit, 360-degree passive phase shifter for one receive path of a 60 GHz phased array, in IHP SG13G2. Seven varactor-loaded sections of a lumped 100 ohm differential line, each a ladder of three L-C cells with a varactor unit at every node, give eight states 22.5 degrees apart, and a cross-coupled NMOS quad adds 180 degrees. Code 0 has four sections on, so that every code is measured from the middle of the line's delay range. A centre-tapped spiral at the middle of the line returns its common mode to ground. In normal operation the shifter draws only the gate leakage of its decoupling and, on a code change, the charge of its controls (see Supply current). A test mode, powered from `vddio`, mixes the input and output signals in two Gilbert cells and gives I and Q as DC voltages for a production tester.

Every figure here names its source. "Drawn core" means the varactor, swap quad and driver simulated from their extracted layouts, with every other block from its schematic and estimated wire loads. Unless a table says otherwise, the figures come from one `.ci/run` on a clean clone of commit {{ci_commit}} ({{ci_date}}). The drawn cells carry the series resistance of their RF paths, computed from their drawing.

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

Code k lags code 0 by 22.5 k degrees nominally. The logic drives line state (k + 4) mod 16, where line state m has m mod 8 sections on and the quad crossed for m of 8 or more (table below). `code` reaches the controls within {{delay_max}} ns at every corner (`drivers` bench, the drivers from their extraction).

## Operating conditions

| Condition | Min | Typ | Max |
|---|---|---|---|
| vdd (V) | 1.08 | 1.2 | 1.32 |
| vddio (V) | 3.0 | 3.3 | 3.6 |
| temperature (C) | -40 | 27 | 125 |
| frequency band of the phase rows (GHz) | 59 | | 62 |
| source and load, differential (ohm) | | 100 | |
| input power (dBm) | | -10 | -6 |

The largest allowed input is the smallest of the 1 dB compression point, the input at which every sg13_lv gate stays within its 1.5 V rating with a code held, and the input at which it still does across the largest code changes. A code change kicks the line's common mode, and a gate whose control has not moved yet sees the kick on top of the control voltage and the tone. The code-change limit is the smallest at ff_cold, and -6 dBm is given with {{allowed_margin}} dB of margin to it:

| | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| input 1 dB compression, worse of codes 12 and 3 (dBm) | {{p1db_row}} |
| input with every sg13_lv gate within 1.5 V, codes 12 and 3 held (dBm) | {{gate_limit_row}} |
| input with every sg13_lv gate within 1.5 V across the code changes (dBm) | {{code_step_limit_row}} |
| highest gate voltage across the code changes with a -6 dBm tone (V) | {{code_step_gate_row}} |

The first two rows are from the `compression` bench, which holds code 12 (no section on) and code 3 (every section on), steps the tone up to +14 and +18 dBm, and reads every varactor unit on its own ladder node against its control, every quad gate against the quad's nodes and every driver's input against its output, under the trapezoidal rule. Its post script takes the varactor units from the netlist that was run and stops when one is not read. The last two are from the `code_step` bench, which steps the code 12, 3, 4, 3, 11, 12 (line states 0, 7, 8, 7, 15, 0) with the tone on and reads the same nodes. Its input limit holds the code-change part of each gate voltage and scales the tone part. All are on the drawn core. The `code_step` figures at tt, ss_cold and ss_hot come from {{code_step_other_source}}, because CI runs that bench at the fast corners only. {{compression_note}}

## Performance

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| worst adjacent step error of the 16 codes (deg) | 11.25 or less | {{step_row}} | drawn core, `chain` transient with the logic |
| RMS phase error against code 0, worst of 59 to 62 GHz (deg) | 11 or less | {{rms_row}} | drawn core, `sparams` |
| RMS phase error against code 0, worst of 55 to 65 GHz (deg) | 11 or less, stretch | {{rms_wide_row}} | drawn core, `sparams` |
| mean insertion loss at 60 GHz (dB) | 13 or less | {{loss_row}} | drawn core, `sparams` |
| loss spread of the 16 codes at 60 GHz (dB) | 7.5 or less | {{spread_row}} | drawn core, `sparams` |
| differential return loss, both ports, 59 to 62 GHz (dB) | 8 or more | {{rl_row}} | drawn core, `sparams` |
| noise figure, code 12 / code 3 at 60 GHz (dB) | | {{nf_row}} | model, the loss of a passive network less its mismatch part |
| worst pointing error of a four-element array (deg) | | {{pointing_row}} | model |
| model against transistors on RMS phase error (deg) | 1.5 or less | {{agreement_row}} | model and drawn core |

{{performance_note}}

The line's spirals are taken at a Q of 15 at every corner, as the specification gives it. A spiral of TopMetal2 whose series resistance follows the square root of the metal's resistivity (3800 ppm/K) falls to a Q of 12.80 at 125 C, and the model then gives a mean loss of {{spiral_loss}} dB at ss_hot against {{model_loss}} dB with Q = 15 (`model` bench, `spiral_mean_loss_db`, in the same run), so such a line would miss the loss row at ss_hot. The computed wiring of the drawn cells carries the temperature coefficient of the kit's parasitic resistor model at every corner.

## States

Phase and loss of each code at tt and 60 GHz, from the `sparams` bench (drawn core, `states.md` of its run):

{{state_table}}

![phase and loss of the 16 codes at tt](datasheet-states.png)

![RMS phase error and return loss at every corner](datasheet-corners.png)

## Supply current

In normal operation the shifter draws from `vdd` only the gate leakage of its decoupling, and on a code change the charge of its controls. Nine decoupling cells, one beside each section driver, each an sg13_lv PMOS of 2400 um² of gate (about 300 pF together), hold the local rail within 1.5 % of `vdd`. The figures are from the `drivers` bench with the supply through 1 nH of bond wire and package and 1 ohm of on-chip wiring, for the largest change at every corner, from code 4 to code 3 (line state 8 to 7).

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| peak current from the vdd pin (mA) | {{pin_row}} |
| peak current of the drivers on the local rail (mA) | {{drv_peak_row}} |
| charge of the change (pC) | {{charge_row}} |
| droop of the local rail (mV) | {{droop_row}} |
| leakage of the decoupling, no change (uA) | {{idle_row}} |

The drivers bench loads the controls with capacitor estimates of the varactor units. Without the decoupling cells (the bench's `decoupled=0`, run outside CI on the same circuits) the peak current from the pin is 14.6 to 32.5 mA and the rail droops by up to 342 mV, which slows the control edges to 243 ps. With it the slowest control edge into the bench's 370 fF loads is {{edge_ss_hot}} ps at ss_hot, against the plan's 100 ps, and {{driver_edge}} ps into the drawn units of the `driver` bench.

## Test mode

With `test_en` high the shifter state comes from a 4-bit counter, which `rst_n` clears and each rising edge of `strobe` advances. The counter also advances on strobe edges while `test_en` is low, so a test sequence clears it with `rst_n` before its first strobe edge. The test blocks take their supply from `vddio` through a header that only the `vdd` domain can switch on, so without `vdd` the test mode stays off whatever `test_en` does. If `vdd` is removed while the test mode is on, a sense of `vdd` in the `vddio` domain turns it off.

A tester applies a -10 dBm tone at 60 GHz, raises `test_en`, clears the counter, waits for the detectors, and then reads I = det_i_p - det_i_n and Q = det_q_p - det_q_n for each of the 16 codes. The detector filter settles within 0.6 ns of a state change, but the pins settle through 50 kohm into the tester's lead capacitance, about 0.5 us for 10 pF.

| Figure | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|---|
| least I/Q distance of adjacent codes (mV) | 15 or more | {{iq_row}} | drawn core, `selftest` |
| least I/Q distance over six mismatch samples (mV) | 15 or more | {{iq_mm_tt}} | | {{iq_mm_ss_hot}} | | | drawn core, `selftest` (ss_hot outside CI, by `make production-cases` on commit 80b5531) |
| worst test-mode phase against S21 (deg) | | {{apart_row}} | drawn core, `selftest` |
| current from vddio in test mode (mA) | 12 or less at tt | {{tcur_row}} | drawn core, `selftest` |
| highest npn13G2 collector-emitter voltage (V) | 1.5 or less | {{vce_row}} | drawn core, `selftest` |
| detectors within 2 % after test_en (ns) | | 6.25 | 7.0 | 11.25 | 6.75 | 5.5 | schematic, `gilbert` bench, trapezoidal, on commit 748695c |
| vddio current with vdd at 0 V and test_en high (uA) | | {{absent_row}} | schematic, `testbias` |
| vtest under 0.1 V after vdd is removed with the test mode on (ns) | | {{vddloss_ns_row}} | schematic, `testbias` |
| vddio current after vdd is removed with the test mode on (uA) | 1 or less, project row | {{vddloss_ua_row}} | schematic, `testbias` |
| detector noise at the pins (uV rms) | | {{noise_row}} | model, an estimate from `.noise` at the quiescent point |

The test mode reads the output against incident plus reflected wave at the input tap, so its phase differs from S21 by up to 15 degrees. The production test (`foyvane/production.py`, described with its cases in `doc/production-test.md`) therefore takes the simulated offset of the test-mode phase and amplitude from S21 off each code's reading, judges the estimate against the specification's rows with the spread of that offset as its guard band, and reads the mean loss against simulated parts at 27 C. The detector noise leaves out what the switching quads fold down from the LO harmonics, because ngspice has no periodic noise analysis.

![test-mode readings of the 16 codes at every corner](datasheet-detector.png)

## Stability and start-up

The design holds no feedback amplifier. The only bias reference, a delta-VBE cell in the test bias, is fed through a resistor from `vtest`, so it has no state without current and needs no start-up circuit. The `testbias` bench shows the tail bias within 1 % of its final value 3.2 to 10.0 ns after `test_en` rises at every corner, and `vtest` under 0.1 V 18 to 28 ns after it falls.

## Layout

| Varactor unit | Swap quad | Driver |
|---|---|---|
| ![varactor](varactor.png) | ![swap quad](swap_quad.png) | ![driver](driver.png) |

## Models for system simulation

`make touchstone` runs the `sparams` bench at every corner and writes one 2-port Touchstone file for each code and corner into `build/touchstone`, named `foyvane_CORNER_codeK.s2p`, as differential S-parameters referred to 100 ohm from 55 to 65 GHz. The first line of each file names its code, line state and run. `make plots` draws the plots of this page again from the last `make test`.

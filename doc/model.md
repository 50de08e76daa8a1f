# Shifter model

The model (`foyvane/model.py`) cascades the input port, the seven sections of three ladder cells each, the matching line, the swap quad, the matching line and the output port as differential 2-ports in scikit-rf, referred to 100 ohm. It works in the odd mode only, so each side's series impedance counts twice and each side's capacitance to ground counts half. Line state m has sections 1 to m mod 8 inverted and takes the crossed path of the quad for m of 8 or more, and code k drives line state (k + 4) mod 16 through `foyvane.measure.line_state`, as the logic does.

## Equations

A section is three identical ladder cells. Each cell is a T of half its line, the varactor unit with the wire at its node, and half its line, so that the halves of neighbouring cells, and of neighbouring sections, join into one line between nodes:

    Y_var = w C (1/Q + j)
    cell = series(2 Z(L/6)) . shunt(Y_var + j w C_wire/6) . series(2 Z(L/6))
    section = cell . cell . cell

L and C_wire are the section's line and wire per side, 212 pH and 12.7 fF, as in the netlist, so each cell holds L/3 and C_wire/3 a side. In the odd mode each side's series impedance counts twice and each side's capacitance to ground counts half. Each spiral is Z(L) = 2 pi 60 GHz L / Q + j w L, the series loss of the project's spiral model with Q = 15 at 60 GHz, as the specification gives it at every corner. The bench also evaluates the cascade with the line's spirals at Q / sqrt(1 + 0.0038 (T - 27 C)) for the run's temperature T, a TopMetal2 spiral whose series resistance follows the square root of the metal's resistivity, and prints its mean loss and RMS error as `spiral_mean_loss_db` and `spiral_rms_error_deg` (12.80 at 125 C). The ports and the common-mode return keep Q = 15 in it. The matching lines on both sides of the quad are the line cell, four ladder cells of L/4 with C/16 at the ends of each in the odd mode, 110 pH and 4 fF per side.

The figures follow from S21 of the 16 cascades:

| Figure | Definition |
|---|---|
| shift, RMS phase error | the phase of S21 of each code against code 0 and 22.5 degree steps, by the same code as the `sparams` bench |
| loss | -20 log10 abs(S21) at 60 GHz |
| noise figure | the inverse of the available gain from a 100 ohm source, 1 - abs(S22)^2 over abs(S21)^2, which is the loss less its mismatch part for a passive network at 290 K |
| pointing error | the peak of the array factor of four elements at half a wavelength, element n at code n m mod 16, against arcsin of the ideal progressive phase over pi, for each m |
| detector readings | offset plus Re(conj(c) V_out), with V_out the output line phasor taken against the phase of the input line phasor for a -10 dBm tone |

## Inputs

Every input comes from a run at the same corner, through the cells that signoff supplies. The varactor, swap quad and driver are the drawn ones.

| Block run | Deck | Taken into the model |
|---|---|---|
| varactor with its driver, both controls | `benches/model/varactor.sp` | C and Q from the differential admittance at each frequency from 55 to 65 GHz |
| swap quad with its drivers, both paths | `benches/model/swap_quad.sp` | differential Y-parameters |
| port with the tap on its line side, test mode off | `benches/model/port.sp` | differential Y-parameters, pad to line |
| taps, reference line, hybrid and both Gilbert cells, test mode on | `benches/model/detector.sp` | conversion, angle and offset of each detector from a 25 mV output tone turned through 0, 90, 180 and 270 degrees, and the RMS noise at the pins from `.noise` |
| the whole circuit at transistor level, logic included, 16 codes | `benches/model/shifter.sp` | no input: its RMS phase error is compared with the model's |

The port is taken from a block run rather than its netlist values because its MIM capacitor and the off tap follow the corner.

The detector part assumes that each Gilbert cell is linear in its RF input and that the reference limits its switching quad, so that only the phase of the input node enters and its amplitude is held at the calibration run's 141 mV. The output tone of the calibration run is 25 mV. At the strong states the output line carries about 40 mV at tt and the readings pass 0.3 V, beyond the load's swing, so the model's readings are too large there. The `selftest` bench remains the reference for the production test. The detector noise is an estimate from `.noise` at the quiescent point of the test mode, integrated from 1 kHz to 1 GHz at the pins with a 10 pF tester lead, because ngspice has no periodic noise analysis. It leaves out the noise that the switching quad folds down from the LO harmonics.

## Bench

The `model` bench is a command bench (`benches/model.py`). It runs the five decks above in its own folder, stops with an error when ngspice fails or a deck's log holds an error, builds the model and prints its figures with `rms_agreement_deg`, the difference between the model's and the transistors' RMS phase error, each taken at its worst frequency from 59 to 62 GHz. One corner takes about one CPU minute, of which the transistor-level run takes 25 s and the detector transient 35 s.

## Results

The runs are the `model` bench of the clean-clone CI run of commit 5f0f30a at every corner. The varactor, quad and driver are the extracted layouts with their wiring resistance at each corner's temperature, and the other blocks are schematic. Phases are taken against code 0.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| RMS phase error, worst of 59 to 62 GHz (deg) | 1.964 | 1.605 | 4.056 | 4.093 | 1.759 | model |
| RMS phase error, worst of 59 to 62 GHz (deg) | 1.968 | 1.601 | 4.053 | 4.097 | 1.763 | transistors |
| agreement (deg), specification 1.5 or less | 0.004 | 0.004 | 0.003 | 0.004 | 0.005 | model against transistors |
| RMS phase error, worst of 55 to 65 GHz (deg) | 5.09 | 5.41 | 7.69 | 7.47 | 5.19 | model |
| mean insertion loss at 60 GHz (dB) | 11.74 | 11.81 | 12.90 | 11.19 | 12.20 | model |
| loss spread at 60 GHz (dB) | 3.20 | 3.40 | 3.62 | 2.77 | 2.95 | model |
| return loss, worst of both ports, 59 to 62 GHz (dB) | 11.11 | 11.33 | 11.76 | 10.65 | 11.05 | model |
| noise figure, code 12 / code 3 (dB) | 9.96 / 13.18 | 9.92 / 13.35 | 10.87 / 14.51 | 9.64 / 12.44 | 10.54 / 13.51 | model |
| worst pointing error, four elements (deg) | 0.18 | 0.20 | 0.84 | 0.73 | 0.12 | model |
| least I/Q distance of adjacent codes (mV) | 143.6 | 93.8 | 51.8 | 232.2 | 178.0 | model, linear detector |
| detector noise at the pins, RMS (uV) | 33.6 | 29.2 | 37.7 | 30.4 | 39.0 | estimate from .noise |
| line spirals' Q at the corner's temperature | 15.00 | 17.37 | 12.80 | 17.37 | 12.80 | model |
| mean insertion loss with those spirals (dB) | 11.74 | 11.14 | 13.75 | 10.50 | 13.06 | model |
| RMS phase error with those spirals, 59 to 62 GHz (deg) | 1.964 | 1.587 | 4.089 | 4.099 | 1.742 | model |

The agreement is close because the model takes every active block from its own run at the same bias and frequency, so it differs from the whole circuit only by mode conversion and by the cascade of the blocks' ports, which the whole circuit does not have. The section's planted fault, which leaves the ladder cells on their defaults, moves the agreement to 3.79 to 8.33 degrees over the corners in the same CI run (7.55 at tt), and the row catches it.

The sections were sized before they were built with a scratch script, not kept in the project, that cascades the model's functions on block runs of the drawn unit and quad at every corner: the unit's finger count (12 to 17 a gate), the line of a section (100 to 300 pH) and the matching lines (80 to 130 pH) were swept for the least worst of the step, RMS and loss rows, and the line was set between 206 and 214 pH on the transistor-level `sparams` bench to centre the step between ss_hot and ff_cold.

# Mean loss with the wiring at temperature

The wiring resistance that `scripts/draw_core.py` computes went into the merged netlists at its 27 C value. With the temperature coefficient of the kit's parasitic resistor model (TC1 = 0.00353) on every computed wiring resistor, `sparams` at ss_hot gave a mean insertion loss of 13.065 dB against the 13 dB limit, where it had been 12.81 dB. The aim was 12.6 dB or less at ss_hot.

Two scratch runs at ss_hot bound what the unit's wiring can give back: its gate wiring cut to a hundredth gives 12.732 dB, and its source and drain wiring cut to a hundredth 12.722 dB. Reaching 12.6 dB therefore needs about 0.72 of the unit's 1.06 ohm a side removed, and every drawn way of lowering it adds wiring capacitance that Magic finds and that takes back most of the gain.

The attempts, each drawn, extracted and merged in a scratch copy and run on `sparams` at ss_hot. The step column is the worst adjacent step at 60 GHz read from the state table of the same run, not the `chain` bench. Varactor figures are from the `varactor` bench at ss_hot.

| Attempt | Change | Varactor Cmin / Cmax (fF), Qmax | Mean loss (dB) | RMS (deg) | Spread (dB) | Return loss (dB) | Step (deg) |
|---|---|---|---|---|---|---|---|
| as drawn | 14 fingers of 1.5 um a gate | 33.10 / 48.67, 12.39 | 13.065 | 7.35 | 3.81 | 11.73 | 9.2 |
| 1 | four Via1 cuts a column instead of three (source and drain 0.562 to 0.508 ohm) | 33.41 / 48.99, 12.59 | 13.039 | 7.58 | 3.78 | 11.64 | 9.6 |
| 2 | attempt 1 with three poly contacts a pad and 0.84 um straps (gate 0.494 to 0.384 ohm) | 34.71 / 50.30, 13.19 | 13.000 | 8.63 | 3.71 | 11.33 | 11.4 |
| 3 | attempt 1 with Metal3 on the gate bus and the outer straps doubled on Metal2 (gate to 0.41 ohm) | 2.4 fF more a side from Magic | not run | | | | |
| 4 | quad drain stubs 0.8 um wide and its `bp` track doubled on Metal4 (about 0.15 ohm less a path) | | 13.087 | 7.33 | 3.80 | 11.76 | |
| 5 | port MIM of 28 x 28 um (1.18 pF), bottom plate 14 fF | | 13.081 | 7.43 | 3.81 | 11.58 | |
| 6 | 16 fingers of 1.24 um a gate | 33.29 / 48.77, 13.20 | 12.853 | 7.99 | 3.60 | 11.66 | 10.3 |
| 7 | 16 fingers of 1.25 um a gate | 33.44 / 49.00, 13.15 | 12.889 | 7.66 | 3.62 | 11.61 | 9.7 |

These figures were taken before the reference state moved to the middle of the line, so their RMS error is against the line state with no section on.

Attempts 1 to 3 buy resistance with capacitance: the longer Metal1 column of attempt 1 adds 0.27 fF to `ctl`, the wider straps of attempt 2 1.2 fF, and the Metal3 bus of attempt 3 about 0.85 fF for 0.084 ohm. Attempt 2 also moves the step to 11.4 degrees, past its limit. The quad's wider stubs add more drain-to-source capacitance than their resistance saves, and the larger port capacitor detunes the input match.

What works is the finger itself. The RF card's gate loss of a finger grows with the square of its width, so a unit of narrower fingers, more of them, keeps its tuning and gains Q. A sweep of the width on the netlist alone, with the same wiring, gave a Qmax at ss_hot of 11.64 for 12 fingers of 1.84 um, 12.59 for 14 of 1.5 um, 13.29 for 16 of 1.24 um, 13.69 for 18 of 1.05 um and 14.02 for 20 of 0.88 um. The width is held from below by the project's rule that the RF card's width offset gives at most a third of a finger's tuning (about 1.12 um), and each gate needs an even count for its two strips.

Attempt 7 is drawn: 16 fingers of 1.25 um a gate keep the unit's tuning within 0.1 % at tt and ss_hot and move Cmin by 1.0 % and Cmax by 0.7 %, where attempt 6 loses 0.6 % of the tuning for 0.036 dB. Its width offset share is 0.294 at tt on the `finger_width` bench. The mean loss at ss_hot meets 13 dB with 0.11 dB to spare and misses the 12.6 dB aimed at. The results of the whole shifter with it are in the README.

The port inductors were then given their winding capacitance of 8 fF/nH, which at 600 pH cost 0.064 dB of mean loss at ss_hot (12.953 dB with the drawn unit of attempt 7), because the capacitance leaves less susceptance than the port's match was set for. Scratch runs of `sparams` at ss_hot, each with its own winding capacitance: 300 pH 12.935 dB, 350 pH 12.918 dB, 400 pH 12.915 dB, 460 pH 12.922 dB, 520 pH 12.934 dB. The port inductors are 400 pH with 3.2 fF, and the return loss at ss_hot rose from 11.10 to 11.76 dB with them.

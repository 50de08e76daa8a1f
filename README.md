# Foyvane

Foyvane is a 4-bit, 360-degree passive phase shifter for one receive path of a 60 GHz phased array, in IHP SG13G2. Seven varactor-loaded sections of a lumped 100 ohm differential line give eight states 22.5 degrees apart, and a cross-coupled NMOS quad at the output adds the 180-degree swap. A test mode taps the input and the output, mixes them in two Gilbert cells and gives I and Q as DC voltages, so a production tester can check all 16 states without an RF receiver. The shifter runs from the core rail `vdd` (1.08 to 1.32 V) and the test blocks from the I/O rail `vddio` (3.0 to 3.6 V), from -40 to 125 C.

```
 rfin ─ port ─┬─ sec1 ─ sec2 ─ ... ─ sec7 ─ swap_quad ─┬─ port ─ rfout
              │    c1     c2           c7   swap swap_b │
            tap_in      driver x9 ◄── foyvane_ctrl ◄── code[3:0] test_en strobe rst_n
              │                                        │
            hybrid ─── lo_i ──► gilbert_i ◄── rf ── tap_out
                  └─── lo_q ──► gilbert_q ◄── rf ──────┘
                                det_i_p/n   det_q_p/n     testbias (vtest, nbias, off)
```

Each varactor is two arrays of sg13_lv PMOS on one control, with the gates on the two conductors and the source, drain and n-well on the control. The line sits at 0 V through the port inductors, so a control at `vdd` inverts the channel fully and a control at 0 V leaves it depleted, and the shared well is a virtual ground for the differential signal. Sections turn on in thermometer order, one for each step of `code[2:0]`, and `code[3]` selects the crossed pair of the quad.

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

## Floor plan

The shifter runs in a row along x from the outer edge of the input port, with y across it and negative y below the line. The reference tap sits beside the input port and the output tap beside the output port, 730 um apart. The hybrid, both Gilbert cells and the bias sit together below the output end, so that only the reference has to cross the shifter and every tuned node is reached by a short route. Positions are block centres in um.

| Block | Position (x, y) | Route | Length | Wire load per side |
|---|---|---|---|---|
| input port | 30, 0 | | | |
| tap_in | 60, -70 | input line to tap input, inside the cell | 10 um | 1.5 fF, in the tap |
| sections 1 to 7 | 60 to 690, 0 | | | |
| swap_quad | 710, 0 | | | |
| output section | 755, 0 | | | |
| output port | 810, 0 | | | |
| tap_out | 790, -70 | output line to tap input, inside the cell | 10 um | 1.5 fF, in the tap |
| reference_line | tap_in to hybrid, down to y = -200 and along it | tap_in collectors to hybrid input | 850 um | 510 pH and 51 fF in eight L-C cells, 23 fF at the near end, 335 ohm rppd to `vtest` at the far end |
| hybrid | 800, -200 | | | spiral winding capacitance, 2.2 to 4.5 fF |
| route (rf) | tap_out down to the facing RF inputs of both Gilbert cells | tap_out collectors to both RF inputs | 60 um | 36 pH and 3.6 fF in two L-C cells |
| gilbert_i | 760, -130 | route (lo_i), hybrid I output to LO input | 50 um | 30 pH and 3.0 fF in two L-C cells |
| gilbert_q | 840, -130 | route (lo_q), hybrid Q output to LO input | 50 um | 30 pH and 3.0 fF in two L-C cells |
| testbias | 900, -130 | bias_route, `vtest`, `nbias` and `off` to every block, tap_in the farthest | 950 um | `vtest` 285 fF, `nbias` 114 fF, `off` 114 fF |

Every RF route is the same pair: two 2 um TopMetal2 lines 20 um apart over a Metal1 shield, taken as 0.60 pH/um and 0.060 fF/um per side in the odd mode (100 ohm per side, 200 ohm differential) with a Q of 15 at 60 GHz, about 0.65 dB/mm. The 850 um reference is about 110 degrees long at 60 GHz, so it is modelled as eight cells of about 14 degrees each, and the short routes as two cells. The `vtest` strap is 20 um of TopMetal1 at 0.3 fF/um, and `nbias` and `off` are 1 um Metal3 wires between ground wires at 0.12 fF/um. Each spiral carries a winding capacitance of 8 fF per nH across it (`cp` of the spiral model).

The reference line ends in an rppd of about 335 ohm to `vtest` on each side in parallel with the hybrid, and the two load it with about 117 - j25 ohm per side at typical against its own 100 ohm (return loss about 17 dB). Because the Gilbert RF inputs put about 23 fF per side more on the output tap than the line puts on the reference tap, the line carries that much at its near end, and one tap tank tunes both taps.

## Results

Every figure below is from the schematic (no block is drawn yet) and names the run that made it. The rows of the specification are held by `signoff run signoff/foyvane.toml`, whose table is left in `build/signoff/foyvane/spec/table.md`.

The transistor rows below come from `signoff run signoff/foyvane.toml` on a clean clone of this design (chain and sparams, every corner), from `signoff sim signoff/foyvane.toml selftest` at every corner with six mismatch samples at tt, and from `signoff sim signoff/foyvane.toml compression` at tt, ss_hot and ff_cold. All are schematic figures, with the logic, drivers and test mode at transistor level.

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| worst adjacent step error of the 16 codes, transient (deg) | 11.25 or less | 4.07 | 3.80 | 7.24 | 6.45 | 4.38 | met on the schematic |
| RMS phase error, worst of 59 to 62 GHz (deg) | 11 or less | 5.12 | 6.38 | 9.03 | 9.39 | 7.49 | met on the schematic |
| mean insertion loss at 60 GHz (dB) | 13 or less | 11.20 | 11.45 | 12.18 | 10.89 | 11.47 | met on the schematic |
| loss spread at 60 GHz (dB) | 7.5 or less | 2.92 | 3.04 | 3.29 | 2.73 | 2.81 | met on the schematic |
| differential return loss, both ports, 59 to 62 GHz (dB) | 8 or more | 11.12 | 11.03 | 10.63 | 11.31 | 11.04 | met on the schematic |
| least I/Q distance of adjacent states, -10 dBm (mV) | 15 or more | 98.1 | 60.4 | 26.2 | 65.7 | 123.4 | met on the schematic |
| least I/Q distance over mismatch, 3 of 6 samples at tt (mV) | 15 or more | 82.7 | | | | | met in the samples run; samples 4 to 6 were not run to the end here |
| test-mode current from vddio (mA) | 12 or less at tt | 6.29 | 4.19 | 6.05 | 6.60 | 9.19 | met on the schematic |
| highest npn13G2 collector-emitter voltage, both test_en edges (V) | 1.5 or less | 1.12 | 1.20 | 0.98 | 1.28 | 1.09 | met on the schematic |
| RMS phase error, worst of 55 to 65 GHz (deg), stretch | 11 or less | 14.06 | 16.01 | 18.06 | 19.13 | 16.80 | missed (stretch, gates nothing) |
| input 1 dB compression at 60 GHz, worse state (dBm), stretch | 2 or more | 13.67 | | 12.58 | 13.21 | | met where run (stretch) |
| largest input with every sg13_lv device within 1.5 V (dBm) | | 3.21 | | 6.01 | -1.16 | | the largest allowed input, below the 1 dB point |

Mismatch samples 4 to 6 of selftest had not finished when these figures were taken, so their cells are empty. The model, the logic bench and reset test, and the flow rows are not built yet and stand on the pending list. The four shifter rows that the specification takes from an extracted layout are met on the schematic only, since no block is drawn yet.

Block benches, run with `signoff sim signoff/foyvane.toml BENCH --corner CORNER` on the schematic:

| Block bench | Figure | tt | ss_hot | ff_cold | Budget |
|---|---|---|---|---|---|
| varactor | Cmin per device (fF) | 35.8 | 34.3 | 37.4 | about 21 |
| varactor | Qmin | 14.1 | 13.6 | 14.3 | 15 or more at ss_hot |
| varactor | Cmax per device (fF) | 58.2 | 55.2 | 60.7 | about 42 |
| varactor | Qmax | 14.0 | 11.7 | 15.5 | 7 or more at ss_hot |
| varactor | Cmax/Cmin | 1.62 | 1.61 | 1.62 | 2.0 or more |
| section | Bloch phase, depleted, 60.5 GHz (deg) | 72.7 | 71.1 | 74.3 | |
| section | Bloch phase, inverted, 60.5 GHz (deg) | 95.3 | 92.3 | 97.9 | |
| section | step at 59 / 60.5 / 62 GHz (deg) | 21.7 / 22.7 / 23.7 | 20.4 / 21.2 / 22.1 | 22.6 / 23.6 / 24.7 | 22.5 |
| section | Bloch impedance, depleted / inverted, 60.5 GHz (ohm) | 97.0 / 92.5 | 98.0 / 92.1 | 96.2 / 93.0 | about 100 |
| swap_quad | loss, either path (dB) | 3.73 | 4.50 | 3.41 | 2.0 at tt, 3.2 at ss_hot |
| swap_quad | return loss (dB) | 11.7 | 11.6 | 11.6 | |
| swap_quad | crossed against straight path (deg) | under 1e-13 | under 1e-13 | under 1e-13 | 0.5 |

Test-mode block benches, run with `signoff sim signoff/foyvane.toml gilbert` and `testbias` at each corner on the schematic:

| Block bench | Figure | tt | ss_hot | ss_cold | ff_cold | ff_hot | Budget |
|---|---|---|---|---|---|---|---|
| gilbert | conversion, tap and hybrid in front | 11.4 | 3.99 | 7.44 | 18.2 | 13.9 | 3.5 or more at ss_hot |
| gilbert | settling (ns) | 0.47 | 0.56 | 0.54 | 0.39 | 0.41 | 0.7 or less |
| gilbert | Gilbert cell current (mA) | 0.92 | 0.90 | 0.61 | 0.96 | 1.38 | 1.5 or less |
| gilbert | tap current (mA) | 1.94 | 1.90 | 1.29 | 2.02 | 2.86 | 3 or less |
| gilbert | tap input capacitance per side (fF) | 13.0 | 14.0 | 13.2 | 12.0 | 12.8 | 15 or less |
| gilbert | tap gain (dB) | 12.0 | 8.3 | 10.0 | 14.2 | 13.4 | 0 or more |
| gilbert | hybrid output phase difference (deg) | 89.7 | 94.4 | 90.8 | 84.8 | 89.2 | 90 +/- 10 |
| gilbert | hybrid imbalance (dB) | 0.10 | 0.08 | 0.59 | 0.22 | 0.52 | 1.5 or less |
| testbias | own current, on (mA) | 0.29 | 0.27 | 0.20 | 0.32 | 0.42 | 0.5 or less |
| testbias | vddio current with vdd at 0 V after the ramp to 3.6 V (uA) | 0.0 | 0.01 | 0.0 | 0.0 | 0.10 | no current |
| testbias | enable / disable time (ns) | 6.5 / 4.9 | 9.2 / 8.0 | 8.8 / 5.5 | 4.9 / 3.3 | 5.2 / 4.9 | |
| testbias | highest npn13G2 VCE over both edges, 10 pF leads (V) | 1.11 | 1.04 | 1.20 | 1.22 | 1.08 | 1.5 or less |

The control logic and drivers are held by the `drivers` bench (slowest control edge 85.5 ps at ss_hot, code to control 0.95 ns at ss_hot, no decode error at any corner); its table is in `rtl/README.md`.

The varactor, the swap quad and the Gilbert stack miss parts of their block budgets. Each miss, with its attempts, is kept in `doc/failures/`, and stands on the pending list. The design review and the run that covers each of its findings are in `doc/design_review.rst`.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | makes a Python venv in `.venv`, builds the control logic netlist, and runs the shifter at typical (`sparams` at tt), printing its 16 states and figures |
| `make test` | runs the Python tests, then `signoff run` whole on each configuration in `signoff/` |

`.ci/run` installs what it uses, runs `make test` with an empty home folder, and prints the pending list.

The project needs `signoff`, the sign-off command of this design environment, with ngspice 45, Yosys with `read_slang`, and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which holds every row not met and every part of the specification not built yet.

A whole `.ci/run` from start to end was not completed in one piece while this version was built, so its wall time is an estimate from its parts, each timed on this 8-core machine: one `chain` run takes about 14 CPU minutes, `sparams` about 6, `compression` about 10 and `selftest` about 27, so the 26 runs of `signoff run` take about 460 CPU minutes, or about 65 minutes of wall time on 8 cores. The first attempt at the whole run got through the Python tests and every `chain` and `sparams` run in 25 minutes, and was stopped in its `selftest` runs, whose timing was then shortened.

## Files

| Folder | Contents |
|---|---|
| cells | leaf cells, one subcircuit each: varactor, line, swap_quad, driver, port, tap, hybrid, gilbert, testbias |
| netlists | levels above the cells: section, shifter, selftest, foyvane |
| models | the spiral inductor model (the PDK has none) |
| rtl | the control logic `foyvane_ctrl` and its notes |
| scripts | synthesis of the control logic to sg13g2_stdcell transistors |
| benches | ngspice decks and their post scripts |
| foyvane | measurement code (phase, RMS error, step error, I/Q distance, S-parameters, Bloch parameters, compression) |
| signoff | the sign-off configuration, the copy of the locked limits, and the pending list |
| doc | the design review and the design failure notes |

# Foyvane

Foyvane is a 4-bit, 360-degree passive phase shifter for one receive path of a 60 GHz phased array, in IHP SG13G2. Seven varactor-loaded sections of a lumped 100 ohm differential line, each a ladder of three L-C cells with a varactor unit at every node, give eight states 22.5 degrees apart, and a cross-coupled NMOS quad at the output adds the 180-degree swap. A test mode taps the input and the output, mixes them in two Gilbert cells and gives I and Q as DC voltages, so a production tester can check all 16 states without an RF receiver. The shifter runs from the core rail `vdd` (1.08 to 1.32 V) and the test blocks from the I/O rail `vddio` (3.0 to 3.6 V), from -40 to 125 C.

```
 rfin ─ port ─┬─ sec1 ─ sec2 ─ ... ─ sec7 ─ swap_quad ─┬─ port ─ rfout
              │    c1     c2           c7   swap swap_b │
            tap_in      driver x9 ◄── foyvane_ctrl ◄── code[3:0] test_en strobe rst_n
              │                                        │
              └── reference_line (850 um) ──► hybrid   tap_out
                                               │  │     │ route
                                   lo_i ◄──────┘  └────► lo_q
                                     │                    │
                                 gilbert_i ◄──── rf ───► gilbert_q
                                 det_i_p/n               det_q_p/n     testbias (vtest, nbias, off)
```

Each varactor unit is two sets of 16 sg13_lv PMOS fingers of 1.25 um on one control, with the gates on the two conductors and the source, drain and n-well on the control. A section carries three units, one at each node of its ladder, all on the section's control, so that every cell lies far below its Bragg cutoff (47 to 48 degrees at 65 GHz) and the step follows frequency nearly as a true time delay. The line sits at 0 V through the port inductors, so a control at `vdd` inverts the channel fully and a control at 0 V leaves it depleted, and the shared well is a virtual ground for the differential signal. Sections turn on in thermometer order. The logic adds 4 to the code, modulo 16, to give the line state: line state k has k mod 8 sections on and the quad crossed from 8. Code 0 therefore has four sections on, the middle of the line's delay range, and every code is measured from there, which halves the RMS error against a reference with no section on while the steps between codes stay the same.

A code change moves the controls of the switching sections by the whole of `vdd`, and the varactors on them move charge onto both conductors alike. The port inductors hold the line's DC level but return that common mode only after it has crossed the line, so a centre-tapped spiral, `cm_return`, sits at the joint of sections 4 and 5. Its halves couple so that the common mode sees a quarter of the 600 pH that each side presents to the differential line, and a MIM capacitor on each side tunes it to an open tank at 60 GHz. Nine decoupling cells on `vdd`, one beside each section driver, supply the charge of a code change (note Line common mode on a code change in `doc/failures/` for the attempts).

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

## Floor plan

The shifter runs in a row along x from the outer edge of the input port, with y across it and negative y below the line. The reference tap sits beside the input port and the output tap beside the output port, 730 um apart. The hybrid, both Gilbert cells and the bias sit together below the output end, so that only the reference has to cross the shifter and every tuned node is reached by a short route. Positions are block centres in um.

| Block | Position (x, y) | Route | Length | Wire load per side |
|---|---|---|---|---|
| input port | 30, 0 | | | |
| tap_in | 60, -70 | input line to tap input, inside the cell | 10 um | 1.5 fF, in the tap |
| sections 1 to 7 | 60 to 690, 0 | | | |
| cm_return | 375, 60 | beside the joint of sections 4 and 5 | inside the cell | |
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

## Drawn core

The varactor unit, the swap quad and the control driver are drawn by `scripts/draw_core.py` with gdstk, and `make layout` draws them, extracts them with `signoff extract` (Magic, C only) and merges their parallel fingers into one device each with `scripts/merge_fingers.py`. Because Magic's extraction holds capacitance only, the drawing script also computes the series resistance of every RF path from its own cut counts and squares with the kit's typical sheet and cut resistances, and the merge script puts it in series with the merged devices' terminals and says so in the netlist's header. The merged netlists hold all of Magic's capacitance and that resistance, match the schematic, and stand as the project's own extractions. Every computed wiring resistor carries the temperature coefficient of the kit's parasitic resistor model (TC1 = 0.00353 about 27 C). Magic's resistance extraction (`parasitics = "rc"`), run finger by finger as a check outside CI on the earlier unit of 14 fingers of 1.5 um and on the quad with its earlier 4.7 kohm gate feeds, without the coefficient, gave a Qmax of 14.01 and 12.96 at tt and ss_hot against 14.10 and 13.04 from the merged unit, and a quad loss of 3.56 and 4.37 dB against 3.49 and 4.33 dB. It was not repeated on the unit of 16 fingers or on the quad's 9.3 kohm feeds. Every shifter bench of `signoff/foyvane.toml` simulates these three cells from their merged extractions at every corner, and the line, ports, taps, hybrid, Gilbert cells, bias and routes stay schematic with estimated wire loads. The n-well junction of each unit, which Magic does not extract, is carried on its control by the kit's `ddnwpsub` diode sized to the drawn well.

Each drawn cell has its own analog configuration, which runs the kit's KLayout DRC, LVS, the extraction and the cell's block bench at every corner. Their layouts are described in `doc/varactor-layout.md`, `doc/swap-quad-layout.md` and `doc/driver-layout.md`, and `make pictures` draws the pictures below from the GDS.

| Varactor unit | Swap quad | Driver |
|---|---|---|
| ![varactor](doc/varactor.png) | ![swap quad](doc/swap_quad.png) | ![driver](doc/driver.png) |

The unit's fingers are 1.25 um wide. The kit's RF card widens every device by about 0.48 um for its charge, which at 1.25 um gives 29 % of a finger's tuning (row `width_offset_share`, a third at most), where on the 0.15 um fingers of the earlier bank it gave 77 %. The card's gate loss of a finger grows with the square of its width, so the unit of 16 fingers of 1.25 um has a higher Q than the earlier one of 14 fingers of 1.5 um for the same tuning, which the mean loss at ss_hot needed once the wiring carried its temperature coefficient (note Mean loss with the wiring at temperature). The kit's standard card agreed with the RF card's tuning of the earlier 1.5 um fingers within 2.5 % (`doc/varactor-layout.md`). The sections were sized from the project's model with the drawn unit and quad, and centred between ss_hot and ff_cold on S21 at 60 GHz: 212 pH a side a section, with 12.7 fF of estimated wire (note Varactor wiring capacitance in `doc/failures/` for the drawing that came first).

## Results

The figures below come from one `.ci/run` on a clean clone of commit 30817e1 (24 December 2026, 29 minutes 54 seconds wall on 8 cores), unless a table names another run. Later commits change documents, the pending list and the compression bench's post script. Read on the quad devices' own gates, code 12 keeps every gate within 1.5 V up to the 14 dBm top of its sweep, and the post script stopped there, so the CI run left the compression row not measured (a stretch row, which does not fail the run). The post script now takes the top of the sweep as a lower bound of that gate limit, and `compression` was run with it at every corner outside CI: its figures are in the compression row. The varactor, swap quad and driver are simulated from their merged extractions with wiring resistance in every shifter bench, and every other block from its schematic with estimated wire loads, with the logic, drivers, decoupling and test mode at transistor level. The sign-off tool labels such rows "on the schematic" because not every cell is drawn. `signoff run signoff/foyvane.toml` ends in SIGNOFF PASS. The datasheet, `doc/datasheet.md`, gives the same rows with the model's figures, the operating conditions, the largest allowed input, the state table and the main curves. Every phase figure is taken against code 0, which has four sections on (line state 4).

| Row | Limit | tt | ss_cold | ss_hot | ff_cold | ff_hot | Status |
|---|---|---|---|---|---|---|---|
| worst adjacent step error of the 16 codes, `chain` transient (deg) | 11.25 or less | 1.50 | 1.36 | 8.01 | 7.66 | 1.18 | met |
| RMS phase error, worst of 59 to 62 GHz (deg) | 11 or less | 2.55 | 1.96 | 3.53 | 4.73 | 2.34 | met |
| mean insertion loss at 60 GHz (dB) | 13 or less | 11.83 | 11.90 | 12.997 | 11.28 | 12.29 | met |
| loss spread at 60 GHz (dB) | 7.5 or less | 3.23 | 3.44 | 3.66 | 2.79 | 2.98 | met |
| differential return loss, both ports, 59 to 62 GHz (dB) | 8 or more | 11.18 | 11.39 | 11.82 | 10.76 | 11.15 | met |
| least I/Q distance of adjacent codes, -10 dBm (mV) | 15 or more | 107.7 | 74.9 | 41.9 | 109.0 | 123.2 | met |
| test-mode current from vddio (mA) | 12 or less at tt | 6.23 | 4.18 | 6.04 | 6.53 | 9.12 | met |
| highest npn13G2 collector-emitter voltage (V) | 1.5 or less | 1.22 | 1.17 | 1.04 | 1.39 | 1.23 | met |
| model against transistors on RMS phase error (deg) | 1.5 or less | 0.005 | 0.004 | 0.003 | 0.004 | 0.005 | met |
| Bloch phase of a ladder cell at 65 GHz, larger state (deg), project row | 55 or less | 47.86 | 47.56 | 47.00 | 48.62 | 48.06 | met |
| share of a finger's tuning from the RF card's width offset, project row | 0.333 or less | 0.294 | 0.293 | 0.292 | 0.296 | 0.294 | met |
| RMS phase error, worst of 55 to 65 GHz (deg), stretch | 11 or less | 5.75 | 5.05 | 7.23 | 8.16 | 5.56 | met at every corner (stretch) |
| input 1 dB compression at 60 GHz, worse of codes 12 and 3 (dBm), stretch | 2 or more | 11.70 | 13.06 | 10.92 | 11.58 | 8.27 | met; from `compression` at every corner on commit 30817e1 with the post script fixed, outside CI, because the CI run left the row not measured (below) |
| highest sg13_lv gate-to-channel voltage across the largest code changes, -7.5 dBm tone at 90 degrees (V), project row | 1.5 or less | | | | 1.484 | 1.468 | met (CI runs the fast corners; the other corners and the tone's phase and band edges are in the datasheet, outside CI) |
| vddio current after `vdd` is removed with the test mode on (uA), project row | 1 or less | 0.0096 | 0.0069 | 0.024 | 0.01 | 0.11 | met |
| control levels off their rail in the `drivers` bench, 1 nH and 1 ohm supply, project row | 0 | 0 | 0 | 0 | 0 | 0 | met |
| largest input with every sg13_lv gate within 1.5 V across the code changes (dBm) | | 2.45 | 5.13 | | -5.79 | -4.49 | outside CI at 60 GHz with the tone at 90 degrees; -6.59 dBm at ff_cold and 55 GHz sets the largest allowed input of -7.5 dBm (datasheet) |

| Row | Limit | Result | Status |
|---|---|---|---|
| least I/Q distance over mismatch, six samples at tt (mV) | 15 or more | 99.5 (sample 3), 123.9 at most | met |
| failed checks of the self-checking RTL bench | 0 | 0 | met |
| outputs unknown after reset | 0 | 0 | met |
| worst setup slack, slow and fast corners, 5 % derate (ns) | 0 or more | 0.397 | met |
| worst hold slack, slow and fast corners, 5 % derate (ns) | 0 or more | 0.171 | met |
| violations left by the router | 0 | 0 | met |

The worst steps are the two that close each half turn, from code 3 to 4 and from code 11 to 12 (line states 7 to 8 and 15 to 0): 8.01 degrees off 22.5 at ss_hot, where the unit's tuning range is 6.9 % below tt, and 7.66 degrees at ff_cold, where it is 4.9 % above. Each section's line is 216 pH, which centres the step between the two corners (note Half-turn step against the mean loss), and the 8.0 degrees aimed at is missed by 0.006 degree because a longer line misses the mean loss row first. Every phase is taken against code 0, which has four sections on, so the RMS error is 4.73 degrees at worst from 59 to 62 GHz (ff_cold) and 8.16 degrees from 55 to 65 GHz (ff_cold), which meets the stretch row at every corner. The mean loss at ss_hot keeps 0.003 dB with every computed wiring resistor at its temperature, short of the 0.4 dB aimed at (note Mean loss with the wiring at temperature), and the swap quad (4.4 dB there) is its largest single part. The largest allowed input is -7.5 dBm, set by the code changes at ff_cold at the band edge (datasheet). The planted faults, one in the logic, two in circuits and one in the drawn varactor, are each caught by the row that they aim at in the same run.

### Test mode

The `selftest` bench runs the test mode at transistor level with the logic. The -10 dBm tone is on before `test_en` rises at 0.5 ns, code 0 is read up to the first strobe edge at 12.5 ns, the strobe then steps the counter through the other 15 codes every 2 ns, and `test_en` falls at 42.5 ns. Each reading is the mean of the detector over the last 12 periods of its dwell, and the pins carry 10 pF and 10 Mohm of tester. For every code the bench prints I and Q, the phase that the test mode measures (the angle of the reading about the centre of the 16) and the phase of S21 taken in the same run (`test_shift_deg_k` and `s21_shift_deg_k`), and writes them as a table, `states.md`, into the run folder. The run holds the first 3 ns of the disable edge, and the `testbias` bench below holds the whole of it.

| Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| least I/Q distance (mV), and the pair of codes | 107.7 (9, 10) | 74.9 (9, 10) | 41.9 (1, 2) | 109.0 (3, 4) | 123.2 (9, 10) |
| worst test-mode phase against S21 (deg) | 5.62 | 5.30 | 6.93 | 5.72 | 5.41 |
| largest drift within a reading (mV) | 0.03 | 4.32 | 2.55 | 0.05 | 0.03 |
| npn13G2 collector-emitter voltage, whole run (V) | -0.05 to 1.22 | -0.05 to 1.17 | -0.04 to 1.04 | -0.06 to 1.39 | -0.05 to 1.23 |

In the six mismatch samples at tt the test-mode phase stays within 4.85 to 8.31 degrees of S21.

The test mode reads the output against incident plus reflected wave at the input, so its phase differs from S21 code by code. The production test reads a part at 27 C, takes out the part's own I/Q imbalance, estimates each code's S21 with the offsets of simulated ss, tt and ff parts at 27 C, moves the estimates by the simulated drift to -40 C and 125 C, and judges the step, RMS and loss spread rows at 27 C and both ends. The mean loss is printed and not judged. Each Gilbert RF pair is degenerated, which brings the detector path's amplitude-to-phase conversion to -0.39 to -0.18 degree a dB at 27 C (note Detector linearity). Of the 53 simulated cases, made on the circuits of commit 8545388, every healthy part passes, and 6 false rejects and 3 escapes are listed (`doc/production-test.md`).

Six mismatch samples at ss_hot, where the margin is least, were run outside CI by `make selftest-ss-hot` on the circuits of commit 30817e1: the least I/Q distance is 34.49 mV (sample 3) and at most 50.97 mV.

### Accuracy of the benches

| Check | Run | Result |
|---|---|---|
| `chain` against `sparams`, code by code at 60 GHz, tt | both in the clean-clone run above, chain at 0.25 ps | within 0.06 degree and 0.01 dB |
| `chain` step halved from 0.5 to 0.25 ps, tt | two chain runs on the ladder sections, commit 748695c (the 0.5 ps run in a scratch copy whose deck differs in its step alone) | phases moved by 0.23 degree at most and losses by 0.03 dB, and the worst step error from 1.33 to 1.39 degrees; the error of the trapezoidal rule falls with the square of the step, so about 0.08 degree is estimated to remain. On commit c719f56, before the ladder sections, the same halving moved the phases by 0.80 degree |
| `selftest` step halved from 1 to 0.5 ps, tt, codes 0 to 4 | two runs of the selftest deck cut at 20.5 ns, in scratch copies of commit 80b5531 | adjacent I/Q distances moved by -2.7 to +4.5 %, the angles between states by 1.9 degrees at most, and the whole constellation turned by 8.4 to 10.3 degrees (-6.0 to +2.8 %, 2.0 and 8 to 10 degrees on commit c719f56, before the ladder sections) |
| `selftest` tolerances (reltol 2e-3, vntol 10 uV) against reltol 1e-3, ss_cold, states 0 to 1 | two runs cut at 16 ns, on commit c719f56 | readings moved by 0.35 mV at most. Not repeated on the ladder sections |

The constellation as a whole turns with the step because the reference and the output reach the detectors through different lengths of line. The production test takes every phase against code 0, so a common turn does not enter, but the 1.9 degrees by which the angles between states move are not in its guard bands.

### Run cost

Each run is one ngspice process on one core. The minutes are the wall time of each run in the clean-clone CI run above, with eight runs sharing the machine, so they include some waiting and bound the CPU time from above.

| Bench | Runs in CI | Minutes a run at tt | Slowest run |
|---|---|---|---|
| `selftest` | 5 corners and 6 mismatch samples at tt | 7.1 | 9.7 (ff_cold) |
| `chain` | 5 corners | 5.8 | 5.8 (four corners) |
| `code_step` | ff_cold and ff_hot | | 3.7 (ff_hot), 6.4 (ff_cold) in the run of 30817e1 |
| `compression` | 5 corners | 2.9 | 3.1 (ss_cold) |
| `drivers` | 5 corners | 1.3 | 1.7 (ss_cold) |
| `model` | 5 corners, and 5 more for its planted fault | 0.9 | 1.0 (four corners) |
| `sparams` | 5 corners, and 5 more for its planted fault | 0.6 | 0.9 (ss_cold, ff_hot) |
| `flow` | once | | 0.8 |
| `section`, `finger_width`, `testbias`, `logic`, and the `varactor`, `swap_quad` and `driver` benches of the drawn cells' own configurations | 5 corners each, the logic once | under 0.5 each | |

The `gilbert`, `selftest_quick` and `varactor` and `swap_quad` benches of `signoff/foyvane.toml` carry no row there, so `signoff run` does not run them. They are block benches for design work.

The table is from the clean-clone run of 5f0f30a. In the run of 30817e1 a `selftest` run took 8.1 minutes at tt and 9.8 at ff_cold, `chain` 6.8 at tt, and `code_step`, which now steps nine codes, 6.4 at ff_cold. The whole `.ci/run` on the clean clone of 30817e1 took 29.9 minutes of wall time on this 8-core machine and 182 CPU minutes (`time CI=true bash .ci/run` with an empty HOME, exit 0, pytest 173 passed), within the 30 minutes aimed at, with no other job on the machine.

### Blocks

The drawn cells are held by their own configurations at every corner (the same CI run), with their wiring resistance:

| Cell | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Budget or row |
|---|---|---|---|---|---|---|---|
| varactor | Cmin, depleted (fF) | 34.1 | 33.7 | 33.4 | 34.9 | 34.6 | |
| varactor | Qmin | 23.5 | 25.6 | 22.6 | 23.4 | 20.8 | 15 or more at ss_hot |
| varactor | Cmax, inverted (fF) | 50.8 | 50.2 | 49.0 | 52.4 | 51.2 | |
| varactor | Qmax | 15.2 | 15.0 | 13.1 | 17.2 | 15.0 | row: 7 or more, met |
| varactor | Cmax - Cmin against tt | | -1.5 % | -6.9 % | +4.9 % | -0.1 % | 6 % at most, missed at ss_hot |
| swap_quad | loss of the worse path (dB) | 3.49 | 3.66 | 4.40 | 3.07 | 3.74 | row: 3.2 at most, missed |
| driver | slowest control edge into three units, 10 to 90 % (ps) | 64.2 | 85.0 | 95.7 | 44.9 | 57.2 | row: 100 at most, met |

Every drawn cell passes the kit's KLayout DRC and LVS in the same run, and the planted varactor fault is caught by LVS.

The `gilbert` rows come from `signoff sim signoff/foyvane.toml gilbert` on commit 748695c (schematic, with the routes of the floor plan), under the trapezoidal rule. Under Gear at 1 ps, as before, the same bench read the conversion 0.9 % lower and the hybrid's phase 0.7 degree further from 90 at tt. The `testbias` and `drivers` rows come from the clean-clone CI run above.

| Block bench | Figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | Budget |
|---|---|---|---|---|---|---|---|
| gilbert | conversion, taps, reference line and hybrid in front | 12.6 | 8.50 | 4.98 | 18.0 | 16.0 | 3.5 or more at ss_hot |
| gilbert | settling after a 180-degree step (ns) | 0.47 | 0.54 | 0.55 | 0.41 | 0.41 | |
| gilbert | detectors within 2 % after test_en (ns) | 6.25 | 7.0 | 11.25 | 6.75 | 5.5 | about 10 |
| gilbert | hybrid output phase difference (deg) | 83.8 | 83.2 | 92.8 | 84.0 | 87.4 | 90 +/- 10 |
| gilbert | hybrid imbalance (dB) | 0.24 | 0.54 | 1.25 | 1.43 | 0.21 | 1.5 or less |
| gilbert | LO amplitude at the quad bases (mV) | 127 | 99 | 93 | 134 | 144 | |
| gilbert | tap input capacitance per side (fF) | 13.6 | 13.8 | 14.7 | 12.5 | 13.4 | 15 or less |
| gilbert | Gilbert cell / tap current (mA) | 0.93 / 1.94 | 0.61 / 1.29 | 0.90 / 1.91 | 0.96 / 2.02 | 1.38 / 2.86 | 1.5 / 3 or less |
| testbias | vtest with vdd at 0 V, test_en high, vddio ramped to 3.6 V (mV) | 77 | 84 | 80 | 73 | 69 | off |
| testbias | vddio current then (uA) | 0.0009 | 0.0004 | 0.016 | 0.0019 | 0.097 | no current |
| testbias | vddio current, test mode off, vdd present (uA) | 0.015 | 0.011 | 0.030 | 0.016 | 0.117 | no current |
| testbias | vtest up / nbias within 1 % after test_en (ns) | 2.2 / 4.7 | 3.1 / 5.4 | 3.6 / 10.0 | 1.5 / 5.4 | 1.9 / 3.2 | |
| testbias | vtest under 0.1 V after test_en falls (ns) | 21.2 | 27.5 | 26.1 | 18.2 | 19.7 | |
| testbias | vtest under 0.1 V after vdd starts to fall with the test mode on (ns) | 47.7 | 45.6 | 53.1 | 46.7 | 54.4 | off when vdd goes |
| testbias | vddio current 200 ns after vdd is gone (uA) | 0.0096 | 0.0069 | 0.024 | 0.010 | 0.11 | row: 1 at most, met |
| testbias | npn13G2 collector-emitter voltage, both enable edges and the loss of vdd (V) | -0.04 to 1.16 | -0.04 to 1.17 | -0.03 to 1.04 | -0.05 to 1.27 | -0.04 to 1.18 | 0 to 1.5 |
| drivers | slowest control edge of the four largest code changes, 370 fF loads (ps) | 69.4 | 96.5 | 106.7 | 47.4 | 59.5 | 100, missed at ss_hot |
| drivers | longest delay from code to a control (ns) | 0.72 | 1.14 | 1.11 | 0.48 | 0.51 | |
| drivers | peak current from the vdd pin, line state 8 to 7 (mA) | 6.7 | 5.8 | 5.8 | 7.5 | 7.8 | |
| drivers | peak current of the drivers on their rail (mA) | 25.4 | 14.2 | 14.3 | 41.2 | 36.1 | |
| drivers | charge of the change from line state 8 to 7 (pC) | 4.97 | 4.43 | 4.42 | 5.55 | 5.69 | |
| drivers | droop of the drivers' rail (mV) | 16.3 | 12.8 | 13.2 | 19.0 | 19.5 | 1.5 % of vdd |
| drivers | leakage of the decoupling, idle (uA) | 1.8 | 0.28 | 0.77 | 4.9 | 19.9 | |

At the crossings of the ranges (`make crossings` on commit ef80cae, five corners of `benches/crossings.toml`, the drawn cells from their extractions, with the earlier varactor unit of 14 fingers of 1.5 um and no temperature coefficient on the wiring, not repeated since), every block worked: the varactor's Qmax is 13.0 at least, the section step lies between 21.5 and 23.6 degrees at 60.5 GHz with every cell at 48.0 degrees or less at 65 GHz, the Gilbert conversion is 11.3 at least with the hybrid within 82.7 to 87.4 degrees, and the test bias keeps every npn13G2 within -0.05 to 1.30 V. The `drivers` bench, whose loads are capacitor estimates of 370 fF a control, decodes every state at every crossing with its 1 nH and 1 ohm supply and the decoupling, but its slowest edge is 106.0 ps at slow MOS with fast passives, as at ss_hot, against 94.9 ps on the drawn units in the `driver` bench (`signoff sim benches/crossings.toml drivers testbias` with the circuits of commit a613b9c). The level shifter at ss, -40 C, 1.08 V core and a 3.6 V rail stays off without `vdd` in all six mismatch samples (0.0004 uA), and turns off 41.4 to 41.8 ns after `vdd` starts to fall with the test mode on, drawing 0.0076 uA at most after it (same run). At slow MOS with fast resistors and capacitors, 1.08 V and 125 C, the crossing configuration holds the shifter's mean loss to 13 dB with the `sparams` bench, with a fast npn13G2 (`ss_mos_fast_passives`) and a slow one (`ss_mos_fast_passives_slow_hbt`), because there the quad's gate feeds are at their lowest resistance while its channels are slowest: 12.893 and 12.951 dB, met. The swap quad loses 4.35 dB at its worst crossing (slow MOS with fast passives), on the pending list with its budget. These figures are from `signoff sim benches/crossings.toml sparams swap_quad` on commit 8545388, and the other block benches were not run at the sixth corner.

The varactor, the swap quad and the Gilbert stack miss parts of their budgets or rows. Each miss, with its attempts, is kept in `doc/failures/` and stands on the pending list. The design review and the run that covers each of its findings are in `doc/design_review.rst`.

## Logic, flow and model

`rtl/foyvane_ctrl.sv` decodes the state to the seven thermometer controls and the two swap controls. `scripts/synth_ctrl.sh` maps it onto sg13g2_stdcell with Yosys and writes its SPICE, so the transient benches run the logic as the kit's transistors. The `logic` bench runs a self-checking testbench and a reset test in Icarus, and the `flow` bench takes the logic through the kit's stock OpenROAD flow at the slow and fast corners with a 5 % derate. Both are described, with their constraints and results, in `rtl/README.md`.

`foyvane/model.py` cascades the port, the seven sections as their ladder cells with the common-mode return after section 4, the matching lines and the quad in scikit-rf, with the varactor, quad, port, common-mode return and detector taken from block runs at the same corner. The `model` bench runs those blocks and the whole circuit at each corner and prints the agreement of the two RMS phase errors. It also gives the noise figure as loss, sweeps from 55 to 65 GHz, the pointing error of a four-element array and the detector readings, whose noise is an estimate from `.noise` because ngspice has no periodic noise analysis. `doc/model.md` gives its equations, inputs and limits.

`make tables` writes the gm/ID, npn13G2 and driver tables at tt, ss_hot and ff_cold (`doc/sizing-tables.md`). The device sizes were chosen before the tables existed, so no size in the cells cites them.

## Use

Two commands do all the set-up on a fresh machine:

| Command | What it does |
|---|---|
| `make` | makes a Python venv in `.venv`, builds the control logic netlist and the drawn core, and runs the shifter at typical (`sparams` at tt), printing its 16 states and figures |
| `make test` | runs the Python tests, then `signoff run` whole on each configuration in `signoff/` |

`.ci/run` installs what it uses, runs `make test` with an empty home folder, and prints the pending list. Runs outside CI are make targets too:

| Command | What it does |
|---|---|
| `make layout` | draws, extracts and merges the varactor, swap quad and driver, with their wiring resistance |
| `make pictures` | the pictures of the drawn cells in `doc/`, from their GDS |
| `make selftest-ss-hot` | the self-test at ss_hot over six mismatch samples |
| `make crossings` | the block benches, and the shifter's mean loss, at the crossings of the supply, temperature and process ranges |
| `make tables` | the gm/ID, npn13G2 and driver sizing tables |
| `make touchstone` | a Touchstone file for each state and corner from 1 to 110 GHz in `build/touchstone`, from the `sparams` bench |
| `make plots` | the datasheet's plots, from the last `make test` |
| `make production-cases` | the production-test cases from scratch: the self-test and S21 of ss, tt and ff parts at 27 C with six samples each, their S21 at -40 and 125 C, and every stuck section, stuck unit, stuck swap, dead detector and lossy line with its own S21 (about 480 CPU minutes) |
| `make tone-sweep` | `code_step` at ff_cold and ff_hot with the tone at every 30 degrees against the code edges |

The project needs `signoff`, the sign-off command of this design environment, with ngspice 45, Yosys with `read_slang`, Icarus Verilog, OpenROAD with its flow scripts in `$FLOW_HOME`, Magic, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of SIGNOFF PASS from `signoff run` is signed off. SIGNOFF OPEN means that every failing item is on the pending list, `signoff/pending`, which holds every row not met and every part of the specification not built yet.

## Files

| Folder | Contents |
|---|---|
| cells | leaf cells, one subcircuit each: varactor, line, cm_return, swap_quad, driver, decap, port, tap, hybrid, gilbert, testbias, route, reference_line, bias_route |
| netlists | levels above the cells: the section with its ladder cell, shifter, selftest, foyvane |
| models | the spiral inductor models, plain and centre-tapped (the PDK has none) |
| rtl | the control logic `foyvane_ctrl`, its testbench, reset test and notes |
| flow | OpenROAD flow settings and constraints of the control logic |
| scripts | synthesis of the control logic, its Icarus and OpenROAD runs, the drawing of the core and its pictures, the merging of extracted fingers with their wiring resistance, the sizing tables, and the datasheet's Touchstone files and plots |
| benches | ngspice decks and their post scripts, the model's block decks, the sizing-table decks and the crossing configuration |
| foyvane | measurement code, the scikit-rf model and the production test |
| signoff | the sign-off configurations, the copy of the locked limits, and the pending list |
| tests | Python tests, the production-test cases and the planted faults |
| doc | the datasheet, the production test, the design review, the layouts of the drawn cells, the model, the sizing tables and the design failure notes |

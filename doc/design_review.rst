Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and it was reviewed again later on the plan and the specification alone. The first cut was reviewed a third time on its netlists, benches and one whole sign-off run (cases C1 to C6), and the drawn core a fourth time (cases D1 to D8). The ladder-section core was reviewed a fifth time (E1, E2, the reference state and lesser points), and the fixes are built. The production test and the code-step ratings were reviewed a sixth time (F1 to F5 and lesser points), and the fixes are built, with the misses and aims that remain listed. The table keeps each finding that held, with the run that covers it and the state of that run. Figures of R1 to R9 and S1 and S2 are from the schematic of the first cut, at the corner named; figures of C1 to C6 name their runs, and say whether the drawn core was in them.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Test or run, and status
   * - R1
     - Sections sized as if the varactor load were spread along the line give a 34 to 36 degree step, 146 to 188 ohm and an RMS error near 44 degrees.
     - high
     - Each section is sized from its exact ABCD matrix with the varactor as lumps at its ends.
     - ``section`` bench (Bloch phase and impedance at 59, 60.5 and 62 GHz) and the ``bloch`` test of the measurement code, then ``sparams``. Run and passed at tt: a 22.97 degree step at 60.5 GHz with 94 to 98 ohm before the final retune.
   * - R2
     - The varactor Q budgeted at tt. At ss_hot a Qmax of 4.7 gives a 9.9 dB spread and a 13.2 dB mean loss.
     - high
     - The varactor is measured at ss_hot first, and its budget is Qmax of 7 or more, Qmin of 15 or more and a ratio of 2 or more.
     - ``varactor`` bench at tt and ss_hot, then ``sparams`` at ss_hot. Run. Qmax 11.7 is met, and Qmin 13.6 and the ratio of 1.61 are missed (see the note on varactor Q). ``sparams`` at ss_hot meets the loss rows (12.18 dB mean, 3.29 dB spread).
   * - R3
     - A 50 fF swap quad at 48 ohm gives 3.4 to 4.0 dB and 6 dB of return loss, because section 7 cannot absorb its capacitance.
     - high
     - A 30 um quad whose node capacitance is the end of a matched pi.
     - ``swap_quad`` bench in both states, then ``sparams`` return loss at every corner. Run. The loss is missed against the budget (3.7 dB at tt, 4.5 dB at ss_hot, see the note on swap quad loss). The paths agree within 1e-13 degree. Return loss is met at every corner.
   * - R4
     - The step slope of +/-4.1 % across 59 to 62 GHz and the swap error were left out of the RMS budget, which reaches 11.4 to 13.1 degrees.
     - high
     - Cmax - Cmin within 6 % over the corners, swap within 0.5 degree, step centred from the cascade.
     - ``sparams`` at all five corners, worst of 59 to 62 GHz. Run and passed: 9.39 degrees at worst (ff_cold). Cmax - Cmin moves by -6.6 % at ss_hot, outside the 6 % budget, so the step is centred between ss_hot and ff_cold rather than at tt.
   * - R5
     - Detector distance budgeted at typical loss falls to 11 to 13 mV at ss_hot.
     - medium
     - Tap gain times conversion of 3.5 or more at ss_hot with the hybrid at its worst.
     - ``gilbert`` bench at every corner (4.88 at ss_hot with the routes of the floor plan), then ``selftest`` on the drawn core at every corner and over six mismatch samples at tt in CI: 42.8 mV at least (ss_hot), 116.4 mV at least over mismatch. Six samples at ss_hot by ``make selftest-ss-hot``, figure in the README. Run and passed.
   * - R6
     - On the disable edge the collectors discharge slowly through the detector pins, leaving 3.3 V collector to emitter at ff_cold.
     - high
     - Detector outputs isolated by series rppd, collectors held to ``vtest`` as it falls.
     - ``testbias`` bench at every corner with 10 pF leads, both edges of ``test_en`` whole (1.27 V at most, at ff_cold), and ``selftest`` with the tone present, the first 3 ns of the disable edge and 10 pF on every pin (``vce_max_v``): 1.36 V at most, at ff_cold. Run and passed. The voltage dips to -0.065 V at most on the enable edge, below the plan's 0 V floor, and that is listed; four attempts at the enable edge, none reaching 0 V, are in the note Tap collector-emitter voltage on the enable edge.
   * - R7
     - With ``vddio`` present and ``vdd`` absent the level shifter latch may come up on and draw about 9 mA.
     - medium
     - A weak pull towards off, so the shifter comes up off without ``vdd``.
     - ``testbias`` bench with ``vdd`` at 0 V and ``vddio`` ramped to 3.6 V. Run at every corner, and at the level shifter's crossing (ss, -40 C, 1.08 V core, 3.6 V rail) over six mismatch samples (``make crossings``): off each time, 0.1 uA at most. Run and passed.
   * - R8
     - A control at 1.32 V plus the line swing takes an sg13_lv device past 1.5 V at about -2 dBm.
     - medium
     - The compression bench prints the largest input at which every gate stays within 1.5 V.
     - ``compression`` bench (``gate_limit_dbm``) at every corner in CI, on the drawn core: the gate limit is -2.25 dBm at ff_cold (state 7), far below the 1 dB point (12.1 dBm there), so it sets the largest allowed input. Run.
   * - R9
     - The CI time estimate left out the mismatch runs of ``selftest``.
     - low
     - Estimate corrected.
     - Wall time of the whole CI run, in the README.
   * - S1
     - The four rows that the specification marks as extracted are judged on the schematic in a configuration of kind models, so a layout that lowers the varactor Q would pass unseen.
     - high
     - The drawn core (varactor, swap quad, driver) is extracted and simulated in ``sparams``, ``chain``, ``compression`` and ``selftest`` at every corner.
     - Built: ``signoff/foyvane.toml`` gives the three drawn cells their layouts and merged extractions, so ``signoff run`` simulates them and fails when an extraction is missing. The shifter rows miss on the drawn core at ss_hot (see C2) and stand on the pending list with their figures.
   * - S2
     - A varactor within its 6 % budget leaves the step from state 7 to state 8 about 12 degrees from 22.5 at ss_hot, which fails the ``function`` row while the RMS row passes.
     - high
     - Hold the 7 to 8 and 15 to 0 steps in the phase budget, and centre the step between the slowest and fastest corners.
     - ``chain`` prints the worst step including 7 to 8 and 15 to 0 at every corner. ``sparams`` at ss_hot showed the case (145.5 degrees for state 7 at 60 GHz, a 12.0 degree error), and the line was retuned by +1 % to centre the step. Run and passed after the retune: the worst step error is 7.24 degrees at ss_hot (the step from 7 to 8) and 6.45 degrees at ff_cold (15 to 0), against 11.25. The Cmax - Cmin spread itself stays at -6.6 % and is listed.
   * - C1
     - The ``chain`` bench measured the output against the input port node, which holds the reflected wave too, so each state's phase was off by the phase of 1 + S11 (7.24 degrees printed at ss_hot where S21 gave 10.97).
     - high
     - ``chain`` measures the output against the source's open-circuit voltage, as S21 does, and runs trapezoidal (Gear's damping moved the phases by about 3 degrees).
     - Known-answer test ``test_transmission_ignores_a_mismatched_port`` of the measurement code (the port node's phase moves, S21's does not): run and passed. ``chain`` against ``sparams`` state by state at tt at 60 GHz on the drawn core: within 1.05 degrees at a 0.5 ps step, so the step was halved to 0.25 ps, which moved no phase by more than 0.80 degree and brought the two within 0.25 degree (runs named in the README). Run and passed.
   * - C2
     - The kit's RF MOS model with its default ``pre_layout=1`` adds its own layout estimate, so the drawn varactor and quad could move the step and the loss by tens of percent.
     - high
     - Draw one varactor unit first and compare it with the schematic, then the bank, quad and driver; simulate their merged extractions in the shifter benches and re-centre the sections on them.
     - ``signoff run`` on ``signoff/varactor.toml``, ``swap_quad.toml`` and ``driver.toml`` (DRC, LVS, block bench at every corner): drawn and clean; the quad misses its 3.2 dB budget (4.92 dB at ss_hot, listed). Re-centred in three attempts (134, 137 and 140 pH, note Sections on the drawn core); with 134 pH the drawn core misses ``function`` (18.0 degrees at ss_hot), ``rms_phase_error`` (13.6 at ss_hot) and ``mean_insertion_loss`` (13.36 dB at ss_hot). Run and missed at that time. The cause was the sections' lumped loading and the bank's narrow fingers, mended under D1 and D2, after which all three rows are met.
   * - C3
     - Test-mode routes carried 2 to 5 fF of wire while the reference must cross the whole shifter; with real route loads the conversion at ss_hot fell from 3.99 to 1.49 and the I/Q distance to about 10 mV.
     - high
     - A floor plan (README) fixes every route; the reference crosses on a terminated 850 um differential line, the hybrid sits beside the Gilbert cells, routes are L-C ladders and the spiral model has its winding capacitance; taps and hybrid retuned with these loads.
     - ``gilbert`` bench with the routes at every corner: conversion 4.88 at ss_hot (12.5 at tt), hybrid 84.1 to 94.0 degrees. ``selftest`` on the drawn core at every corner and over mismatch: figures in the README. Run and passed.
   * - C4
     - The reference tap sits on the input node, so the test mode reads incident plus reflected wave and a state 6 degrees off can read as nearly perfect.
     - medium
     - The production test compares readings with the transistor-level test-mode readings of each corner, not 22.5 degrees times the state.
     - ``selftest`` prints, for every state, the test-mode phase beside S21 (``test_shift_deg_k``, ``s21_shift_deg_k``, ``test_against_s21_deg``) at every corner: run. The production test takes the simulated readings of every corner and mismatch sample at tt as its reference, and its cases are judged in ``tests/test_production.py``: run, results in the production-test document.
   * - C5
     - The level shifter was gated by ``test_en`` directly, so with ``vdd`` at 0 V and ``test_en`` high the test mode turned on (6.0 mA at tt).
     - medium
     - ``test_en`` passes a buffer on ``vdd`` before the level shifter, so without ``vdd`` both shifter inputs are at 0 V.
     - ``testbias`` bench, ``vdd`` at 0 V, ``test_en`` high and ``vddio`` ramped to 3.6 V, every corner: ``vtest`` 69 to 84 mV and at most 0.1 uA. Run and passed. At the level shifter's own crossing (ss, -40 C, 1.08 V core, 3.6 V rail) over six mismatch samples: 0.0004 uA at most.
   * - C6
     - One whole ``.ci/run`` took 65 minutes and 424 CPU minutes against the 30 minutes aimed at.
     - high
     - One kit device with ``m`` for each varactor array and quad unit, merged fingers in the extractions, the test mode ready in about 11 ns, 2.2 ns dwells, a 1 ps step shown by halving, only measured nodes saved, and KLU as the solver of the transients.
     - Whole ``.ci/run`` on a clean clone: 21.3 minutes and 143 CPU minutes, the slowest run 9.0 minutes (``selftest`` at ff_cold). Run and passed.
   * - D1
     - The drawn varactor's tuning rested on the RF card's charge-width offset: on 0.15 um fingers, each extracted as its own device, 77 % of Cmax - Cmin came from width that is not drawn, and the same four fingers tuned by 1.28, 0.54 or 0.21 fF depending on how the netlist wrote them.
     - high
     - A varactor unit of fingers 1.5 um wide at L = 0.15 um, 14 on each gate, each finger its own device in the schematic as in the extraction.
     - ``finger_width`` bench at every corner, a row of the project's own (``width_offset_share``, a third at most): 0.269 to 0.272. The kit's standard card with its default ``pre_layout=1`` tunes 16 such fingers by 18.72 fF against 19.19 fF on the RF card (single-device runs at tt, in the varactor layout note). ``varactor`` bench on the extracted unit at tt and ss_hot against the schematic, in the same note. Run and passed.
   * - D2
     - Each section carried its varactor as two lumps at its ends, one cell of 90 to 112 degrees near its Bragg cutoff, so the step grew 13 % from 59 to 62 GHz and no size met the step, RMS and loss rows together (18.0 degrees of step error and 13.36 dB at ss_hot on the drawn core).
     - high
     - Each section is a ladder of three T cells with a unit at every node on the section's control, 212 pH and 12.7 fF a side a section, sized from the cascade and centred between ss_hot and ff_cold on S21 at 60 GHz.
     - ``section`` bench prints each cell's Bloch phase at 59, 62 and 65 GHz, a row of the project's own (``cell_bloch_phase``, 55 degrees at most): 46.4 to 48.0 degrees. ``chain``, ``sparams`` and the model at every corner on the extracted core in the clean-clone run of ef80cae: step error 8.79 degrees, RMS error 7.17 degrees and mean loss 12.77 dB at worst (ss_hot), return loss 10.73 dB at worst. Run and passed.
   * - D3
     - The README's run-cost table had a header and no rows.
     - low
     - Table rewritten from the clean-clone run.
     - Read on the README after the rewrite.
   * - D4
     - The drawn core fed its RF currents through single via cuts and its extraction held capacitance only, so every extracted row left out the core's largest loss (about 20 dB of mean loss at tt with 9 ohm a cut).
     - high
     - Every drawn cell redrawn with via arrays and wide straps and buses. The drawing script computes each RF path's resistance from its cut counts and squares with the kit's typical values, and the merge script adds it to the signed-off netlist and says so in its header.
     - ``varactor``, ``swap_quad`` and ``driver`` configurations on the netlists with resistance at every corner, and every shifter bench on them: run and passed but for the quad's loss row (4.33 dB at ss_hot, pending). Magic's resistance extraction of the unit and the quad, finger by finger, outside CI: Qmax 14.01 and 12.96 at tt and ss_hot against 14.10 and 13.04, quad loss 3.56 and 4.37 dB against 3.49 and 4.33 dB. The wiring lowers the unit's Qmax by 17.4 % at tt (15 % aimed at) and adds 13.6 to 15.1 % to a quad device's on-resistance (10 % aimed at), both listed.
   * - D5
     - The production test accepted any part within the envelope of the simulated healthy parts plus 4 degrees or 4 % of scale, and that envelope held corners that miss the RMS row: a part with every step 13 % short passed, one varactor of section 5, 6 or 7 that does not switch passed, and any uniform extra loss passed.
     - high
     - Each state's S21 phase and relative loss are estimated from the readings by taking off the simulated offset of the test-mode phase and amplitude from S21, state by state. A state fails when its step, RMS contribution or loss spread, with the guard band of its estimate, misses the specification's row, and a part fails when its mean loss, read against the parts at the tester's temperature, exceeds 13 dB. The guard bands are half the range of each offset over the corners and mismatch samples.
     - Superseded by F1 to F3: the reference parts are now the ss, tt and ff corners at 27 C with their samples, the limits hold the drift to both ends, and every case is judged by its own S21. ``make production-cases`` on the circuits of 30817e1 and ``tests/test_production.py`` in CI: 53 cases, 6 false rejects and 4 escapes listed (F1 to F3). Run.
   * - D6
     - A code change kicked the line's common mode by up to 0.24 V at ff_cold, and varactor gates whose control had not yet moved stood up to 1.53 V from it with no tone (1.67 V with a 0.10 dBm tone), because the common mode returned only through the port inductors.
     - medium
     - A centre-tapped spiral tuned to 60 GHz (``cm_return``) at the joint of sections 4 and 5 returns the common mode through a quarter of its inductance while the differential line sees an open tank. It costs 0.04 dB of mean loss at ss_hot. More tanks or a centre-tapped port were tried and cost more loss for the gain (note Line common mode on a code change). The largest allowed input is lowered to -6 dBm.
     - ``code_step`` bench, now stepping codes 3, 12, 3, 4, 11, 4, 3, 11, 12 and reading the quad devices on their own gates (F5). A row of the project's own (``code_step_gate``, 1.5 V at most), at ff_cold and ff_hot in CI with the restated -7.5 dBm input at the worst tone phase; figures in the README. Run and passed.
   * - D7
     - With ``vddio`` up, removing ``vdd`` while the test mode was on left ``vtest`` at 3.26 V and 6 mA flowing, because the weak pull towards off could not overcome the latch.
     - medium
     - A sense of ``vdd`` in the ``vddio`` domain forces the latch off through a 2/0.45 um sg13_hv NMOS. Its pull-up conducts only while the test mode is on, so it draws no current with the test mode off.
     - ``testbias`` bench at every corner, ``vdd`` and ``test_en`` ramped to 0 V over 50 ns with the test mode on, in the clean-clone run of fe63b7c: ``vtest`` under 0.1 V within 45.6 to 54.5 ns, and 0.0069 to 0.11 uA after it (the most at ff_hot, as with the test mode off), a row of the project's own (``testmode_off_after_vdd_loss``, 1 uA at most). Run and passed. At the level shifter's crossing (ss, -40 C, 1.08 V core, 3.6 V rail) over six mismatch samples, outside CI (``benches/crossings.toml``, row ``shifter_off_after_vdd_loss``): 41.4 to 41.8 ns and 0.0076 uA at most. Run and passed.
   * - D8
     - A large code change drew up to 37 mA from ``vdd`` in about 0.1 ns at ff_cold, with no decoupling in the IP.
     - low
     - Nine decoupling cells (``decap``), one beside each driver, each an sg13_lv PMOS of 2400 um² of gate (about 300 pF together), sized for 1.5 % of droop on the largest change.
     - ``drivers`` bench at every corner, supply through 1 nH and 1 ohm, in the clean-clone run of fe63b7c: on the largest change (8 to 7) the pin's peak current is 6.0 to 7.8 mA against 14.6 to 32.5 mA without the cells, the charge 4.4 to 5.7 pC and the droop of the drivers' rail 19.7 mV at most. The decoupling leaks 0.3 to 20 uA. Both are in the datasheet. The slowest control edge into the bench's 370 fF loads is 106.0 ps at ss_hot against the plan's 100 ps (104.7 ps before the change), listed. Run, the edge budget missed.
   * - E1
     - Every resistance of the RF path kept its 27 C value at 125 C. The wiring that the drawing script computes went into the merged netlists without the temperature coefficient of the kit's parasitic resistor model (TC1 = 0.00353), and with it the mean loss at ss_hot was 13.07 dB against 13 dB.
     - high
     - The merge script writes every computed wiring resistor with ``tc1=0.00353`` (nominal 27 C, metal and cuts alike) and says so in the netlist's header. The varactor unit is redrawn with 16 fingers of 1.25 um a gate instead of 14 of 1.5 um, which keeps its tuning and raises its Qmax at ss_hot from 12.39 to 13.15, because the RF card's gate loss of a finger grows with the square of its width. Five other attempts (more Via1 cuts, more poly contacts and wider straps, a Metal3 gate bus, wider quad stubs, a larger port capacitor) gave back less or cost the step (note Mean loss with the wiring at temperature). The port inductors, given their winding capacitance, are 400 pH, which costs 0.03 dB less than 600 pH. The line's spiral Q stays 15 at every corner, as the specification gives it, and the datasheet gives the model's loss for a spiral whose Q falls with temperature.
     - ``tests/test_merge_fingers.py`` checks that every ``Rwire`` line carries the coefficient. ``sparams`` at every corner on the merged netlists, in the clean-clone run of 5f0f30a: mean loss 12.91 dB at ss_hot, 11.20 to 12.21 dB at the other corners. The 12.6 dB aimed at is missed by 0.31 dB. ``model`` at ss_hot with the spirals at Q = 12.80 (TopMetal2 at the square root of its resistivity at 125 C): 13.75 dB. Run and passed.
   * - E2
     - The largest allowed input was read on the section ends, where no varactor sits, and under Gear integration, which damps a 60 GHz tone: the gate limit read 0.12 dBm at ff_hot where the inner nodes under the trapezoidal rule give -0.31 dBm.
     - medium
     - The ``compression`` bench runs trapezoidal and reads every varactor unit on its own ladder node against its control, every quad gate against the quad's nodes and every driver, by the node list that the ``code_step`` bench uses. Its post script reads the varactor instances from the netlist that was run and fails when a gate node of one is missing from the list.
     - ``tests/test_gates.py`` builds the foyvane level from the project's netlists and checks that every varactor gate is on the list, and that a fourth ladder cell in every section is found missing. ``compression`` at every corner in the clean-clone run of 5f0f30a: gate limit -0.28 to 7.01 dBm with a line state held, above the code-change limit of -5.47 dBm at ff_cold, which sets the largest allowed input of -6 dBm. Run and passed.
   * - E3
     - The RMS error was taken against a state with no section on, so it grew with the number of sections on and reached 7.15 degrees at ss_hot (59 to 62 GHz) and 13.58 degrees across 55 to 65 GHz, missing the stretch row.
     - design change
     - ``foyvane_ctrl`` drives line state (code + 4) mod 16, with the offset once in the RTL (``REFERENCE``) and once in Python (``foyvane.measure.REFERENCE_STATE``). Every bench and script that maps codes to line states goes through it: the RTL bench, ``chain``, ``code_step``, ``compression``, ``drivers``, the model and its pointing error, the production cases, the Touchstone names and the datasheet's state table.
     - ``logic`` bench with the offset in its expected outputs, and a test of the mapping in ``tests/test_measure.py``. ``sparams`` at every corner in the clean-clone run of 5f0f30a: RMS error 4.10 degrees at worst from 59 to 62 GHz and 7.69 degrees from 55 to 65 GHz, which meets the stretch row at every corner. The worst adjacent step (9.57 degrees) does not depend on the reference, since the same pairs of line states stay adjacent. The array's pointing error is computed on codes, so it does, and it is 0.84 degrees at worst. Run and passed.
   * - E4
     - Lesser points: the port inductors carried no winding capacitance, the varactor cell's comment gave 16 fingers where it had 14, the ``gilbert`` bench ran under Gear, and the time-step checks of ``chain`` and ``selftest`` were older than the ladder sections.
     - low
     - The port spirals carry 8 fF/nH. The comment is corrected. The ``gilbert`` bench runs trapezoidal: at tt Gear had turned the hybrid by 0.7 degree and taken 0.9 % off the conversion.
     - ``gilbert`` at every corner under the trapezoidal rule on commit 748695c (README). ``chain`` at 0.5 and 0.25 ps and ``selftest`` at 1 and 0.5 ps on the ladder sections at tt, in the README's accuracy table. Run.
   * - F1
     - The mean-loss check could not tell loss from the detectors' conversion, which moves about 5 dB with process at 27 C, so a healthy ss part read as 14 to 16 dB and an ff part could hide 2 dB of extra loss.
     - high
     - The mean loss is printed with its band and not judged until a reading on the part cancels the conversion, and ``signoff/pending`` lists it (``production_mean_loss``).
     - ``make production-cases`` on the circuits of 30817e1: conversion 58.87 to 64.83 dB over the 21 parts at 27 C. Every healthy part of every process passes. The three lossy lines and one ss sample (13.01 dB at 125 C) miss only the mean loss row and pass, listed as escapes. Run, pending.
   * - F2
     - The test was taken at 27 C, but its limits held no drift to the temperature ends, and its healthy references and cases were parts at -40 C and 125 C.
     - high
     - Reference parts are the ss, tt and ff corners at 27 C with six samples each (``benches/production.toml``). Each part's estimates are moved by every process's drift from 27 C to -40 C and to 125 C, and every row is held at 27 C and at each drift. Each case's expected verdict is its own ``sparams`` at its process at the three temperatures, and misses are listed as false rejects and escapes apart.
     - ``make production-cases`` and ``tests/test_production.py`` in CI, which prints both lists and the windows code by code: the step grows by 4.5 to 5.5 degrees towards 125 C, so the half-turn windows are -7.2 to +4.3 degrees at 27 C. Stuck sections, stuck swaps, the short step and the stuck unit on an ss part (14.85 degrees at 125 C) fail. Four stuck units at tt that meet every row fail, listed as false rejects. The stuck unit on an ff part has no readings (pending ``production_unsolved``). Run.
   * - F3
     - The test mode's own error was as large as the step's margin: detector imbalance, and an amplitude-to-phase conversion of 1.0 to 2.8 degrees a dB that turned the 3 dB jump at the half-turn steps into a phase error that moved with process.
     - high
     - Each part's I/Q imbalance is taken out of its own 16 readings by whitening. Each Gilbert RF pair has its tail split with 151 ohm between the emitters, which keeps the RF pair from detuning the output tap's tank (note Detector linearity).
     - ``detector`` bench at ss_27, tt and ff_27: -0.39, -0.31 and -0.18 degree a dB against 0.5 aimed at, met. Compression at 60 mV 2.86 to 4.40 dB against 0.2 dB aimed at, missed and listed (``detector_compression``). Step guard bands after the correction 0.55 to 1.50 degrees (1.77 to 3.52 before), in the production-test manual. A ``selftest`` run at ss_27 with every dwell doubled moved every step by 0.10 degree at most, so the readings settle. ``gilbert`` at ss_hot gives a conversion of 4.61 (3.5 at least) and ``make selftest-ss-hot`` a least I/Q distance of 34.49 mV over six samples. Run.
   * - F4
     - The half-turn steps were not centred over the corners: 9.57 degrees at ss_hot against 5.92 at ff_cold, 1.68 degrees of margin.
     - medium
     - Each section's line is 216 pH instead of 212 pH. Longer lines and the port and quad matching were tried against the mean loss at ss_hot (note Half-turn step against the mean loss).
     - ``chain`` at ss_hot and ff_cold on commit d91b43c: 8.006 and 7.655 degrees, within 0.35 degree of each other, against 8.0 aimed at (missed by 0.006). ``sparams`` at every corner: mean loss 12.997 dB at ss_hot, every row met; figures of the clean-clone run in the README. Run and passed.
   * - F5
     - The largest allowed input held 0.14 dB of margin, not 0.53: the tone's phase against the code edge was not swept, the quad gates were read outside their gate resistors, and the changes 3 to 12 and 11 to 4 were not stepped.
     - medium
     - ``code_step`` steps every largest change and reads each quad device on its own gate. ``make tone-sweep`` turns the tone through a period at ff_cold and ff_hot, and the CI deck holds the worst phase, 90 degrees. The largest allowed input is restated as -7.5 dBm from the band edges.
     - Outside CI: limit -5.75 dBm at 90 degrees at 60 GHz and -6.59 dBm at 55 GHz at ff_cold, so -7.5 dBm keeps 0.91 dB; in the datasheet. Only part of the period was run at the band edges, only ff_cold there, and no mismatch. ``code_step`` at ff_cold and ff_hot in CI. Run and passed.
   * - G1
     - The datasheet gave the noise figure as the loss at every corner, which holds only at 290 K.
     - low
     - The row names 290 K and gives 1 + (L - 1) T / 290.
     - Documents only; no run.
   * - G2
     - Fast resistors at ss, 1.08 V, 125 C lowered the quad's gate feeds and gave 13.065 dB mean loss.
     - medium
     - Gate feeds of 9.3 kohm.
     - ``sparams`` of ``benches/crossings.toml``: 12.951 dB at worst. Run and passed.

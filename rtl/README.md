# Control logic

`foyvane_ctrl` turns the 4-bit state into the seven section controls and the two swap controls. The state is `code` while `test_en` is low. While `test_en` is high it is a 4-bit counter, which is cleared asynchronously by `rst_n` low and advances on every rising edge of `strobe` (50 MHz at most). The path from `code` to the outputs is combinational and must settle within 2 ns.

The state drives the line state `line` = (state + 4) mod 16, so that state 0 has four sections on and every state is measured from the middle of the line's delay range. The offset is the parameter `REFERENCE` and appears nowhere else in the RTL. The Python package holds the same offset once, as `foyvane.measure.REFERENCE_STATE`.

Each output drives one `driver` cell, a plain CMOS inverter whose output is the control line, so the outputs are active low. Control line k+1 is at `vdd` when `line[2:0]` is above k (k = 0 to 6), `swap` is at `vdd` when `line[3]` is high, and `swap_b` is at `vdd` when it is low.

| State | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| Line state | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 13 | 14 | 15 | 0 | 1 | 2 | 3 |
| Sections on | 4 | 5 | 6 | 7 | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 0 | 1 | 2 | 3 |
| Swap | straight | straight | straight | straight | crossed | crossed | crossed | crossed | crossed | crossed | crossed | crossed | straight | straight | straight | straight |

| Port | Direction | Function |
|---|---|---|
| code[3:0] | in | state outside test mode |
| test_en | in | selects the counter as the state, active high |
| strobe | in | advances the counter on its rising edge |
| rst_n | in | clears the counter, active low |
| therm_n[6:0] | out | therm_n[k] is low when line[2:0] is above k |
| swap_n | out | inverse of line[3] |
| swap_b_n | out | equal to line[3] |

## Netlist

The netlist is built with `scripts/synth_ctrl.sh`, which writes `build/ctrl/foyvane_ctrl.spice`. Yosys maps the design onto sg13g2_stdcell with the typical Liberty file (1.20 V, 25 C) and writes it with `write_spice`. Every output ends in a `sg13g2_buf_16`, because a smaller cell cannot drive the driver gate fast enough for a 100 ps control edge at ss_hot.

The instances follow the port order of the kit's SPICE subcircuits. Benches include the netlist with `.include $ROOT/build/ctrl/foyvane_ctrl.spice` and take the standard cells from the PDK. The subcircuit ports are in this order:

| Position | Port | Signal |
|---|---|---|
| 1 to 4 | code.0 to code.3 | code[0] to code[3] |
| 5 | test_en | test_en |
| 6 | strobe | strobe |
| 7 | rst_n | rst_n |
| 8 to 14 | therm_n.0 to therm_n.6 | therm_n[0] to therm_n[6] |
| 15 | swap_n | swap_n |
| 16 | swap_b_n | swap_b_n |
| 17 | vdd | core supply |
| 18 | vss | ground |

The netlist holds 34 cells with an area of 826 um2: four `sg13g2_dfrbpq_1` flip-flops, 21 logic cells, among them the adder of the offset, and nine `sg13g2_buf_16`.

## Testbenches

Two self-checking testbenches run the RTL in Icarus Verilog (`iverilog -g2012`). `scripts/logic.sh` compiles and runs both and prints their figures. It exits with an error when a compile or a simulation fails or a figure is missing, and it writes its logs to `build/logic` when run alone. It is the `logic` bench of `signoff/foyvane.toml`, whose rows `logic_bench` and `logic_reset` allow no failure and no unknown output. Both testbenches include `foyvane_ctrl_harness.svh`, which declares the ports, instantiates `foyvane_ctrl` and holds the 50 MHz strobe task.

`foyvane_ctrl_tb` compares the nine outputs 2 ns after every input change with a table of the eight thermometer patterns and the two swap levels, indexed by the line state four above the state, and `failures` counts every output bit that differs or is unknown. Its 99 checks cover:

- every code outside test mode, ascending and descending
- the counter from reset through its wrap from 15 to 0 and on to 2, after each rising and each falling edge of a 50 MHz strobe
- every code in test mode, which must leave the outputs at the count
- `test_en` falling and rising again, with the count held while `strobe` is idle
- strobe edges while `test_en` is low, which advance the counter
- `rst_n` low without a strobe edge, strobe edges during reset, and a reset while `test_en` is low

`foyvane_ctrl_reset_tb` drives every input to a known level and pulls `rst_n` low after time zero, to avoid a race with the flip-flops at start-up. It samples the outputs during reset, after the release in both modes and over 17 strobe edges in test mode, and `unknown_outputs` counts the output bits that are x or z in its 38 samples.

The counter advances on every rising edge of `strobe`, with `test_en` high or low, so a test sequence clears it with `rst_n` before its first strobe edge.

| Figure | Row | Limit | Result |
|---|---|---|---|
| failures | logic_bench | 0 | 0 |
| unknown_outputs | logic_reset | 0 | 0 |

The results are from the RTL in Icarus Verilog 13.0, run with `signoff sim signoff/foyvane.toml logic --out build/signoff/logic` in under one CPU second. The synthesised netlist is not simulated at gate level here, and it is exercised at transistor level by the `drivers` bench below.

The fault `sync_counter_reset` in `tests/faults` leaves `rst_n` out of the counter's event list. `signoff run signoff/foyvane.toml --only faults` catches it through `logic_reset`, with 180 unknown outputs (the same copy gives 518 failures).

## Results

The `drivers` bench runs the transistor-level netlist with nine `driver` cells, each loaded by a capacitor equal to the largest small-signal capacitance of its load plus 20 fF of wire (370 fF on a section control and 147 fF on a swap control), and nine `decap` cells on the drivers' rail. The rail comes from the supply through 1 nH of bond wire and package and 1 ohm of on-chip wiring. The inputs are driven through 1 kohm with 50 ps edges. The code is stepped through 12, 3, 4, 3, 11, 12, 1, 6 and 15 (line states 0, 7, 8, 7, 15, 0, 5, 10 and 3), then the counter is cleared and stepped by four strobe edges in test mode (line states 4 to 8), and the code is changed during test mode to check that it is ignored. `edge_ps` is the slowest 10 to 90 % edge of any control over the four largest changes (line states 0 to 7, 7 to 8, 8 to 7 and 15 to 0), `delay_ns` the longest delay from a code input to a control at half supply, and `decode_errors` the number of control levels outside 10 % of the expected rail at 16 sample times. `peak_current_ma` is the largest current drawn from the supply pin, `switch_charge_pc` the largest charge that the logic and drivers draw over one change, and `rail_droop_mv` the largest droop of their rail, all over the four largest changes, of which line state 8 to 7 (code 4 to 3) is the largest at every corner.

| Corner | edge_ps | delay_ns | decode_errors | peak_current_ma | switch_charge_pc | rail_droop_mv |
|---|---|---|---|---|---|---|
| tt | 69.4 | 0.72 | 0 | 6.7 | 4.97 | 16.3 |
| ss_cold | 96.5 | 1.14 | 0 | 5.8 | 4.43 | 12.8 |
| ss_hot | 106.7 | 1.11 | 0 | 5.8 | 4.42 | 13.2 |
| ff_cold | 47.4 | 0.48 | 0 | 7.5 | 5.55 | 19.0 |
| ff_hot | 59.5 | 0.51 | 0 | 7.8 | 5.69 | 19.5 |

The slowest edge misses the plan's 100 ps at ss_hot (104.7 ps with an ideal supply, no decoupling and the earlier varactor), and stands on the pending list. The longest delay from `code` to a control is 0.07 to 0.18 ns longer than in the earlier run, which had no adder of the offset in its path.

The drivers are simulated from their merged extraction and the logic from its synthesised netlist, in the clean-clone run named in the project's README. `decode_errors` is a row of the project's own there.

## Flow

`scripts/flow.sh` takes `foyvane_ctrl` through the PDK's stock OpenROAD-flow-scripts flow (platform `ihp-sg13g2`) with the settings in `flow/config.mk`, and writes every run-time file and result under `build/flow`. The routed layout is then timed in one OpenROAD session for each Liberty corner, with the extracted parasitics of the flow's last step, and the script prints `setup_slack_ns`, `hold_slack_ns` (the worse of the two corners) and `route_violations`, beside the slack at each corner. It exits with an error when the flow fails or a figure cannot be read. It is the `flow` bench of `signoff/foyvane.toml`. The flow synthesizes its own netlist, so the layout is not the netlist that the benches simulate.

The die is 110 um square with a core of 70 um square at (20, 20), 17 rows. The core is as small as the stock power grid allows, a ring on TopMetal1 and TopMetal2 with straps at a 75.6 um pitch, and a narrower core stops the grid generator (PDN-0185). Routing tracks are laid at 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the grid of the cells, with a global routing adjustment of 0.3. The core is filled with `sg13g2_fill_1` and `sg13g2_fill_2` only, because decap cells placed after routing are not clean.

The flow repairs at both corners (`CORNERS = slow fast`) with 0.05 ns of setup and hold margin. Clock tree repair is skipped in the flow's own step, and `flow/post_cts.tcl` reads the constraints again with the tree built, then repairs timing and legalizes. The tree takes clusters of at most 8 sinks, within the fanout limit of the Liberty files, and buffers every 100 um.

| Constraint | Value | Objects |
|---|---|---|
| clock | 20 ns | strobe |
| set_max_delay | 2 ns | code and test_en to every output |
| set_max_delay | 2 ns | strobe to every output, clock tree included |
| set_max_delay | 2 ns, without clock latency, no hold check | rst_n |
| set_timing_derate | 0.95 early, 1.05 late | cells and nets |
| set_driving_cell | sg13g2_buf_4 | inputs |
| set_load | 125 fF | outputs |
| set_max_transition | 0.1 ns | outputs |

The 2 ns is set by `set_max_delay` and not by input and output delays, because `code` and `test_en` are not timed to `strobe`. `check_setup` therefore lists every data port as missing an input or output delay, which is expected. `rst_n` is released while `strobe` is idle, so only its delay to the registers is bounded.

The load is the gate of one `driver` (115 fF, from its gate charge over a 1.08 V step at ss and 125 C) and 10 fF of wire. The outputs are not sized for it by the flow. A limit on output ports is reported but never repaired. A slew limit on the whole design brings them only to `sg13g2_buf_8` at 0.15 ns, leaves violations on inner nets at 0.1 ns and makes `repair_design` crash at 0.09 ns. In a transient of the driver schematic alone at ss, 1.08 V and 125 C into 285 fF, a `sg13g2_buf_8` ahead of it gave a 101 ps control edge and a `sg13g2_buf_16` gave 81 ps, against the 100 ps budget. `flow/output_stage.tcl` therefore replaces the port buffer of every output by a `sg13g2_buf_16` after global placement and marks it dont_touch, as in the SPICE netlist. The 0.1 ns limit on the outputs stays in the constraints as a check. That transient is not kept in the project.

The results below are from the `flow` bench of the clean-clone CI run named in the project's README (commit 5f0f30a), timed on the routed layout with its extracted parasitics. One run takes 1.2 CPU minutes.

| Corner | Liberty | setup_slack_ns | hold_slack_ns |
|---|---|---|---|
| slow | 1.08 V, 125 C | 0.397 | 0.408 |
| fast | 1.32 V, -40 C | 1.316 | 0.171 |

The detailed router leaves no violation. The cell counts, paths and output edges below were read on the layout of the logic before the offset was added, and were not read again: it held 47 cells with an area of 938 um2 (21 % of the core), four flip-flops, 24 logic cells, nine `sg13g2_buf_16` at the outputs, six input buffers, three clock buffers and one dummy clock load. Its worst setup path ran from the counter to `therm_n[4]` in 1.49 ns at the slow corner, the longest path from `code` took 1.22 ns, and the outputs switched in 64 to 70 ps (20 to 80 %) at the slow corner. The slack above, 0.112 ns less at the slow corner than then, is from the present logic.

current_design foyvane_ctrl

# strobe at 50 MHz
create_clock -name strobe -period 20 [get_ports strobe]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# one driver gate (115 fF from its gate charge at ss_hot) and 10 fF of wire. the output
# slew limit keeps the control edge within its budget at ss_hot. the flow does not repair
# a limit on ports, so it is only reported, and the output stage is fixed instead.
set_load 0.125 [all_outputs]
set_max_transition 0.1 [all_outputs]

# the state reaches the controls within 2 ns, from code and test_en and from strobe
set_max_delay 2.0 -from [get_ports {code[*] test_en}] -to [all_outputs]
set_max_delay 2.0 -from [get_clocks strobe] -to [all_outputs]

# rst_n is released while strobe is idle, so its delay is bounded and it has no hold check
set_max_delay 2.0 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

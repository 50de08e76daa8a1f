.include shifter.spice
.include selftest.spice
.include $ROOT/build/ctrl/foyvane_ctrl.spice

.subckt foyvane rfin_p rfin_n rfout_p rfout_n code0 code1 code2 code3 test_en strobe rst_n
+ det_i_p det_i_n det_q_p det_q_n vdd vddio vss
xpin rfin_p rfin_n inp inn vss port
xshift inp inn outp outn c1 c2 c3 c4 c5 c6 c7 swap swap_b vss shifter
xpout rfout_p rfout_n outp outn vss port

* test mode, tapping both ports
xtest inp inn outp outn test_en vdd vddio det_i_p det_i_n det_q_p det_q_n vss selftest

* decode and drivers
xctrl code0 code1 code2 code3 test_en strobe rst_n t1 t2 t3 t4 t5 t6 t7 swap_n swap_b_n vdd vss foyvane_ctrl
xd1 t1 c1 vdd vss driver
xd2 t2 c2 vdd vss driver
xd3 t3 c3 vdd vss driver
xd4 t4 c4 vdd vss driver
xd5 t5 c5 vdd vss driver
xd6 t6 c6 vdd vss driver
xd7 t7 c7 vdd vss driver
xd8 swap_n swap vdd vss driver
xd9 swap_b_n swap_b vdd vss driver

* control wires, about 150 um each
cw1 c1 0 20f
cw2 c2 0 20f
cw3 c3 0 20f
cw4 c4 0 20f
cw5 c5 0 20f
cw6 c6 0 20f
cw7 c7 0 20f
cw8 swap 0 20f
cw9 swap_b 0 20f

* decoupling, one cell beside each driver
xdc1 vdd vss decap
xdc2 vdd vss decap
xdc3 vdd vss decap
xdc4 vdd vss decap
xdc5 vdd vss decap
xdc6 vdd vss decap
xdc7 vdd vss decap
xdc8 vdd vss decap
xdc9 vdd vss decap
.ends foyvane

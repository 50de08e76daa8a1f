testbias: vddio ramped without vdd, then test_en on and off

* supplies
* vddio rises to 3.6 v with the core rail absent, then settles at the corner value
vio vddio 0 pwl(0 0 100n 3.6 300n 3.6 320n {vddio})
vcore vdd 0 pwl(0 0 400n 0 450n {vdd})

* test_en from a core-rail driver, 100 ps edges, held on until the tester leads are charged
ven enable_source 0 pwl(0 0 500n 0 500.1n {vdd} 4.5u {vdd} 4.5001u 0)
ren enable_source test_en 200

* bias with its loads, metered on vtest
xbias test_en vdd vddio vtest nbias off 0 testbias
vmeter vtest load 0
xtap_in inp inn ref_p ref_n load nbias 0 tap
xtap_out outp outn rf_p rf_n load nbias 0 tap
xhybrid ref_p ref_n lo_i_p lo_i_n lo_q_p lo_q_n load 0 hybrid
xgilbert_i lo_i_p lo_i_n rf_p rf_n det_i_p det_i_n load nbias off 0 gilbert
xgilbert_q lo_q_p lo_q_n rf_p rf_n det_q_p det_q_n load nbias off 0 gilbert

* quiet line, 50 ohm a side
rip inp 0 50
rin inn 0 50
rop outp 0 50
ron outn 0 50

* tester leads
cdip det_i_p 0 10p
cdin det_i_n 0 10p
cdqp det_q_p 0 10p
cdqn det_q_n 0 10p

.control
save v(vtest) v(nbias) i(vio) i(vmeter) v(ref_p) v(rf_p)
+ v(xtap_in.lower_p) v(xtap_in.emitter) v(xtap_out.lower_p) v(xtap_out.emitter)
+ v(xgilbert_i.out_p) v(xgilbert_i.out_n) v(xgilbert_i.node_a) v(xgilbert_i.node_b) v(xgilbert_i.tail)
+ v(xgilbert_q.out_p) v(xgilbert_q.node_a) v(xgilbert_q.tail)
tran 50p 4.7u 0 2n

let isupply = -i(vio)
let ibias = -i(vio) - i(vmeter)

* vdd absent
meas tran m_ramp_vtest max v(vtest) from=0 to=400n
meas tran m_ramp_current avg isupply from=340n to=400n
meas tran m_ramp_peak max isupply from=0 to=400n

* test_en high
meas tran m_vtest_on avg v(vtest) from=4.4u to=4.5u
meas tran m_bias_current avg ibias from=4.4u to=4.5u
meas tran m_test_current avg isupply from=4.4u to=4.5u
let vtest_edge = 0.9 * m_vtest_on
meas tran m_enable when v(vtest)=vtest_edge rise=1 from=500n

* test_en low again
meas tran m_vtest_off max v(vtest) from=4.65u to=4.7u
meas tran m_off_current avg isupply from=4.65u to=4.7u
meas tran m_disable when v(vtest)=0.1 fall=1 from=4.5u

* collector to emitter, every npn13G2 of the taps and one gilbert, whole run
let vce_tap_in_pair = v(xtap_in.lower_p) - v(xtap_in.emitter)
let vce_tap_in_cascode = v(ref_p) - v(xtap_in.lower_p)
let vce_tap_out_pair = v(xtap_out.lower_p) - v(xtap_out.emitter)
let vce_tap_out_cascode = v(rf_p) - v(xtap_out.lower_p)
let vce_quad_a = v(xgilbert_i.out_p) - v(xgilbert_i.node_a)
let vce_quad_b = v(xgilbert_i.out_n) - v(xgilbert_i.node_b)
let vce_pair = v(xgilbert_i.node_a) - v(xgilbert_i.tail)
let vce_q_quad = v(xgilbert_q.out_p) - v(xgilbert_q.node_a)
let vce_q_pair = v(xgilbert_q.node_a) - v(xgilbert_q.tail)
meas tran m_vce1 max vce_tap_in_pair
meas tran m_vce2 max vce_tap_in_cascode
meas tran m_vce3 max vce_tap_out_pair
meas tran m_vce4 max vce_tap_out_cascode
meas tran m_vce5 max vce_quad_a
meas tran m_vce6 max vce_quad_b
meas tran m_vce7 max vce_pair
meas tran m_vce8 max vce_q_quad
meas tran m_vce9 max vce_q_pair
compose vce_each values $&m_vce1 $&m_vce2 $&m_vce3 $&m_vce4 $&m_vce5 $&m_vce6 $&m_vce7 $&m_vce8 $&m_vce9
let vce_all = vecmax(vce_each)

let ramp_vtest_mv = 1e3 * m_ramp_vtest
let ramp_current_ua = 1e6 * m_ramp_current
let ramp_peak_ua = 1e6 * m_ramp_peak
let vtest_on_v = m_vtest_on
let on_current_ma = 1e3 * m_bias_current
let test_current_ma = 1e3 * m_test_current
let enable_ns = 1e9 * (m_enable - 500n)
let vtest_off_mv = 1e3 * m_vtest_off
let off_current_ua = 1e6 * m_off_current
let disable_ns = 1e9 * (m_disable - 4.5u)
let vce_max_v = vce_all
echo "ramp_vtest_mv = $&ramp_vtest_mv"
echo "ramp_current_ua = $&ramp_current_ua"
echo "ramp_peak_ua = $&ramp_peak_ua"
echo "vtest_on_v = $&vtest_on_v"
echo "on_current_ma = $&on_current_ma"
echo "test_current_ma = $&test_current_ma"
echo "enable_ns = $&enable_ns"
echo "vtest_off_mv = $&vtest_off_mv"
echo "off_current_ua = $&off_current_ua"
echo "disable_ns = $&disable_ns"
echo "vce_max_v = $&vce_max_v"
.endc
.end

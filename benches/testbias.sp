testbias: vddio ramped without vdd and test_en high, test_en on and off, then vdd removed with the test mode on

* supplies
* vddio rises to 3.6 v with the core rail absent, then settles at the corner value
vio vddio 0 pwl(0 0 100n 3.6 300n 3.6 320n {vddio})
vcore vdd 0 pwl(0 0 400n 0 450n {vdd} 4.85u {vdd} 4.9u 0)

* test_en from a core-rail driver, 100 ps edges. It is held high through the ramp while
* vdd is absent, then low until vdd is up, then on until the tester leads are charged.
* It comes on again and falls with vdd when the core rail is removed.
ven enable_source 0 pwl(0 {vdd} 200n {vdd} 200.1n 0 500n 0 500.1n {vdd} 4.5u {vdd} 4.5001u 0
+ 4.75u 0 4.7501u {vdd} 4.85u {vdd} 4.9u 0)
ren enable_source test_en 200

* the test mode as placed in selftest, metered on vtest
xbias test_en vdd vddio vtest nbias off 0 testbias
xbias_route vtest nbias off 0 bias_route length=950
vmeter vtest load 0
xtap_in inp inn ref_p ref_n load nbias off 0 tap
xtap_out outp outn rf_p rf_n load nbias off 0 tap
xreference ref_p ref_n ref_end_p ref_end_n load 0 reference_line length=850
xhybrid ref_end_p ref_end_n lo_i_p lo_i_n lo_q_p lo_q_n load 0 hybrid
xrf_route rf_p rf_n rf_end_p rf_end_n 0 route length=60
xlo_i_route lo_i_p lo_i_n lo_i_end_p lo_i_end_n 0 route length=50
xlo_q_route lo_q_p lo_q_n lo_q_end_p lo_q_end_n 0 route length=50
xgilbert_i lo_i_end_p lo_i_end_n rf_end_p rf_end_n det_i_p det_i_n load nbias off 0 gilbert
xgilbert_q lo_q_end_p lo_q_end_n rf_end_p rf_end_n det_q_p det_q_n load nbias off 0 gilbert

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
save v(vtest) v(nbias) i(vio) i(vmeter) v(ref_p) v(ref_n) v(rf_p) v(rf_n)
+ v(xtap_in.lower_p) v(xtap_in.lower_n) v(xtap_in.emitter) v(xtap_in.cascode_bias) v(xtap_in.diode_low)
+ v(xtap_out.lower_p) v(xtap_out.lower_n) v(xtap_out.emitter) v(xtap_out.cascode_bias) v(xtap_out.diode_low)
+ v(xgilbert_i.out_p) v(xgilbert_i.out_n) v(xgilbert_i.node_a) v(xgilbert_i.node_b) v(xgilbert_i.tail) v(xgilbert_i.tail_b)
+ v(xgilbert_i.quad_bias) v(xgilbert_i.diode_low)
+ v(xgilbert_q.out_p) v(xgilbert_q.out_n) v(xgilbert_q.node_a) v(xgilbert_q.node_b) v(xgilbert_q.tail) v(xgilbert_q.tail_b)
+ v(xgilbert_q.quad_bias) v(xgilbert_q.diode_low)
+ v(xbias.reference) v(xbias.widlar) v(xbias.degeneration)
tran 50p 5.15u 0 2n

let isupply = -i(vio)
let ibias = -i(vio) - i(vmeter)

* vdd absent, test_en high, then low
meas tran m_absent_vtest max v(vtest) from=0 to=200n
meas tran m_absent_current avg isupply from=150n to=200n
meas tran m_absent_peak max isupply from=0 to=200n
meas tran m_ramp_vtest max v(vtest) from=200n to=400n
meas tran m_ramp_current avg isupply from=340n to=400n

* test_en high
meas tran m_vtest_on avg v(vtest) from=4.4u to=4.5u
meas tran m_nbias_on avg v(nbias) from=4.4u to=4.5u
meas tran m_bias_current avg ibias from=4.4u to=4.5u
meas tran m_test_current avg isupply from=4.4u to=4.5u
let vtest_edge = 0.9 * m_vtest_on
meas tran m_enable when v(vtest)=vtest_edge rise=1 from=500n

* settling after the enable edge: nbias, which sets every tail, to 1 %
let nbias_error = abs(v(nbias) - m_nbias_on)
let nbias_band = 0.01 * m_nbias_on
meas tran m_nbias_settled when nbias_error=nbias_band cross=last from=500n to=4.4u

* test_en low again
meas tran m_vtest_off max v(vtest) from=4.65u to=4.7u
meas tran m_off_current avg isupply from=4.65u to=4.7u
meas tran m_disable when v(vtest)=0.1 fall=1 from=4.5u

* vdd removed with the test mode on
meas tran m_loss_off when v(vtest)=0.1 fall=1 from=4.85u
meas tran m_loss_vtest max v(vtest) from=5.1u to=5.15u
meas tran m_loss_current avg isupply from=5.1u to=5.15u

* collector to emitter of every npn13G2, whole run
let vce_tap_in_q1 = v(xtap_in.lower_p) - v(xtap_in.emitter)
let vce_tap_in_q2 = v(xtap_in.lower_n) - v(xtap_in.emitter)
let vce_tap_in_q3 = v(ref_p) - v(xtap_in.lower_p)
let vce_tap_in_q4 = v(ref_n) - v(xtap_in.lower_n)
let vce_tap_in_qd = v(xtap_in.cascode_bias) - v(xtap_in.diode_low)
let vce_tap_out_q1 = v(xtap_out.lower_p) - v(xtap_out.emitter)
let vce_tap_out_q2 = v(xtap_out.lower_n) - v(xtap_out.emitter)
let vce_tap_out_q3 = v(rf_p) - v(xtap_out.lower_p)
let vce_tap_out_q4 = v(rf_n) - v(xtap_out.lower_n)
let vce_tap_out_qd = v(xtap_out.cascode_bias) - v(xtap_out.diode_low)
let vce_gilbert_i_q1 = v(xgilbert_i.out_p) - v(xgilbert_i.node_a)
let vce_gilbert_i_q2 = v(xgilbert_i.out_n) - v(xgilbert_i.node_a)
let vce_gilbert_i_q3 = v(xgilbert_i.out_p) - v(xgilbert_i.node_b)
let vce_gilbert_i_q4 = v(xgilbert_i.out_n) - v(xgilbert_i.node_b)
let vce_gilbert_i_q5 = v(xgilbert_i.node_a) - v(xgilbert_i.tail)
let vce_gilbert_i_q6 = v(xgilbert_i.node_b) - v(xgilbert_i.tail_b)
let vce_gilbert_i_qd = v(xgilbert_i.quad_bias) - v(xgilbert_i.diode_low)
let vce_gilbert_q_q1 = v(xgilbert_q.out_p) - v(xgilbert_q.node_a)
let vce_gilbert_q_q2 = v(xgilbert_q.out_n) - v(xgilbert_q.node_a)
let vce_gilbert_q_q3 = v(xgilbert_q.out_p) - v(xgilbert_q.node_b)
let vce_gilbert_q_q4 = v(xgilbert_q.out_n) - v(xgilbert_q.node_b)
let vce_gilbert_q_q5 = v(xgilbert_q.node_a) - v(xgilbert_q.tail)
let vce_gilbert_q_q6 = v(xgilbert_q.node_b) - v(xgilbert_q.tail_b)
let vce_gilbert_q_qd = v(xgilbert_q.quad_bias) - v(xgilbert_q.diode_low)
let vce_bias_qr = v(xbias.reference)
let vce_bias_qw = v(xbias.widlar) - v(xbias.degeneration)

let vce_max_v = -10
let vce_min_v = 10
set highest = none
set lowest = none
foreach device tap_in_q1 tap_in_q2 tap_in_q3 tap_in_q4 tap_in_qd
+ tap_out_q1 tap_out_q2 tap_out_q3 tap_out_q4 tap_out_qd
+ gilbert_i_q1 gilbert_i_q2 gilbert_i_q3 gilbert_i_q4 gilbert_i_q5 gilbert_i_q6 gilbert_i_qd
+ gilbert_q_q1 gilbert_q_q2 gilbert_q_q3 gilbert_q_q4 gilbert_q_q5 gilbert_q_q6 gilbert_q_qd
+ bias_qr bias_qw
  let top = vecmax(vce_{$device})
  let bottom = vecmin(vce_{$device})
  if top > vce_max_v
    let vce_max_v = top
    set highest = $device
  end
  if bottom < vce_min_v
    let vce_min_v = bottom
    set lowest = $device
  end
end

let absent_vtest_mv = 1e3 * m_absent_vtest
let absent_current_ua = 1e6 * m_absent_current
let absent_peak_ua = 1e6 * m_absent_peak
let ramp_vtest_mv = 1e3 * m_ramp_vtest
let ramp_current_ua = 1e6 * m_ramp_current
let vtest_on_v = m_vtest_on
let on_current_ma = 1e3 * m_bias_current
let test_current_ma = 1e3 * m_test_current
let enable_ns = 1e9 * (m_enable - 500n)
let nbias_settle_ns = 1e9 * (m_nbias_settled - 500n)
let vtest_off_mv = 1e3 * m_vtest_off
let off_current_ua = 1e6 * m_off_current
let disable_ns = 1e9 * (m_disable - 4.5u)
let vdd_loss_off_ns = 1e9 * (m_loss_off - 4.85u)
let vdd_loss_vtest_mv = 1e3 * m_loss_vtest
let vdd_loss_current_ua = 1e6 * m_loss_current
echo "absent_vtest_mv = $&absent_vtest_mv"
echo "absent_current_ua = $&absent_current_ua"
echo "absent_peak_ua = $&absent_peak_ua"
echo "ramp_vtest_mv = $&ramp_vtest_mv"
echo "ramp_current_ua = $&ramp_current_ua"
echo "vtest_on_v = $&vtest_on_v"
echo "on_current_ma = $&on_current_ma"
echo "test_current_ma = $&test_current_ma"
echo "enable_ns = $&enable_ns"
echo "nbias_settle_ns = $&nbias_settle_ns"
echo "vtest_off_mv = $&vtest_off_mv"
echo "off_current_ua = $&off_current_ua"
echo "disable_ns = $&disable_ns"
echo "vdd_loss_off_ns = $&vdd_loss_off_ns"
echo "vdd_loss_vtest_mv = $&vdd_loss_vtest_mv"
echo "vdd_loss_current_ua = $&vdd_loss_current_ua"
echo "vce_max_v = $&vce_max_v"
echo "highest vce in $highest"
echo "vce_min_v = $&vce_min_v"
echo "lowest vce in $lowest"
.endc
.end

gilbert: conversion and settling behind the taps and the hybrid

* conversion is the radius of a detector's response, the change of its
* differential dc output per volt of peak differential tone at the output line
* node, for the weakest state (25 mV peak) against a -10 dBm reference
.param fc=60e9 aref=0.141 aweak=0.025 edge=50p
.param t1=1.8n t2=3.0n t3=4.2n
.func phase(t) {3.14159*min(max((t-t1)/edge,0),1) - 1.5708*min(max((t-t2)/edge,0),1)
+ + 3.14159*min(max((t-t3)/edge,0),1)}

* supplies and test mode
vio vddio 0 {vddio}
vcore vdd 0 {vdd}
ven enable_source 0 pulse({vdd} {vdd} 0 50p 50p 1 2)
ren enable_source test_en 200

* reference tone at the input line, 100 ohm differential source
bsp sp 0 v = aref*sin(2*pi*fc*time)
bsn sn 0 v = -aref*sin(2*pi*fc*time)
vacp sp sp_ac dc 0 ac 0.5
vacn sn sn_ac dc 0 ac -0.5
rsp sp_ac inp 50
rsn sn_ac inn 50
rtp inp 0 50
rtn inn 0 50

* weak tone at the output line, 0, 180, 90 then 270 degrees
bop op 0 v = aweak*sin(2*pi*fc*time + phase(time))
bon on 0 v = -aweak*sin(2*pi*fc*time + phase(time))
vaop op op_ac dc 0 ac 0
vaon on on_ac dc 0 ac 0
rop op_ac outp 50
ron on_ac outn 50
rtop outp 0 50
rton outn 0 50

* the chain as placed in selftest, gilbert_i and the output tap metered
xbias test_en vdd vddio vtest nbias off 0 testbias
xbias_route vtest nbias off 0 bias_route length=950
vmeter_i vtest feed_i 0
vmeter_t vtest feed_t 0
xtap_in inp inn ref_p ref_n vtest nbias off 0 tap
xtap_out outp outn rf_p rf_n feed_t nbias off 0 tap
xreference ref_p ref_n ref_end_p ref_end_n vtest 0 reference_line length=850
xhybrid ref_end_p ref_end_n lo_i_p lo_i_n lo_q_p lo_q_n vtest 0 hybrid
xrf_route rf_p rf_n rf_end_p rf_end_n 0 route length=60
xlo_i_route lo_i_p lo_i_n lo_i_end_p lo_i_end_n 0 route length=50
xlo_q_route lo_q_p lo_q_n lo_q_end_p lo_q_end_n 0 route length=50
xgilbert_i lo_i_end_p lo_i_end_n rf_end_p rf_end_n det_i_p det_i_n feed_i nbias off 0 gilbert
xgilbert_q lo_q_end_p lo_q_end_n rf_end_p rf_end_n det_q_p det_q_n vtest nbias off 0 gilbert

* tester leads
cdip det_i_p 0 10p
cdin det_i_n 0 10p
cdqp det_q_p 0 10p
cdqn det_q_n 0 10p

* a 60 ghz tone read for its amplitude and phase, so trapezoidal as in chain. gear at
* 1 ps turned the hybrid 0.7 degree and took 0.9 % off the conversion at tt
.option method=trap

.control
* small signal at 60 ghz, line loading of one tap and gain of the output tap
op
let vtest_op = v(vtest)
let vdd_level = v(vdd)
ac lin 1 60g 60g
let vline = (v(inp) - v(inn)) / 2
let itap = i(vacp) - v(inp) / 50
let tap_cin_ff = 1e15 * imag(itap / vline) / (2 * pi * 60e9)
let tap_in_gain_db = db((v(ref_p) - v(ref_n)) / (v(inp) - v(inn)))
let reference_loss_db = -db((v(ref_end_p) - v(ref_end_n)) / (v(ref_p) - v(ref_n)))
let reference_delay_deg = 180 / pi * cph((v(ref_end_p) - v(ref_end_n)) / (v(ref_p) - v(ref_n)))
alter vacp ac = 0
alter vacn ac = 0
alter vaop ac = 0.5
alter vaon ac = -0.5
ac lin 1 60g 60g
let tap_out_gain_db = db((v(rf_end_p) - v(rf_end_n)) / (v(outp) - v(outn)))

save v(xgilbert_i.out_p) v(xgilbert_i.out_n) v(xgilbert_q.out_p) v(xgilbert_q.out_n)
+ v(xgilbert_i.lo_base_p) v(xgilbert_i.lo_base_n) v(xgilbert_q.lo_base_p) v(xgilbert_q.lo_base_n)
+ v(inp) v(inn) i(vio) i(vmeter_i) i(vmeter_t)
tran 0.2p 5.4n 0 1p

* detector outputs at the filter nodes, each dwell averaged over its last 0.3 ns
let det_i = v(xgilbert_i.out_p) - v(xgilbert_i.out_n)
let det_q = v(xgilbert_q.out_p) - v(xgilbert_q.out_n)
meas tran i0 avg det_i from=1.5n to=1.8n
meas tran q0 avg det_q from=1.5n to=1.8n
meas tran i180 avg det_i from=2.7n to=3.0n
meas tran q180 avg det_q from=2.7n to=3.0n
meas tran i90 avg det_i from=3.9n to=4.2n
meas tran q90 avg det_q from=3.9n to=4.2n
meas tran i270 avg det_i from=5.1n to=5.4n
meas tran q270 avg det_q from=5.1n to=5.4n
let conversion_i = sqrt((i0 - i180)^2 + (i90 - i270)^2) / (2 * 0.025)
let conversion_q = sqrt((q0 - q180)^2 + (q90 - q270)^2) / (2 * 0.025)
let conversion = conversion_i
if conversion_q < conversion_i
  let conversion = conversion_q
end
let angle_i = 180 / pi * cph(i0 - i180 + j(i90 - i270))
let angle_q = 180 / pi * cph(q0 - q180 + j(q90 - q270))
let detector_angle_deg = angle_q - angle_i
if detector_angle_deg > 180
  let detector_angle_deg = detector_angle_deg - 360
end
if detector_angle_deg < -180
  let detector_angle_deg = detector_angle_deg + 360
end
let detector_angle_deg = abs(detector_angle_deg)

* settling after the 180 degree step, to 2 % of the step of the larger detector
let step_i = abs(i180 - i0)
let step_q = abs(q180 - q0)
let error = abs(det_i - i180)
let band = 0.02 * step_i
if step_q > step_i
  let error = abs(det_q - q180)
  let band = 0.02 * step_q
end
meas tran settled when error = band cross = last from = 1.8n to = 3.0n
let settle_ns = 1e9 * (settled - 1.8n)

* hybrid outputs at the quad bases, fundamental over ten cycles
let lo_i = v(xgilbert_i.lo_base_p) - v(xgilbert_i.lo_base_n)
let lo_q = v(xgilbert_q.lo_base_p) - v(xgilbert_q.lo_base_n)
let carrier_cos = cos(2 * pi * 60e9 * time)
let carrier_sin = sin(2 * pi * 60e9 * time)
let lo_i_cos = lo_i * carrier_cos
let lo_i_sin = lo_i * carrier_sin
let lo_q_cos = lo_q * carrier_cos
let lo_q_sin = lo_q * carrier_sin
meas tran lo_i_c integ lo_i_cos from=1.5n to=1.6666667n
meas tran lo_i_s integ lo_i_sin from=1.5n to=1.6666667n
meas tran lo_q_c integ lo_q_cos from=1.5n to=1.6666667n
meas tran lo_q_s integ lo_q_sin from=1.5n to=1.6666667n
let lo_i_amp = 2 * sqrt(lo_i_c^2 + lo_i_s^2) / 166.6667p
let lo_q_amp = 2 * sqrt(lo_q_c^2 + lo_q_s^2) / 166.6667p
let lo_amplitude_mv = 1e3 * lo_i_amp
if lo_q_amp < lo_i_amp
  let lo_amplitude_mv = 1e3 * lo_q_amp
end
let hybrid_imbalance_db = abs(db(lo_q_amp / lo_i_amp))
let hybrid_phase_deg = 180 / pi * cph(lo_q_s + j(lo_q_c)) - 180 / pi * cph(lo_i_s + j(lo_i_c))
if hybrid_phase_deg > 180
  let hybrid_phase_deg = hybrid_phase_deg - 360
end
if hybrid_phase_deg < -180
  let hybrid_phase_deg = hybrid_phase_deg + 360
end
let hybrid_phase_deg = abs(hybrid_phase_deg)

* supply currents
meas tran gilbert_supply avg i(vmeter_i) from=1.5n to=1.8n
meas tran tap_supply avg i(vmeter_t) from=1.5n to=1.8n
meas tran test_supply avg i(vio) from=1.5n to=1.8n
let gilbert_current_ma = 1e3 * gilbert_supply
let tap_current_ma = 1e3 * tap_supply
let test_current_ma = -1e3 * test_supply

echo "vtest_v = $&op1.vtest_op"
echo "conversion = $&conversion"
echo "conversion_i = $&conversion_i"
echo "conversion_q = $&conversion_q"
echo "detector_angle_deg = $&detector_angle_deg"
echo "settle_ns = $&settle_ns"
echo "gilbert_current_ma = $&gilbert_current_ma"
echo "tap_current_ma = $&tap_current_ma"
echo "test_current_ma = $&test_current_ma"
echo "tap_cin_ff = $&ac1.tap_cin_ff"
let tap_gain_db = ac1.tap_in_gain_db
if ac2.tap_out_gain_db < tap_gain_db
  let tap_gain_db = ac2.tap_out_gain_db
end
echo "tap_gain_db = $&tap_gain_db"
echo "tap_in_gain_db = $&ac1.tap_in_gain_db"
echo "tap_out_gain_db = $&ac2.tap_out_gain_db"
echo "reference_loss_db = $&ac1.reference_loss_db"
echo "reference_delay_deg = $&ac1.reference_delay_deg"
echo "lo_amplitude_mv = $&lo_amplitude_mv"
echo "hybrid_imbalance_db = $&hybrid_imbalance_db"
echo "hybrid_phase_deg = $&hybrid_phase_deg"

* start-up: test_en from 0 at 0.5 ns with the weak tone held at 0 degrees, every detector
* to 2 % of its radius
let vdd_level = op1.vdd_level
alterparam t1=1
alterparam t2=1
alterparam t3=1
reset
alter @ven[pulse] = [ 0 $&vdd_level 0.5n 100p 100p 1 2 ]
save v(xgilbert_i.out_p) v(xgilbert_i.out_n) v(xgilbert_q.out_p) v(xgilbert_q.out_n)
tran 0.2p 14n 0 1p
let start_i = v(xgilbert_i.out_p) - v(xgilbert_i.out_n)
let start_q = v(xgilbert_q.out_p) - v(xgilbert_q.out_n)
meas tran final_i avg start_i from=13.7n to=14n
meas tran final_q avg start_q from=13.7n to=14n
let start_band = 0.02 * sqrt(final_i^2 + final_q^2)

* each detector averaged over one tone period every 0.25 ns, so the ripple left by the
* filter does not count as unsettled
let settled = 0.5n
let k = 0
while k < 53
  let t_end = 0.75n + k * 0.25n
  let t_start = t_end - 16.6667p
  meas tran window_i avg start_i from = $&t_start to = $&t_end
  meas tran window_q avg start_q from = $&t_start to = $&t_end
  if abs(window_i - final_i) > start_band
    let settled = t_end
  end
  if abs(window_q - final_q) > start_band
    let settled = t_end
  end
  let k = k + 1
end
let detector_settle_ns = 1e9 * (settled - 0.5n)
echo "detector_settle_ns = $&detector_settle_ns"
.endc
.end

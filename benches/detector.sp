detector: size and angle of the detector reading against the tone at the output line

* the weak tone is stepped through six levels, each held at 0, 180, 90 then 270 degrees.
* half the differences of the 0 and 180 and of the 90 and 270 degree dwells give each
* detector's response as one complex number, whose angle does not depend on the other
* detector or on the hybrid's quadrature, and the offsets drop out. a phase lead of the path
* turns that response back, so its angle is taken with the sign reversed: the path's phase
* as the tap output's is, and the way the reading turns. 25 mv is the weakest
* state (ss_hot) and 60 mv the strongest, peak differential at the output line node
.param fc=60e9 aref=0.141 dwell=1.0n lead=1.8n edge=50p
.param a1=0.015 a2=0.025 a3=0.035 a4=0.045 a5=0.060 a6=0.080

* supplies and test mode
vio vddio 0 {vddio}
vcore vdd 0 {vdd}
ven enable_source 0 pulse({vdd} {vdd} 0 50p 50p 1 2)
ren enable_source test_en 200

* reference tone at the input line, 100 ohm differential source
bsp sp 0 v = aref*sin(2*pi*fc*time)
bsn sn 0 v = -aref*sin(2*pi*fc*time)
rsp sp inp 50
rsn sn inn 50
rtp inp 0 50
rtn inn 0 50

* weak tone at the output line, a*sin(wt + phase) from its sine and cosine parts, each a
* piecewise envelope; dwell n (from 0) ends at lead + n*dwell
vsine sine_level 0 pwl(0 {a1}
+ {lead} {a1} {lead+edge} {-a1}
+ {lead+1*dwell} {-a1} {lead+1*dwell+edge} {0}
+ {lead+2*dwell} {0} {lead+2*dwell+edge} {0}
+ {lead+3*dwell} {0} {lead+3*dwell+edge} {a2}
+ {lead+4*dwell} {a2} {lead+4*dwell+edge} {-a2}
+ {lead+5*dwell} {-a2} {lead+5*dwell+edge} {0}
+ {lead+6*dwell} {0} {lead+6*dwell+edge} {0}
+ {lead+7*dwell} {0} {lead+7*dwell+edge} {a3}
+ {lead+8*dwell} {a3} {lead+8*dwell+edge} {-a3}
+ {lead+9*dwell} {-a3} {lead+9*dwell+edge} {0}
+ {lead+10*dwell} {0} {lead+10*dwell+edge} {0}
+ {lead+11*dwell} {0} {lead+11*dwell+edge} {a4}
+ {lead+12*dwell} {a4} {lead+12*dwell+edge} {-a4}
+ {lead+13*dwell} {-a4} {lead+13*dwell+edge} {0}
+ {lead+14*dwell} {0} {lead+14*dwell+edge} {0}
+ {lead+15*dwell} {0} {lead+15*dwell+edge} {a5}
+ {lead+16*dwell} {a5} {lead+16*dwell+edge} {-a5}
+ {lead+17*dwell} {-a5} {lead+17*dwell+edge} {0}
+ {lead+18*dwell} {0} {lead+18*dwell+edge} {0}
+ {lead+19*dwell} {0} {lead+19*dwell+edge} {a6}
+ {lead+20*dwell} {a6} {lead+20*dwell+edge} {-a6}
+ {lead+21*dwell} {-a6} {lead+21*dwell+edge} {0}
+ {lead+22*dwell} {0} {lead+22*dwell+edge} {0})
vcosine cosine_level 0 pwl(0 {0}
+ {lead} {0} {lead+edge} {0}
+ {lead+1*dwell} {0} {lead+1*dwell+edge} {a1}
+ {lead+2*dwell} {a1} {lead+2*dwell+edge} {-a1}
+ {lead+3*dwell} {-a1} {lead+3*dwell+edge} {0}
+ {lead+4*dwell} {0} {lead+4*dwell+edge} {0}
+ {lead+5*dwell} {0} {lead+5*dwell+edge} {a2}
+ {lead+6*dwell} {a2} {lead+6*dwell+edge} {-a2}
+ {lead+7*dwell} {-a2} {lead+7*dwell+edge} {0}
+ {lead+8*dwell} {0} {lead+8*dwell+edge} {0}
+ {lead+9*dwell} {0} {lead+9*dwell+edge} {a3}
+ {lead+10*dwell} {a3} {lead+10*dwell+edge} {-a3}
+ {lead+11*dwell} {-a3} {lead+11*dwell+edge} {0}
+ {lead+12*dwell} {0} {lead+12*dwell+edge} {0}
+ {lead+13*dwell} {0} {lead+13*dwell+edge} {a4}
+ {lead+14*dwell} {a4} {lead+14*dwell+edge} {-a4}
+ {lead+15*dwell} {-a4} {lead+15*dwell+edge} {0}
+ {lead+16*dwell} {0} {lead+16*dwell+edge} {0}
+ {lead+17*dwell} {0} {lead+17*dwell+edge} {a5}
+ {lead+18*dwell} {a5} {lead+18*dwell+edge} {-a5}
+ {lead+19*dwell} {-a5} {lead+19*dwell+edge} {0}
+ {lead+20*dwell} {0} {lead+20*dwell+edge} {0}
+ {lead+21*dwell} {0} {lead+21*dwell+edge} {a6}
+ {lead+22*dwell} {a6} {lead+22*dwell+edge} {-a6})
bop op 0 v = v(sine_level)*sin(2*pi*fc*time) + v(cosine_level)*cos(2*pi*fc*time)
bon on 0 v = -v(sine_level)*sin(2*pi*fc*time) - v(cosine_level)*cos(2*pi*fc*time)
rop op outp 50
ron on outn 50
rtop outp 0 50
rton outn 0 50

* the chain as placed in selftest
xbias test_en vdd vddio vtest nbias off 0 testbias
xbias_route vtest nbias off 0 bias_route length=950
xtap_in inp inn ref_p ref_n vtest nbias off 0 tap
xtap_out outp outn rf_p rf_n vtest nbias off 0 tap
xreference ref_p ref_n ref_end_p ref_end_n vtest 0 reference_line length=850
xhybrid ref_end_p ref_end_n lo_i_p lo_i_n lo_q_p lo_q_n vtest 0 hybrid
xrf_route rf_p rf_n rf_end_p rf_end_n 0 route length=60
xlo_i_route lo_i_p lo_i_n lo_i_end_p lo_i_end_n 0 route length=50
xlo_q_route lo_q_p lo_q_n lo_q_end_p lo_q_end_n 0 route length=50
xgilbert_i lo_i_end_p lo_i_end_n rf_end_p rf_end_n det_i_p det_i_n vtest nbias off 0 gilbert
xgilbert_q lo_q_end_p lo_q_end_n rf_end_p rf_end_n det_q_p det_q_n vtest nbias off 0 gilbert

* tester leads
cdip det_i_p 0 10p
cdin det_i_n 0 10p
cdqp det_q_p 0 10p
cdqn det_q_n 0 10p

* the tone's amplitude and phase carry the result, so trapezoidal as in gilbert
.option method=trap

.control
set num_threads=1
save v(xgilbert_i.out_p) v(xgilbert_i.out_n) v(xgilbert_q.out_p) v(xgilbert_q.out_n)
+ v(rf_end_p) v(rf_end_n) v(xgilbert_i.node_a) v(xgilbert_i.tail)
+ v(xtap_out.lower_p) v(xtap_out.emitter) i(vio)
tran 0.2p 24.8n 0 1p

* each dwell averaged over its last 0.3 ns, 18 periods of the tone, and over each half of
* that; the tap output's fundamental over the same windows of the 0 and 180 degree dwells.
* the times here follow lead = 1.8 ns and dwell = 1.0 ns of the parameters
let det_i = v(xgilbert_i.out_p) - v(xgilbert_i.out_n)
let det_q = v(xgilbert_q.out_p) - v(xgilbert_q.out_n)
let tap = v(rf_end_p) - v(rf_end_n)
let tap_c = tap * cos(2 * pi * 60e9 * time)
let tap_s = tap * sin(2 * pi * 60e9 * time)
let levels = vector(6)
let levels[0] = 0.015
let levels[1] = 0.025
let levels[2] = 0.035
let levels[3] = 0.045
let levels[4] = 0.060
let levels[5] = 0.080
let radius_i = vector(6)
let radius_q = vector(6)
let angle_i = vector(6)
let angle_q = vector(6)
let radius_tap = vector(6)
let angle_tap = vector(6)
let reading = vector(4)
let reading_q = vector(4)
* settling: the largest change between the two halves of any window
let drift = 0
let k = 0
while k < 6
  let n = 0
  while n < 4
    let t_end = 1.8n + (4 * k + n) * 1.0n
    let t_start = t_end - 0.3n
    meas tran dwell_i avg det_i from = $&t_start to = $&t_end
    meas tran dwell_q avg det_q from = $&t_start to = $&t_end
    let t_mid = t_end - 0.15n
    meas tran early_i avg det_i from = $&t_start to = $&t_mid
    meas tran early_q avg det_q from = $&t_start to = $&t_mid
    meas tran late_i avg det_i from = $&t_mid to = $&t_end
    meas tran late_q avg det_q from = $&t_mid to = $&t_end
    if abs(late_i - early_i) > drift
      let drift = abs(late_i - early_i)
    end
    if abs(late_q - early_q) > drift
      let drift = abs(late_q - early_q)
    end
    let reading[n] = dwell_i
    let reading_q[n] = dwell_q
    if n = 0
      meas tran tap_c0 integ tap_c from = $&t_start to = $&t_end
      meas tran tap_s0 integ tap_s from = $&t_start to = $&t_end
    end
    if n = 1
      meas tran tap_c1 integ tap_c from = $&t_start to = $&t_end
      meas tran tap_s1 integ tap_s from = $&t_start to = $&t_end
    end
    let n = n + 1
  end
  let response_i = (reading[0] - reading[1] + j(reading[2] - reading[3])) / 2
  let response_q = (reading_q[0] - reading_q[1] + j(reading_q[2] - reading_q[3])) / 2
  let radius_i[k] = mag(response_i)
  let radius_q[k] = mag(response_q)
  let angle_i[k] = -180 / pi * cph(response_i)
  let angle_q[k] = -180 / pi * cph(response_q)
  let response_tap = (tap_s0 - tap_s1 + j(tap_c0 - tap_c1)) / 2
  let radius_tap[k] = 2 * mag(response_tap) / 0.3n
  let angle_tap[k] = 180 / pi * cph(response_tap)
  let k = k + 1
end

* small-signal slope from the two lowest levels, taking the slope to fall with the square
* of the level as a weakly driven pair's does
let slope_i = radius_i / levels
let slope_q = radius_q / levels
let small_i = slope_i[0] + (slope_i[0] - slope_i[1]) * levels[0]^2 / (levels[1]^2 - levels[0]^2)
let small_q = slope_q[0] + (slope_q[0] - slope_q[1]) * levels[0]^2 / (levels[1]^2 - levels[0]^2)
let compression_i = -db(slope_i / small_i)
let compression_q = -db(slope_q / small_q)
let shift_i = angle_i - angle_i[0]
let shift_q = angle_q - angle_q[0]
let shift_tap = angle_tap - angle_tap[0]
let k = 0
while k < 6
  if shift_i[k] > 180
    let shift_i[k] = shift_i[k] - 360
  end
  if shift_i[k] < -180
    let shift_i[k] = shift_i[k] + 360
  end
  if shift_q[k] > 180
    let shift_q[k] = shift_q[k] - 360
  end
  if shift_q[k] < -180
    let shift_q[k] = shift_q[k] + 360
  end
  if shift_tap[k] > 180
    let shift_tap[k] = shift_tap[k] - 360
  end
  if shift_tap[k] < -180
    let shift_tap[k] = shift_tap[k] + 360
  end
  let k = k + 1
end

* over the states, weakest (25 mv) to strongest (60 mv); the worse detector
let span_db = db(levels[4] / levels[1])
let am_pm_i = (shift_i[4] - shift_i[1]) / span_db
let am_pm_q = (shift_q[4] - shift_q[1]) / span_db
let am_pm_deg_per_db = am_pm_i
if abs(am_pm_q) > abs(am_pm_i)
  let am_pm_deg_per_db = am_pm_q
end
let tap_am_pm_deg_per_db = (shift_tap[4] - shift_tap[1]) / span_db
let compression_db = compression_i[4]
if compression_q[4] > compression_i[4]
  let compression_db = compression_q[4]
end
let compression_top_db = compression_i[5]
if compression_q[5] > compression_i[5]
  let compression_top_db = compression_q[5]
end
let conversion_small = small_i
if small_q < small_i
  let conversion_small = small_q
end
let reading_span_db = db(radius_i[4] / radius_i[1])

* headroom of gilbert_i's rf pair and quad and of the output tap pair, over the whole run
let vce_pair = v(xgilbert_i.node_a) - v(xgilbert_i.tail)
let vce_quad = v(xgilbert_i.out_p) - v(xgilbert_i.node_a)
let vce_tap = v(xtap_out.lower_p) - v(xtap_out.emitter)
meas tran vce_pair_min min vce_pair from=1.5n to=24.8n
meas tran vce_quad_min min vce_quad from=1.5n to=24.8n
meas tran vce_tap_min min vce_tap from=1.5n to=24.8n
meas tran test_supply avg i(vio) from=1.5n to=1.8n
let test_current_ma = -1e3 * test_supply

let k = 0
while k < 6
  let level_mv = 1e3 * levels[k]
  let reading_i_mv = 1e3 * radius_i[k]
  let reading_q_mv = 1e3 * radius_q[k]
  let tap_mv = 1e3 * radius_tap[k]
  let si = shift_i[k]
  let sq = shift_q[k]
  let st = shift_tap[k]
  let ci = compression_i[k]
  let cq = compression_q[k]
  echo "level $&level_mv mV: i $&reading_i_mv mV $&si deg $&ci dB, q $&reading_q_mv mV $&sq deg $&cq dB, tap output $&tap_mv mV $&st deg"
  let k = k + 1
end
echo "am_pm_deg_per_db = $&am_pm_deg_per_db"
echo "am_pm_i_deg_per_db = $&am_pm_i"
echo "am_pm_q_deg_per_db = $&am_pm_q"
echo "tap_am_pm_deg_per_db = $&tap_am_pm_deg_per_db"
echo "compression_db = $&compression_db"
echo "compression_top_db = $&compression_top_db"
echo "conversion_small = $&conversion_small"
echo "reading_span_db = $&reading_span_db"
echo "vce_pair_min_v = $&vce_pair_min"
echo "vce_quad_min_v = $&vce_quad_min"
echo "vce_tap_min_v = $&vce_tap_min"
echo "test_current_ma = $&test_current_ma"
let unsettled_mv = 1e3 * drift
echo "unsettled_mv = $&unsettled_mv"
.endc
.end

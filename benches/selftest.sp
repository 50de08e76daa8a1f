foyvane self-test transient, strobe stepped through the 16 states under a -10 dbm tone
.param vdd=1.2 vddio=3.3
.include ../netlists/foyvane.spice

* -10 dbm at 60 ghz from 100 ohm differential, already on when test_en rises
vsip sip 0 sin(0 0.1414 60g)
vsin sin 0 sin(0 -0.1414 60g)
rip sip rfin_p 50
rin sin rfin_n 50

* output load
rop rfout_p 0 50
ron rfout_n 0 50

* supplies, each through 1 ohm of supply wiring
vdd vdd_pin 0 {vdd}
rdd vdd_pin vdd 1
vddio vddio_pin 0 {vddio}
rddio vddio_pin vddio 1

* code held at 0, which test mode ignores
vc0 s0 0 0
vc1 s1 0 0
vc2 s2 0 0
vc3 s3 0 0
rc0 s0 code0 1k
rc1 s1 code1 1k
rc2 s2 code2 1k
rc3 s3 code3 1k

* Test mode rises at 0.5 ns and the counter is released at 1 ns. The detectors settle
* 11 ns after test_en at ss_hot (gilbert bench), so state 0 is read up to the first strobe
* edge at 12.5 ns. Then each state dwells 2 ns: the detectors come within 2 mV of their
* reading 1.5 to 1.8 ns after the strobe at ss_cold and ss_hot, and the reading takes the
* last 0.2 ns. The strobe steps faster than its 50 MHz rating to keep the run short, which
* the counter and drivers meet with margin. test_en falls after the last reading at
* 42.5 ns, and the run holds the first 3 ns of the disable edge; the whole edge, 18 to
* 27 ns until vtest is under 0.1 V, is in the testbias bench.
vten sten 0 pwl(0 0 0.5n 0 0.55n {vdd} 42.5n {vdd} 42.55n 0)
vrst srst 0 pwl(0 0 1n 0 1.05n {vdd})
vstb sstb 0 pulse(0 {vdd} 12.5n 50p 50p 0.95n 2n 15)
rten sten test_en 1k
rrst srst rst_n 1k
rstb sstb strobe 1k

* tester on the detector pins, lead and meter
cdip det_i_p 0 10p
cdin det_i_n 0 10p
cdqp det_q_p 0 10p
cdqn det_q_n 0 10p
rdip det_i_p 0 10meg
rdin det_i_n 0 10meg
rdqp det_q_p 0 10meg
rdqn det_q_n 0 10meg

xdut rfin_p rfin_n rfout_p rfout_n code0 code1 code2 code3 test_en strobe rst_n
+ det_i_p det_i_n det_q_p det_q_n vdd vddio 0 foyvane

* The readings are averages over 12 periods and the phases lock-in fits over as many, so
* looser tolerances serve here: reltol 2e-3 moved the readings by under 0.4 mV at ss_cold.
* Gear damps the tone at this step and shrinks every reading by a third, so the run is
* trapezoidal. KLU factors the matrix in a sixth of the time that sparse takes at ss_cold.
.option reltol=2e-3 vntol=1e-5 abstol=1e-10 method=trap klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* source, output, detector filter nodes, and both ends of every npn13G2 in the test mode
save v(sip) v(sin) v(rfout_p) v(rfout_n) i(vddio)
+ v(xdut.xtest.xgilbert_i.out_p) v(xdut.xtest.xgilbert_i.out_n)
+ v(xdut.xtest.xgilbert_i.node_a) v(xdut.xtest.xgilbert_i.node_b) v(xdut.xtest.xgilbert_i.tail) v(xdut.xtest.xgilbert_i.tail_b)
+ v(xdut.xtest.xgilbert_i.quad_bias) v(xdut.xtest.xgilbert_i.diode_low)
+ v(xdut.xtest.xgilbert_q.out_p) v(xdut.xtest.xgilbert_q.out_n)
+ v(xdut.xtest.xgilbert_q.node_a) v(xdut.xtest.xgilbert_q.node_b) v(xdut.xtest.xgilbert_q.tail) v(xdut.xtest.xgilbert_q.tail_b)
+ v(xdut.xtest.xgilbert_q.quad_bias) v(xdut.xtest.xgilbert_q.diode_low)
+ v(xdut.xtest.ref_p) v(xdut.xtest.ref_n)
+ v(xdut.xtest.xtap_in.lower_p) v(xdut.xtest.xtap_in.lower_n) v(xdut.xtest.xtap_in.emitter)
+ v(xdut.xtest.xtap_in.cascode_bias) v(xdut.xtest.xtap_in.diode_low)
+ v(xdut.xtest.rf_p) v(xdut.xtest.rf_n)
+ v(xdut.xtest.xtap_out.lower_p) v(xdut.xtest.xtap_out.lower_n) v(xdut.xtest.xtap_out.emitter)
+ v(xdut.xtest.xtap_out.cascode_bias) v(xdut.xtest.xtap_out.diode_low)
+ v(xdut.xtest.xbias.reference) v(xdut.xtest.xbias.widlar) v(xdut.xtest.xbias.degeneration)
tran 1p 45.5n 0 1p

* The pins settle through 50 kohm into the 10 pF leads in about 0.5 us, far longer than
* a dwell, so I and Q are read at the gilbert filter nodes. These equal the pins at dc
* because the meter draws no current through the isolation resistors.
let det_i = v(xdut.xtest.xgilbert_i.out_p) - v(xdut.xtest.xgilbert_i.out_n)
let det_q = v(xdut.xtest.xgilbert_q.out_p) - v(xdut.xtest.xgilbert_q.out_n)
let emf = v(sip) - v(sin)
let vout = v(rfout_p) - v(rfout_n)
let supply = -i(vddio)
wrdata detector.txt det_i det_q emf vout supply

* collector to emitter of every npn13G2, whole run
let vce_tap_in_q1 = v(xdut.xtest.xtap_in.lower_p) - v(xdut.xtest.xtap_in.emitter)
let vce_tap_in_q2 = v(xdut.xtest.xtap_in.lower_n) - v(xdut.xtest.xtap_in.emitter)
let vce_tap_in_q3 = v(xdut.xtest.ref_p) - v(xdut.xtest.xtap_in.lower_p)
let vce_tap_in_q4 = v(xdut.xtest.ref_n) - v(xdut.xtest.xtap_in.lower_n)
let vce_tap_in_qd = v(xdut.xtest.xtap_in.cascode_bias) - v(xdut.xtest.xtap_in.diode_low)
let vce_tap_out_q1 = v(xdut.xtest.xtap_out.lower_p) - v(xdut.xtest.xtap_out.emitter)
let vce_tap_out_q2 = v(xdut.xtest.xtap_out.lower_n) - v(xdut.xtest.xtap_out.emitter)
let vce_tap_out_q3 = v(xdut.xtest.rf_p) - v(xdut.xtest.xtap_out.lower_p)
let vce_tap_out_q4 = v(xdut.xtest.rf_n) - v(xdut.xtest.xtap_out.lower_n)
let vce_tap_out_qd = v(xdut.xtest.xtap_out.cascode_bias) - v(xdut.xtest.xtap_out.diode_low)
let vce_gilbert_i_q1 = v(xdut.xtest.xgilbert_i.out_p) - v(xdut.xtest.xgilbert_i.node_a)
let vce_gilbert_i_q2 = v(xdut.xtest.xgilbert_i.out_n) - v(xdut.xtest.xgilbert_i.node_a)
let vce_gilbert_i_q3 = v(xdut.xtest.xgilbert_i.out_p) - v(xdut.xtest.xgilbert_i.node_b)
let vce_gilbert_i_q4 = v(xdut.xtest.xgilbert_i.out_n) - v(xdut.xtest.xgilbert_i.node_b)
let vce_gilbert_i_q5 = v(xdut.xtest.xgilbert_i.node_a) - v(xdut.xtest.xgilbert_i.tail)
let vce_gilbert_i_q6 = v(xdut.xtest.xgilbert_i.node_b) - v(xdut.xtest.xgilbert_i.tail_b)
let vce_gilbert_i_qd = v(xdut.xtest.xgilbert_i.quad_bias) - v(xdut.xtest.xgilbert_i.diode_low)
let vce_gilbert_q_q1 = v(xdut.xtest.xgilbert_q.out_p) - v(xdut.xtest.xgilbert_q.node_a)
let vce_gilbert_q_q2 = v(xdut.xtest.xgilbert_q.out_n) - v(xdut.xtest.xgilbert_q.node_a)
let vce_gilbert_q_q3 = v(xdut.xtest.xgilbert_q.out_p) - v(xdut.xtest.xgilbert_q.node_b)
let vce_gilbert_q_q4 = v(xdut.xtest.xgilbert_q.out_n) - v(xdut.xtest.xgilbert_q.node_b)
let vce_gilbert_q_q5 = v(xdut.xtest.xgilbert_q.node_a) - v(xdut.xtest.xgilbert_q.tail)
let vce_gilbert_q_q6 = v(xdut.xtest.xgilbert_q.node_b) - v(xdut.xtest.xgilbert_q.tail_b)
let vce_gilbert_q_qd = v(xdut.xtest.xgilbert_q.quad_bias) - v(xdut.xtest.xgilbert_q.diode_low)
let vce_bias_qr = v(xdut.xtest.xbias.reference)
let vce_bias_qw = v(xdut.xtest.xbias.widlar) - v(xdut.xtest.xbias.degeneration)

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
echo "vce_max_v = $&vce_max_v"
echo "highest vce in $highest"
echo "vce_min_v = $&vce_min_v"
echo "lowest vce in $lowest"
.endc
.end

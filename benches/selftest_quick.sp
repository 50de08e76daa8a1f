selftest_quick: detector outputs against the phase between the two line taps

.include ../netlists/selftest.spice

* reference tone at the input line, and an attenuated copy at the output line
* whose phase steps by 45 degrees every nanosecond
.param fc=60e9 aref=0.141 aout=0.063 edge=50p
.func step(t, at) {min(max((t-at)/edge,0),1)}
.func phase(t) {0.785398*(step(t,2n)+step(t,3n)+step(t,4n)+step(t,5n)+step(t,6n)+step(t,7n)+step(t,8n))}

* supplies and test mode
vio vddio 0 {vddio}
vcore vdd 0 {vdd}
ven test_en 0 {vdd}

* sources, 50 ohm a side, and the rest of the line as its own 50 ohm
bsp sp 0 v = aref*sin(2*pi*fc*time)
bsn sn 0 v = -aref*sin(2*pi*fc*time)
rsp sp inp 50
rsn sn inn 50
rtp inp 0 50
rtn inn 0 50
bop op 0 v = aout*sin(2*pi*fc*time + phase(time))
bon on 0 v = -aout*sin(2*pi*fc*time + phase(time))
rop op outp 50
ron on outn 50
rtop outp 0 50
rton outn 0 50

xselftest inp inn outp outn test_en vdd vddio det_i_p det_i_n det_q_p det_q_n 0 selftest

* tester leads
cdip det_i_p 0 10p
cdin det_i_n 0 10p
cdqp det_q_p 0 10p
cdqn det_q_n 0 10p

.control
save v(xselftest.xgilbert_i.out_p) v(xselftest.xgilbert_i.out_n)
+ v(xselftest.xgilbert_q.out_p) v(xselftest.xgilbert_q.out_n)
+ v(xselftest.xgilbert_i.node_a) v(xselftest.xgilbert_i.node_b) v(xselftest.xgilbert_i.tail) v(xselftest.xgilbert_i.tail_b)
+ v(xselftest.xgilbert_q.node_a) v(xselftest.xgilbert_q.node_b) v(xselftest.xgilbert_q.tail) v(xselftest.xgilbert_q.tail_b)
+ v(xselftest.rf_p) v(xselftest.rf_n) v(xselftest.ref_p) v(xselftest.ref_n)
+ v(xselftest.xtap_in.lower_p) v(xselftest.xtap_in.lower_n) v(xselftest.xtap_in.emitter)
+ v(xselftest.xtap_out.lower_p) v(xselftest.xtap_out.lower_n) v(xselftest.xtap_out.emitter)
tran 0.2p 9n 0 1p

* detector readings at the filter nodes, last 0.3 ns of each dwell
let det_i = v(xselftest.xgilbert_i.out_p) - v(xselftest.xgilbert_i.out_n)
let det_q = v(xselftest.xgilbert_q.out_p) - v(xselftest.xgilbert_q.out_n)
let k = 0
while k < 8
  let t_end = 2n + k * 1n
  let t_start = t_end - 0.3n
  meas tran reading_i avg det_i from = $&t_start to = $&t_end
  meas tran reading_q avg det_q from = $&t_start to = $&t_end
  let degrees = 45 * k
  let i_mv = 1e3 * reading_i
  let q_mv = 1e3 * reading_q
  echo "det_i_mv_$&degrees = $&i_mv"
  echo "det_q_mv_$&degrees = $&q_mv"
  let k = k + 1
end

* collector to emitter, every npn13G2 of the stacks, whole run
let vce0 = vecmax(v(xselftest.xgilbert_i.out_p) - v(xselftest.xgilbert_i.node_a))
let vce1 = vecmax(v(xselftest.xgilbert_i.out_n) - v(xselftest.xgilbert_i.node_a))
let vce2 = vecmax(v(xselftest.xgilbert_i.out_p) - v(xselftest.xgilbert_i.node_b))
let vce3 = vecmax(v(xselftest.xgilbert_i.out_n) - v(xselftest.xgilbert_i.node_b))
let vce4 = vecmax(v(xselftest.xgilbert_i.node_a) - v(xselftest.xgilbert_i.tail))
let vce5 = vecmax(v(xselftest.xgilbert_i.node_b) - v(xselftest.xgilbert_i.tail_b))
let vce6 = vecmax(v(xselftest.xgilbert_q.out_p) - v(xselftest.xgilbert_q.node_a))
let vce7 = vecmax(v(xselftest.xgilbert_q.out_n) - v(xselftest.xgilbert_q.node_a))
let vce8 = vecmax(v(xselftest.xgilbert_q.out_p) - v(xselftest.xgilbert_q.node_b))
let vce9 = vecmax(v(xselftest.xgilbert_q.out_n) - v(xselftest.xgilbert_q.node_b))
let vce10 = vecmax(v(xselftest.xgilbert_q.node_a) - v(xselftest.xgilbert_q.tail))
let vce11 = vecmax(v(xselftest.xgilbert_q.node_b) - v(xselftest.xgilbert_q.tail_b))
let vce12 = vecmax(v(xselftest.ref_p) - v(xselftest.xtap_in.lower_p))
let vce13 = vecmax(v(xselftest.ref_n) - v(xselftest.xtap_in.lower_n))
let vce14 = vecmax(v(xselftest.xtap_in.lower_p) - v(xselftest.xtap_in.emitter))
let vce15 = vecmax(v(xselftest.xtap_in.lower_n) - v(xselftest.xtap_in.emitter))
let vce16 = vecmax(v(xselftest.rf_p) - v(xselftest.xtap_out.lower_p))
let vce17 = vecmax(v(xselftest.rf_n) - v(xselftest.xtap_out.lower_n))
let vce18 = vecmax(v(xselftest.xtap_out.lower_p) - v(xselftest.xtap_out.emitter))
let vce19 = vecmax(v(xselftest.xtap_out.lower_n) - v(xselftest.xtap_out.emitter))
compose vce_each values $&vce0 $&vce1 $&vce2 $&vce3 $&vce4 $&vce5 $&vce6 $&vce7 $&vce8 $&vce9 $&vce10 $&vce11 $&vce12 $&vce13 $&vce14 $&vce15 $&vce16 $&vce17 $&vce18 $&vce19
let vce_max_v = vecmax(vce_each)
echo "vce_max_v = $&vce_max_v"
.endc
.end

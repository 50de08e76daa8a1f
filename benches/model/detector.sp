model block run: detector conversion and noise behind the taps and the hybrid
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.param fc=60e9 aref=0.141 aweak=0.025 edge=50p
.param t1=1.8n t2=3.0n t3=4.2n
.func phase(t) {3.14159*min(max((t-t1)/edge,0),1) - 1.5708*min(max((t-t2)/edge,0),1)
+ + 3.14159*min(max((t-t3)/edge,0),1)}

* supplies, test mode on from the start
vio vddio 0 {vddio}
vcore vdd 0 {vdd}
ven enable_source 0 {vdd}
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

.control
option numdgt=10

* noise at the pins from the quiescent point, tones off
op
noise v(det_i_p, det_i_n) vacp dec 10 1k 1g
setplot noise2
let noise_i = onoise_total
setplot op1
noise v(det_q_p, det_q_n) vacp dec 10 1k 1g
setplot noise4
let noise_q = onoise_total
echo "noise_i_v = $&noise2.noise_i"
echo "noise_q_v = $&noise4.noise_q"

* four output phases, each dwell averaged over its last 0.3 ns at the filter nodes
save v(xgilbert_i.out_p) v(xgilbert_i.out_n) v(xgilbert_q.out_p) v(xgilbert_q.out_n)
tran 0.2p 5.4n 0 1p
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
echo "i0 = $&i0"
echo "i90 = $&i90"
echo "i180 = $&i180"
echo "i270 = $&i270"
echo "q0 = $&q0"
echo "q90 = $&q90"
echo "q180 = $&q180"
echo "q270 = $&q270"
.endc
.end

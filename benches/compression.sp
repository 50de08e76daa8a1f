foyvane compression at 60 ghz, codes 12 and 3 (no section on, every section on)
.param vdd=1.2 vddio=3.3
.include ../netlists/foyvane.spice

* Input steps through -10, -6, -2 dBm, then 2 dB steps from +2 to +18 dBm, 0.13 ns a level
* after a 0.1 ns lead-in. One run steps every level, because each restart from the
* operating point costs as much as a level. The envelope ramps over 20 ps to keep the
* ladder from ringing.
venv envelope 0 pwl(0 0 0.02n 0.1414 0.23n 0.1414 0.25n 0.2241 0.36n 0.2241 0.38n 0.3552
+ 0.49n 0.3552 0.51n 0.5629 0.62n 0.5629 0.64n 0.7087 0.75n 0.7087 0.77n 0.8922
+ 0.88n 0.8922 0.90n 1.1232 1.01n 1.1232 1.03n 1.4140 1.14n 1.4140 1.16n 1.7801
+ 1.27n 1.7801 1.29n 2.2410 1.40n 2.2410 1.42n 2.8213 1.53n 2.8213 1.55n 3.5518)

* 60 ghz tone from 100 ohm differential
bsip sip 0 v = v(envelope) * sin(2 * pi * 60e9 * time)
bsin sin 0 v = -v(envelope) * sin(2 * pi * 60e9 * time)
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

* static code through 1 kohm, normal mode, test counter held clear
vc0 s0 0 0
vc1 s1 0 0
vc2 s2 0 0
vc3 s3 0 0
vten sten 0 0
vstb sstb 0 0
vrst srst 0 0
rc0 s0 code0 1k
rc1 s1 code1 1k
rc2 s2 code2 1k
rc3 s3 code3 1k
rten sten test_en 1k
rstb sstb strobe 1k
rrst srst rst_n 1k

* meter on the detector pins
rdip det_i_p 0 10meg
rdin det_i_n 0 10meg
rdqp det_q_p 0 10meg
rdqn det_q_n 0 10meg

xdut rfin_p rfin_n rfout_p rfout_n code0 code1 code2 code3 test_en strobe rst_n
+ det_i_p det_i_n det_q_p det_q_n vdd vddio 0 foyvane

* peak voltages of the 60 ghz tone, so trapezoidal as in chain
.option method=trap klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7
op
let supply = v(vdd)
set supply = "$&supply"

* every ladder node, the section controls and driver inputs, the quad's nodes and gates
save xdut.xshift.xs1.xc1.p xdut.xshift.xs1.xc1.n xdut.xshift.xs1.xc2.p xdut.xshift.xs1.xc2.n xdut.xshift.xs1.xc3.p xdut.xshift.xs1.xc3.n
save xdut.xshift.xs2.xc1.p xdut.xshift.xs2.xc1.n xdut.xshift.xs2.xc2.p xdut.xshift.xs2.xc2.n xdut.xshift.xs2.xc3.p xdut.xshift.xs2.xc3.n
save xdut.xshift.xs3.xc1.p xdut.xshift.xs3.xc1.n xdut.xshift.xs3.xc2.p xdut.xshift.xs3.xc2.n xdut.xshift.xs3.xc3.p xdut.xshift.xs3.xc3.n
save xdut.xshift.xs4.xc1.p xdut.xshift.xs4.xc1.n xdut.xshift.xs4.xc2.p xdut.xshift.xs4.xc2.n xdut.xshift.xs4.xc3.p xdut.xshift.xs4.xc3.n
save xdut.xshift.xs5.xc1.p xdut.xshift.xs5.xc1.n xdut.xshift.xs5.xc2.p xdut.xshift.xs5.xc2.n xdut.xshift.xs5.xc3.p xdut.xshift.xs5.xc3.n
save xdut.xshift.xs6.xc1.p xdut.xshift.xs6.xc1.n xdut.xshift.xs6.xc2.p xdut.xshift.xs6.xc2.n xdut.xshift.xs6.xc3.p xdut.xshift.xs6.xc3.n
save xdut.xshift.xs7.xc1.p xdut.xshift.xs7.xc1.n xdut.xshift.xs7.xc2.p xdut.xshift.xs7.xc2.n xdut.xshift.xs7.xc3.p xdut.xshift.xs7.xc3.n
save xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.c6 xdut.c7 xdut.swap xdut.swap_b
save xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.swap_n xdut.swap_b_n
save xdut.xshift.qap xdut.xshift.qan xdut.xshift.qbp xdut.xshift.qbn
save xdut.xshift.xquad.gsp xdut.xshift.xquad.gsn xdut.xshift.xquad.gcp xdut.xshift.xquad.gcn
save v(sip) v(sin) v(rfout_p) v(rfout_n)

* Code 12 (line state 0) stops at +14 dBm and code 3 (line state 7) at +18 dBm. At +16 dBm
* in line state 0 and near +20 dBm in line state 7, the junctions on the line and in the
* taps conduct hard and ngspice stops with a timestep too small.
foreach code 12 3
  if $code = 3
    alter vc0 dc = $supply
    alter vc1 dc = $supply
    alter vc2 dc = 0
    alter vc3 dc = 0
    tran 0.25p 1.66n 0 0.5p
  else
    alter vc2 dc = $supply
    alter vc3 dc = $supply
    tran 0.25p 1.4n 0 0.5p
  end

  let emf = v(sip) - v(sin)
  let vout = v(rfout_p) - v(rfout_n)
  wrdata out_$code emf vout
  + xdut.xshift.xs1.xc1.p xdut.xshift.xs1.xc1.n xdut.xshift.xs1.xc2.p xdut.xshift.xs1.xc2.n xdut.xshift.xs1.xc3.p xdut.xshift.xs1.xc3.n
  + xdut.xshift.xs2.xc1.p xdut.xshift.xs2.xc1.n xdut.xshift.xs2.xc2.p xdut.xshift.xs2.xc2.n xdut.xshift.xs2.xc3.p xdut.xshift.xs2.xc3.n
  + xdut.xshift.xs3.xc1.p xdut.xshift.xs3.xc1.n xdut.xshift.xs3.xc2.p xdut.xshift.xs3.xc2.n xdut.xshift.xs3.xc3.p xdut.xshift.xs3.xc3.n
  + xdut.xshift.xs4.xc1.p xdut.xshift.xs4.xc1.n xdut.xshift.xs4.xc2.p xdut.xshift.xs4.xc2.n xdut.xshift.xs4.xc3.p xdut.xshift.xs4.xc3.n
  + xdut.xshift.xs5.xc1.p xdut.xshift.xs5.xc1.n xdut.xshift.xs5.xc2.p xdut.xshift.xs5.xc2.n xdut.xshift.xs5.xc3.p xdut.xshift.xs5.xc3.n
  + xdut.xshift.xs6.xc1.p xdut.xshift.xs6.xc1.n xdut.xshift.xs6.xc2.p xdut.xshift.xs6.xc2.n xdut.xshift.xs6.xc3.p xdut.xshift.xs6.xc3.n
  + xdut.xshift.xs7.xc1.p xdut.xshift.xs7.xc1.n xdut.xshift.xs7.xc2.p xdut.xshift.xs7.xc2.n xdut.xshift.xs7.xc3.p xdut.xshift.xs7.xc3.n
  + xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.c6 xdut.c7 xdut.swap xdut.swap_b
  + xdut.t1 xdut.t2 xdut.t3 xdut.t4 xdut.t5 xdut.t6 xdut.t7 xdut.swap_n xdut.swap_b_n
  + xdut.xshift.qap xdut.xshift.qan xdut.xshift.qbp xdut.xshift.qbn
  + xdut.xshift.xquad.gsp xdut.xshift.xquad.gsn xdut.xshift.xquad.gcp xdut.xshift.xquad.gcn
end
.endc
.end

foyvane code steps at the largest allowed input, gate voltage of every sg13_lv device
.param vdd=1.2 vddio=3.3 pin_dbm=-7.5 tone_deg=90 freq=60e9
.param emf={sqrt(8 * 100 * 1e-3 * pow(10, pin_dbm / 10))}
.param period={1/freq} tone_turn={tone_deg/360}
.include ../netlists/foyvane.spice

* tone at the largest allowed input from 100 ohm differential, ramped over 20 ps
* the code edges sit on whole periods at 60 ghz, so tone_deg is the tone's phase at the
* middle of every code edge. 90 degrees gives the lowest gate limit of a sweep over a whole
* period at ff_cold, the corner with the least margin (make tone-sweep). the input is set by
* the band edges, where the limit is 0.7 to 0.8 db lower than here
venv envelope 0 pwl(0 0 20p {emf / 2})
bsip sip 0 v = v(envelope) * sin(2 * pi * (time / period + tone_turn))
bsin sin 0 v = -v(envelope) * sin(2 * pi * (time / period + tone_turn))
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

* code 3, 12, 3, 4, 11, 4, 3, 11, 12 (line states 7, 0, 7, 8, 15, 8, 7, 15, 0) from 0.5 ns,
* 1.2 ns a state, 50 ps edges: every control rises together and falls together, each both
* with the swap straight and crossed, both ways under the swap, and the swap turns alone
vc0 s0 0 pwl(0 {vdd} 0.475n {vdd} 0.525n 0 1.675n 0 1.725n {vdd} 2.875n {vdd} 2.925n 0 4.075n 0 4.125n {vdd} 5.275n {vdd} 5.325n 0 6.475n 0 6.525n {vdd} 8.875n {vdd} 8.925n 0)
vc1 s1 0 pwl(0 {vdd} 0.475n {vdd} 0.525n 0 1.675n 0 1.725n {vdd} 2.875n {vdd} 2.925n 0 4.075n 0 4.125n {vdd} 5.275n {vdd} 5.325n 0 6.475n 0 6.525n {vdd} 8.875n {vdd} 8.925n 0)
vc2 s2 0 pwl(0 0 0.475n 0 0.525n {vdd} 1.675n {vdd} 1.725n 0 2.875n 0 2.925n {vdd} 4.075n {vdd} 4.125n 0 5.275n 0 5.325n {vdd} 6.475n {vdd} 6.525n 0 8.875n 0 8.925n {vdd})
vc3 s3 0 pwl(0 0 0.475n 0 0.525n {vdd} 1.675n {vdd} 1.725n 0 4.075n 0 4.125n {vdd} 5.275n {vdd} 5.325n 0 7.675n 0 7.725n {vdd})
rc0 s0 code0 1k
rc1 s1 code1 1k
rc2 s2 code2 1k
rc3 s3 code3 1k

* normal mode, test counter held clear
vten sten 0 0
vstb sstb 0 0
vrst srst 0 0
rten sten test_en 1k
rstb sstb strobe 1k
rrst srst rst_n 1k

* input wires
cw0 code0 0 5f
cw1 code1 0 5f
cw2 code2 0 5f
cw3 code3 0 5f
cwten test_en 0 5f
cwstb strobe 0 5f
cwrst rst_n 0 5f

* meter on the detector pins
rdip det_i_p 0 10meg
rdin det_i_n 0 10meg
rdqp det_q_p 0 10meg
rdqn det_q_n 0 10meg

xdut rfin_p rfin_n rfout_p rfout_n code0 code1 code2 code3 test_en strobe rst_n
+ det_i_p det_i_n det_q_p det_q_n vdd vddio 0 foyvane

* a peak voltage of the 60 ghz tone, so trapezoidal as in chain
.option method=trap klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=7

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
save v(sip) v(sin)
tran 0.25p 10.1n 0 0.25p

let emf = v(sip) - v(sin)
wrdata nodes emf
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
.endc
.end

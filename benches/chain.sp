foyvane transient, code stepped through the 16 states under a -10 dbm tone
.param vdd=1.2 vddio=3.3
.include ../netlists/foyvane.spice

* -10 dbm at 60 ghz from 100 ohm differential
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

* Code counts up from 0.45 ns, one state every 0.6 ns, with 50 ps edges. Codes 3 and 11
* (line states 7 and 15) are held 0.7 ns and codes 4 and 12 (line states 8 and 0) 0.95 ns,
* because at ss_cold c7 rises up to 0.77 ns and c1 falls up to 1.07 ns after their code change.
* Code 8 is held 0.8 ns, because with 0.6 ns its line state stayed settled for only 142 ps
* at ss_hot, short of the window. The last code is held 1.15 ns, since the controls follow
* the code by up to 1 ns.
vc0 s0 0 pwl(0 0 0.425n 0 0.475n {vdd} 1.025n {vdd} 1.075n 0 1.625n 0 1.675n {vdd} 2.325n {vdd}
+ 2.375n 0 3.275n 0 3.325n {vdd} 3.875n {vdd} 3.925n 0 4.475n 0 4.525n {vdd} 5.075n {vdd}
+ 5.125n 0 5.875n 0 5.925n {vdd} 6.475n {vdd} 6.525n 0 7.075n 0 7.125n {vdd} 7.775n {vdd}
+ 7.825n 0 8.725n 0 8.775n {vdd} 9.325n {vdd} 9.375n 0 9.925n 0 9.975n {vdd})
vc1 s1 0 pwl(0 0 1.025n 0 1.075n {vdd} 2.325n {vdd} 2.375n 0 3.875n 0 3.925n {vdd} 5.075n {vdd}
+ 5.125n 0 6.475n 0 6.525n {vdd} 7.775n {vdd} 7.825n 0 9.325n 0 9.375n {vdd})
vc2 s2 0 pwl(0 0 2.325n 0 2.375n {vdd} 5.075n {vdd} 5.125n 0 7.775n 0 7.825n {vdd})
vc3 s3 0 pwl(0 0 5.075n 0 5.125n {vdd})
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

* Gear's numerical damping turns the phase of a long line by up to 3 degrees, so the chain
* runs trapezoidal. Its phase error falls with the square of the step: at 0.5 ps the phases
* sat up to 1.05 degrees from the sparams bench, at 0.25 ps within 0.25 degree.
.option method=trap klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* the controls are written too, to place each state's window after they settle
save v(sip) v(sin) v(rfout_p) v(rfout_n) v(vdd)
save xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.c6 xdut.c7 xdut.swap xdut.swap_b
tran 0.25p 11.10n 0 0.25p

let emf = v(sip) - v(sin)
let vout = v(rfout_p) - v(rfout_n)
let supply = v(vdd)
wrdata chain.txt emf vout supply
+ xdut.c1 xdut.c2 xdut.c3 xdut.c4 xdut.c5 xdut.c6 xdut.c7 xdut.swap xdut.swap_b
.endc
.end

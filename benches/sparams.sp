foyvane differential s-parameters, 16 states
.param vdd=1.2 vddio=3.3

* the rows' band. make touchstone widens it to 1 to 110 GHz in 0.5 GHz steps, which keeps
* every point of this band
.param fstart=55e9 fstop=65e9 points=21
.csparam fstart={fstart}
.csparam fstop={fstop}
.csparam points={points}
.include ../netlists/foyvane.spice

* 100 ohm differential ports
vsip sip 0 dc 0 ac 0.5
vsin sin 0 dc 0 ac -0.5
rip sip rfin_p 50
rin sin rfin_n 50
vsop sop 0 dc 0 ac 0
vson son 0 dc 0 ac 0
rop sop rfout_p 50
ron son rfout_n 50

* supplies and static logic inputs, 1 kohm source
vdd vdd 0 {vdd}
vddio vddio 0 {vddio}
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

.control
save v(rfin_p) v(rfin_n) v(rfout_p) v(rfout_n) v(vdd)
set wr_singlescale
set wr_vecnames
option numdgt=10
op
let supply = v(vdd)
set supply = "$&supply"

set state = 0
while $state < 16
  let bit3 = floor($state / 8)
  let bit2 = floor(($state - 8 * bit3) / 4)
  let bit1 = floor(($state - 8 * bit3 - 4 * bit2) / 2)
  let bit0 = $state - 8 * bit3 - 4 * bit2 - 2 * bit1
  let level0 = $supply * bit0
  let level1 = $supply * bit1
  let level2 = $supply * bit2
  let level3 = $supply * bit3
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter vc3 dc = $&level3

  * forward
  alter vsip ac = 0.5
  alter vsin ac = -0.5
  alter vsop ac = 0
  alter vson ac = 0
  ac lin $&points $&fstart $&fstop
  let vin = v(rfin_p) - v(rfin_n)
  let vout = v(rfout_p) - v(rfout_n)
  wrdata forward_$state vin vout

  * reverse
  alter vsip ac = 0
  alter vsin ac = 0
  alter vsop ac = 0.5
  alter vson ac = -0.5
  ac lin $&points $&fstart $&fstop
  let vin = v(rfin_p) - v(rfin_n)
  let vout = v(rfout_p) - v(rfout_n)
  wrdata reverse_$state vin vout
  destroy all

  let next = $state + 1
  set state = "$&next"
end
.endc
.end

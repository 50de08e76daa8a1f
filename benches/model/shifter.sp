model comparison run: the whole circuit at transistor level, forward, 16 states
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/netlists/foyvane.spice

* 100 ohm differential ports
vsip sip 0 dc 0 ac 0.5
vsin sin 0 dc 0 ac -0.5
rip sip rfin_p 50
rin sin rfin_n 50
rop rfout_p 0 50
ron rfout_n 0 50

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
  ac lin 21 55g 65g
  let vin = v(rfin_p) - v(rfin_n)
  let vout = v(rfout_p) - v(rfout_n)
  wrdata shifter_$state vin vout
  destroy all
  let next = $state + 1
  set state = "$&next"
end
.endc
.end

control logic and drivers, transient
.param vdd=1.2
* 0 leaves the decoupling cells out, for the figures without them
.param decoupled=1
.include $ROOT/build/ctrl/foyvane_ctrl.spice

* supply: 1 nh of bond wire and package, then 1 ohm of on-chip wiring to the drivers
vsup vdd_board 0 {vdd}
lbond vdd_board vdd_pin 1n
rdd vdd_pin vdd 1

* ammeters on the local rail, logic and drivers apart
vmctrl vdd vdd_ctrl 0
vmdrv vdd vdd_drv 0

* code 12 3 4 3 11 12 1 6 15 (line states 0 7 8 7 15 0 5 10 3) every 4 ns from 2 ns, then
* 12 at 42 ns while in test mode
vcode0 src0 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 18n {vdd} 18.05n 0 22n 0 22.05n {vdd} 26n {vdd} 26.05n 0 30n 0 30.05n {vdd} 42n {vdd} 42.05n 0)
vcode1 src1 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 18n {vdd} 18.05n 0 26n 0 26.05n {vdd} 42n {vdd} 42.05n 0)
vcode2 src2 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 6n 0 6.05n {vdd} 10n {vdd} 10.05n 0 18n 0 18.05n {vdd} 22n {vdd} 22.05n 0 26n 0 26.05n {vdd})
vcode3 src3 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 14n 0 14.05n {vdd} 22n {vdd} 22.05n 0 30n 0 30.05n {vdd})

* test mode from 36 to 112 ns, counter cleared at 38 ns, strobe at 50 MHz from 44 ns
vtest srctest 0 pwl(0 0 36n 0 36.05n {vdd} 112n {vdd} 112.05n 0)
vrst srcrst 0 pwl(0 {vdd} 38n {vdd} 38.05n 0 40n 0 40.05n {vdd})
vstrobe srcstrobe 0 pulse(0 {vdd} 44n 50p 50p 9.95n 20n)

* source resistance and input wire
rcode0 src0 code0 1k
rcode1 src1 code1 1k
rcode2 src2 code2 1k
rcode3 src3 code3 1k
rtest srctest test_en 1k
rrst srcrst rst_n 1k
rstrobe srcstrobe strobe 1k
cwcode0 code0 0 5f
cwcode1 code1 0 5f
cwcode2 code2 0 5f
cwcode3 code3 0 5f
cwtest test_en 0 5f
cwrst rst_n 0 5f
cwstrobe strobe 0 5f

xctrl code0 code1 code2 code3 test_en strobe rst_n th0 th1 th2 th3 th4 th5 th6 swap_n swap_b_n vdd_ctrl 0 foyvane_ctrl

* wire from the logic to each driver
cwth0 th0 0 10f
cwth1 th1 0 10f
cwth2 th2 0 10f
cwth3 th3 0 10f
cwth4 th4 0 10f
cwth5 th5 0 10f
cwth6 th6 0 10f
cwswap swap_n 0 10f
cwswapb swap_b_n 0 10f

xd1 th0 ctl1 vdd_drv 0 driver
xd2 th1 ctl2 vdd_drv 0 driver
xd3 th2 ctl3 vdd_drv 0 driver
xd4 th3 ctl4 vdd_drv 0 driver
xd5 th4 ctl5 vdd_drv 0 driver
xd6 th5 ctl6 vdd_drv 0 driver
xd7 th6 ctl7 vdd_drv 0 driver
xd8 swap_n swap vdd_drv 0 driver
xd9 swap_b_n swap_b vdd_drv 0 driver

* decoupling, one cell beside each driver
.if (decoupled == 1)
xdc1 vdd 0 decap
xdc2 vdd 0 decap
xdc3 vdd 0 decap
xdc4 vdd 0 decap
xdc5 vdd 0 decap
xdc6 vdd 0 decap
xdc7 vdd 0 decap
xdc8 vdd 0 decap
xdc9 vdd 0 decap
.endif

* load estimates: three varactor units per section control, 350 fF at the top of the swing
cl1 ctl1 0 350f
cl2 ctl2 0 350f
cl3 ctl3 0 350f
cl4 ctl4 0 350f
cl5 ctl5 0 350f
cl6 ctl6 0 350f
cl7 ctl7 0 350f

* load estimates: swap quad gates, 127 fF at the top of the swing
clswap swap 0 127f
clswapb swap_b 0 127f

* wire to the sections and the quad
cw1 ctl1 0 20f
cw2 ctl2 0 20f
cw3 ctl3 0 20f
cw4 ctl4 0 20f
cw5 ctl5 0 20f
cw6 ctl6 0 20f
cw7 ctl7 0 20f
cwswapl swap 0 20f
cwswapbl swap_b 0 20f

.control
save v(vdd) v(code0) v(code2) v(ctl1) v(ctl2) v(ctl3) v(ctl4) v(ctl5) v(ctl6) v(ctl7) v(swap) v(swap_b)
save i(vsup) i(vmdrv) i(vmctrl)
tran 0.5n 118n 0 5p

let rail = v(vdd)[0]
let low = 0.1 * rail
let half = 0.5 * rail
let high = 0.9 * rail

* every edge of the four largest changes and of the swap alone, each timed from its change
compose rises values 2e-9 10e-9 2e-9 10e-9 2e-9 10e-9 2e-9 10e-9 2e-9 10e-9 2e-9 10e-9 2e-9 10e-9 6e-9 14e-9 10e-9 18e-9
compose falls values 6e-9 18e-9 6e-9 18e-9 6e-9 18e-9 6e-9 18e-9 6e-9 18e-9 6e-9 18e-9 6e-9 18e-9 10e-9 18e-9 6e-9 14e-9
let edge = 0
let k = 0
foreach line ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 swap swap_b
  foreach count 1 2
    let up = rises[k]
    let down = falls[k]
    meas tran rise$count$line trig v($line) val=$&low td=$&up rise=1 targ v($line) val=$&high td=$&up rise=1
    meas tran fall$count$line trig v($line) val=$&high td=$&down fall=1 targ v($line) val=$&low td=$&down fall=1
    let edge = max(edge, max(rise$count$line, fall$count$line))
    let k = k + 1
  end
end

* line state 0 to 7, 7 to 8 and 8 to 7: code0 rises first at 2 ns, code2 rises first at
* 6 ns and falls for the second time at 10 ns
let delay = 0
foreach line ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7
  meas tran up_$line trig v(code0) val=$&half rise=1 targ v($line) val=$&half rise=1
  meas tran down_$line trig v(code2) val=$&half rise=1 targ v($line) val=$&half fall=1
  let delay = max(delay, max(up_$line, down_$line))
end
meas tran up_swap trig v(code2) val=$&half rise=1 targ v(swap) val=$&half rise=1
meas tran down_swap_b trig v(code2) val=$&half rise=1 targ v(swap_b) val=$&half fall=1
meas tran down_swap trig v(code2) val=$&half fall=2 targ v(swap) val=$&half fall=1
meas tran up_swap_b trig v(code2) val=$&half fall=2 targ v(swap_b) val=$&half rise=1
let delay = max(delay, max(max(up_swap, down_swap), max(up_swap_b, down_swap_b)))

let edge_ps = edge * 1e12
let delay_ns = delay * 1e9
print edge_ps
print delay_ns

* pin current, driver current and the charge that the drivers and logic draw, for the four
* largest changes, each over its 4 ns dwell
let pin_current = -i(vsup)
let driver_current = i(vmdrv)
let load_current = i(vmdrv) + i(vmctrl)
compose starts values 2e-9 6e-9 10e-9 18e-9
let peak = 0
let driver_peak = 0
let charge = 0
let k = 0
foreach change 0_to_7 7_to_8 8_to_7 15_to_0
  let begin = starts[k]
  let finish = begin + 4e-9
  meas tran pin_$change max pin_current from=$&begin to=$&finish
  meas tran drivers_$change max driver_current from=$&begin to=$&finish
  meas tran charge_$change integ load_current from=$&begin to=$&finish
  let peak = max(peak, pin_$change)
  let driver_peak = max(driver_peak, drivers_$change)
  let charge = max(charge, charge_$change)
  let k = k + 1
end
meas tran lowest min v(vdd) from=1n to=118n

* idle current before the first change, mostly the gate leakage of the decoupling
meas tran idle avg pin_current from=0.5n to=1.9n

let peak_current_ma = peak * 1e3
let driver_peak_ma = driver_peak * 1e3
let switch_charge_pc = charge * 1e12
let rail_droop_mv = (rail - lowest) * 1e3
let idle_current_ua = idle * 1e6
print peak_current_ma
print driver_peak_ma
print switch_charge_pc
print rail_droop_mv
print idle_current_ua

* decode check: sample time, then the line state expected there
compose sample values 1.5e-9 5.5e-9 9.5e-9 13.5e-9 17.5e-9 21.5e-9 25.5e-9 29.5e-9 33.5e-9 41.5e-9 43.5e-9 53e-9 73e-9 93e-9 111e-9 117e-9
compose expected values 0 7 8 7 15 0 5 10 3 4 4 5 6 7 8 0
define wrong(level, want, rail) want * (level lt 0.9 * rail) + (1 - want) * (level gt 0.1 * rail)
let errors = 0
let i = 0
while i lt length(sample)
  let n = mean(time lt sample[i]) * length(time)
  let upper = (expected[i] gt 7)
  let step = expected[i] - 8 * upper
  let supply = v(vdd)[n]
  let errors = errors + wrong(v(ctl1)[n], (step gt 0), supply) + wrong(v(ctl2)[n], (step gt 1), supply)
  let errors = errors + wrong(v(ctl3)[n], (step gt 2), supply) + wrong(v(ctl4)[n], (step gt 3), supply)
  let errors = errors + wrong(v(ctl5)[n], (step gt 4), supply) + wrong(v(ctl6)[n], (step gt 5), supply)
  let errors = errors + wrong(v(ctl7)[n], (step gt 6), supply)
  let errors = errors + wrong(v(swap)[n], upper, supply) + wrong(v(swap_b)[n], 1 - upper, supply)
  let i = i + 1
end
let decode_errors = errors
print decode_errors
.endc
.end

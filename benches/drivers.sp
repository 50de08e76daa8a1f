control logic and drivers, transient
.param vdd=1.2
.include $ROOT/build/ctrl/foyvane_ctrl.spice

vsup vdd 0 {vdd}

* code 0 7 8 15 5 10 3 every 4 ns from 2 ns, then 12 at 34 ns while in test mode
vcode0 src0 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 18n {vdd} 18.05n 0 22n 0 22.05n {vdd} 34n {vdd} 34.05n 0)
vcode1 src1 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 14n {vdd} 14.05n 0 18n 0 18.05n {vdd} 34n {vdd} 34.05n 0)
vcode2 src2 0 pwl(0 0 2n 0 2.05n {vdd} 6n {vdd} 6.05n 0 10n 0 10.05n {vdd} 18n {vdd} 18.05n 0 34n 0 34.05n {vdd})
vcode3 src3 0 pwl(0 0 6n 0 6.05n {vdd} 14n {vdd} 14.05n 0 18n 0 18.05n {vdd} 22n {vdd} 22.05n 0 34n 0 34.05n {vdd})

* test mode from 28 to 104 ns, counter cleared at 30 ns, strobe at 50 MHz from 36 ns
vtest srctest 0 pwl(0 0 28n 0 28.05n {vdd} 104n {vdd} 104.05n 0)
vrst srcrst 0 pwl(0 {vdd} 30n {vdd} 30.05n 0 32n 0 32.05n {vdd})
vstrobe srcstrobe 0 pulse(0 {vdd} 36n 50p 50p 9.95n 20n)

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

xctrl code0 code1 code2 code3 test_en strobe rst_n th0 th1 th2 th3 th4 th5 th6 swap_n swap_b_n vdd 0 foyvane_ctrl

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

xd1 th0 ctl1 vdd 0 driver
xd2 th1 ctl2 vdd 0 driver
xd3 th2 ctl3 vdd 0 driver
xd4 th3 ctl4 vdd 0 driver
xd5 th4 ctl5 vdd 0 driver
xd6 th5 ctl6 vdd 0 driver
xd7 th6 ctl7 vdd 0 driver
xd8 swap_n swap vdd 0 driver
xd9 swap_b_n swap_b vdd 0 driver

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
save v(vdd) v(code0) v(code3) v(ctl1) v(ctl2) v(ctl3) v(ctl4) v(ctl5) v(ctl6) v(ctl7) v(swap) v(swap_b)
tran 0.5n 110n 0 5p

let rail = v(vdd)[0]
let low = 0.1 * rail
let half = 0.5 * rail
let high = 0.9 * rail

* first edge each way on every control
let edge = 0
foreach line ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7 swap swap_b
  meas tran rise_$line trig v($line) val=$&low rise=1 targ v($line) val=$&high rise=1
  meas tran fall_$line trig v($line) val=$&high fall=1 targ v($line) val=$&low fall=1
  let edge = max(edge, max(rise_$line, fall_$line))
end

* code 0 to 7, 7 to 8 and 15 to 5
let delay = 0
foreach line ctl1 ctl2 ctl3 ctl4 ctl5 ctl6 ctl7
  meas tran up_$line trig v(code0) val=$&half rise=1 targ v($line) val=$&half rise=1
  meas tran down_$line trig v(code3) val=$&half rise=1 targ v($line) val=$&half fall=1
  let delay = max(delay, max(up_$line, down_$line))
end
meas tran up_swap trig v(code3) val=$&half rise=1 targ v(swap) val=$&half rise=1
meas tran down_swap_b trig v(code3) val=$&half rise=1 targ v(swap_b) val=$&half fall=1
meas tran down_swap trig v(code3) val=$&half fall=1 targ v(swap) val=$&half fall=1
meas tran up_swap_b trig v(code3) val=$&half fall=1 targ v(swap_b) val=$&half rise=1
let delay = max(delay, max(max(up_swap, down_swap), max(up_swap_b, down_swap_b)))

let edge_ps = edge * 1e12
let delay_ns = delay * 1e9
print edge_ps
print delay_ns

* decode check: sample time, then the state expected there
compose sample values 1.5e-9 5.5e-9 9.5e-9 13.5e-9 17.5e-9 21.5e-9 25.5e-9 33.5e-9 35.5e-9 45e-9 65e-9 85e-9 103e-9 109e-9
compose expected values 0 7 8 15 5 10 3 0 0 1 2 3 4 12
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

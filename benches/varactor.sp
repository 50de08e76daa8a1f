varactor c and q at 60 ghz
.param vdd=1.2

* differential drive through 50 ohm a side
vsp sp 0 dc 0 ac 0.5
vsn sn 0 dc 0 ac -0.5
rp sp a 50
rn sn b 50

vin in 0 {vdd}
vsup vsup 0 {vdd}
xdrv in ctl vsup 0 driver
xdut a b ctl varactor

.control
ac lin 1 60g 60g
let y = i(vsp) / (v(b) - v(a))
let c_min_ff = 2e15 * imag(y) / (2 * pi * 60e9)
let q_min = imag(y) / real(y)
print c_min_ff q_min
alter vin dc = 0
ac lin 1 60g 60g
let y = i(vsp) / (v(b) - v(a))
let c_max_ff = 2e15 * imag(y) / (2 * pi * 60e9)
let q_max = imag(y) / real(y)
let ratio = c_max_ff / ac1.c_min_ff
print c_max_ff q_max ratio
.endc
.end

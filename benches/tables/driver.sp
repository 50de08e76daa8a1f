control driver against load
.param cload=50f

vsup vdd 0 {vdd}

* logic edge into the logic's own output buffer and the wire to the driver
vsrc src 0 pulse(0 {vdd} 0.5n 50p 50p 1.95n 4n)
rsrc src th 1k
xbuf buf th vdd 0 sg13g2_buf_16
cwire buf 0 10f
xdrv buf ctl vdd 0 driver
cl ctl 0 {cload}

.control
set num_threads=1
foreach load 50f 100f 150f 200f 250f 285f 300f 350f 400f
  alterparam cload = $load
  reset
  save v(buf) v(ctl)
  tran 1p 3.5n 0 2p
  let rail = v(ctl)[0]
  let mid = 0.5 * rail
  let low = 0.1 * rail
  let high = 0.9 * rail
  meas tran fall_delay trig v(buf) val=$&mid rise=1 targ v(ctl) val=$&mid fall=1
  meas tran rise_delay trig v(buf) val=$&mid fall=1 targ v(ctl) val=$&mid rise=1
  meas tran fall_edge trig v(ctl) val=$&high fall=1 targ v(ctl) val=$&low fall=1
  meas tran rise_edge trig v(ctl) val=$&low rise=1 targ v(ctl) val=$&high rise=1
  echo driver load $load fall_delay $&fall_delay rise_delay $&rise_delay fall_edge $&fall_edge rise_edge $&rise_edge
end
.endc
.end

section bloch phase and impedance
.param vdd=1.2
.include ../netlists/section.spice

* ports, 50 ohm a side, sources at the a end then the b end
vsap sap 0 dc 0 ac 0.5
vsan san 0 dc 0 ac -0.5
rap sap ap 50
ran san an 50
vsbp sbp 0 dc 0 ac 0
vsbn sbn 0 dc 0 ac 0
rbp sbp bp 50
rbn sbn bn 50

* control held by the driver, input from the logic
vin in 0 {vdd}
vsup vsup 0 {vdd}
xdrv in ctl vsup 0 driver
xdut ap an bp bn ctl section

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* depleted then inverted, each driven from both ends
let level = 0
while level < 2
  if level = 1
    alter vin dc = 0
  end
  alter vsap ac = 0.5
  alter vsan ac = -0.5
  alter vsbp ac = 0
  alter vsbn ac = 0
  ac lin 7 59g 62g
  let va = v(ap) - v(an)
  let vb = v(bp) - v(bn)
  if level = 0
    wrdata forward0.txt va vb
  else
    wrdata forward1.txt va vb
  end
  alter vsap ac = 0
  alter vsan ac = 0
  alter vsbp ac = 0.5
  alter vsbn ac = -0.5
  ac lin 7 59g 62g
  let va = v(ap) - v(an)
  let vb = v(bp) - v(bn)
  if level = 0
    wrdata reverse0.txt va vb
  else
    wrdata reverse1.txt va vb
  end
  let level = level + 1
end
.endc
.end

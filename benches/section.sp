section and ladder cell bloch phase and impedance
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

* one cell alone, on ports of its own
vcap scap 0 dc 0 ac 0.5
vcan scan 0 dc 0 ac -0.5
rcap scap cap 50
rcan scan can 50
vcbp scbp 0 dc 0 ac 0
vcbn scbn 0 dc 0 ac 0
rcbp scbp cbp 50
rcbn scbn cbn 50

* each control held by its own driver, input from the logic
vin in 0 {vdd}
vsup vsup 0 {vdd}
xdrv in ctl vsup 0 driver
xdut ap an bp bn ctl section
xdrvcell in ctlcell vsup 0 driver
xcell cap can cbp cbn ctlcell ladder_cell l={section_l/3} c={section_c/3}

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
  alter vcap ac = 0.5
  alter vcan ac = -0.5
  alter vsbp ac = 0
  alter vsbn ac = 0
  alter vcbp ac = 0
  alter vcbn ac = 0
  ac lin 13 59g 65g
  let va = v(ap) - v(an)
  let vb = v(bp) - v(bn)
  let ca = v(cap) - v(can)
  let cb = v(cbp) - v(cbn)
  if level = 0
    wrdata forward0.txt va vb
    wrdata cell_forward0.txt ca cb
  else
    wrdata forward1.txt va vb
    wrdata cell_forward1.txt ca cb
  end
  alter vsap ac = 0
  alter vsan ac = 0
  alter vcap ac = 0
  alter vcan ac = 0
  alter vsbp ac = 0.5
  alter vsbn ac = -0.5
  alter vcbp ac = 0.5
  alter vcbn ac = -0.5
  ac lin 13 59g 65g
  let va = v(ap) - v(an)
  let vb = v(bp) - v(bn)
  let ca = v(cap) - v(can)
  let cb = v(cbp) - v(cbn)
  if level = 0
    wrdata reverse0.txt va vb
    wrdata cell_reverse0.txt ca cb
  else
    wrdata reverse1.txt va vb
    wrdata cell_reverse1.txt ca cb
  end
  let level = level + 1
end
.endc
.end

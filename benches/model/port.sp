model block run: port with its tap, test mode off, differential y-parameters
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST

* pad side driven first, the line side held at 0 v
vpp pad_p 0 dc 0 ac 0.5
vpn pad_n 0 dc 0 ac -0.5
vlp line_p 0 dc 0 ac 0
vln line_n 0 dc 0 ac 0
xdut pad_p pad_n line_p line_n 0 port

* the tap on the line side, held off by the test bias as in the shifter
vio vddio 0 {vddio}
vcore vdd 0 {vdd}
ven enable_source 0 0
ren enable_source test_en 1k
xbias test_en vdd vddio vtest nbias off 0 testbias
xtap line_p line_n tap_out_p tap_out_n vtest nbias off 0 tap

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
ac lin 21 55g 65g
let y11 = (i(vpn) - i(vpp)) / 2
let y21 = (i(vln) - i(vlp)) / 2
wrdata port_pad y11 y21

alter vpp ac = 0
alter vpn ac = 0
alter vlp ac = 0.5
alter vln ac = -0.5
ac lin 21 55g 65g
let y12 = (i(vpn) - i(vpp)) / 2
let y22 = (i(vln) - i(vlp)) / 2
wrdata port_line y12 y22
.endc
.end

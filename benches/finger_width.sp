varactor finger tuning against width at 60 ghz
.param vdd=1.2
.param width=1.25u length=0.15u
.csparam width={width}
.csparam supply={vdd}

* one finger on each gate, as magic writes a drawn finger, at the drawn width and at twice it
vsp1 sp1 0 dc 0 ac 0.5
vsn1 sn1 0 dc 0 ac -0.5
rp1 sp1 a1 50
rn1 sn1 b1 50
xa1 ctl a1 ctl ctl sg13_lv_pmos w={width} l={length} ng=1 ad={0.19u*width} pd={width+0.38u} rfmode=1 pre_layout=0
xb1 ctl b1 ctl ctl sg13_lv_pmos w={width} l={length} ng=1 ad={0.19u*width} pd={width+0.38u} rfmode=1 pre_layout=0

vsp2 sp2 0 dc 0 ac 0.5
vsn2 sn2 0 dc 0 ac -0.5
rp2 sp2 a2 50
rn2 sn2 b2 50
xa2 ctl a2 ctl ctl sg13_lv_pmos w={2*width} l={length} ng=1 ad={0.38u*width} pd={2*width+0.38u} rfmode=1 pre_layout=0
xb2 ctl b2 ctl ctl sg13_lv_pmos w={2*width} l={length} ng=1 ad={0.38u*width} pd={2*width+0.38u} rfmode=1 pre_layout=0

vctl ctl 0 0

.control
set num_threads=1
ac lin 1 60g 60g
let c_min_1 = 2e15 * imag(i(vsp1) / (v(b1) - v(a1))) / (2 * pi * 60e9)
let c_min_2 = 2e15 * imag(i(vsp2) / (v(b2) - v(a2))) / (2 * pi * 60e9)
alter vctl dc = supply
ac lin 1 60g 60g
let c_max_1 = 2e15 * imag(i(vsp1) / (v(b1) - v(a1))) / (2 * pi * 60e9)
let c_max_2 = 2e15 * imag(i(vsp2) / (v(b2) - v(a2))) / (2 * pi * 60e9)

* fit dc = k (w + w0) through both widths
let dc_drawn_ff = real(c_max_1 - ac1.c_min_1)
let dc_double_ff = real(c_max_2 - ac1.c_min_2)
let w_um = width * 1e6
let k_ff_per_um = (dc_double_ff - dc_drawn_ff) / w_um
let w0_um = dc_drawn_ff / k_ff_per_um - w_um
let offset_share = w0_um / (w_um + w0_um)
print dc_drawn_ff dc_double_ff k_ff_per_um w0_um offset_share
.endc
.end

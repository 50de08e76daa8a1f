.include ../models/inductor.spice

.subckt port pad_p pad_n line_p line_n vss
* 20 x 20 um mim, 0.6 pf, 4 ohm at 60 ghz
cp pad_p line_p cap_cmim w=20u l=20u
cn pad_n line_n cap_cmim w=20u l=20u

* dc return holding the line at 0 v, above the band's impedance, with 8 ff/nh of winding
* capacitance as every spiral here. 400 ph gives the least mean loss at ss_hot once the
* winding capacitance is counted (600 ph: +0.04 db)
xlp line_p vss spiral l=400p cp=3.2f
xln line_n vss spiral l=400p cp=3.2f

* bottom plate and pad wiring
cbp line_p 0 10f
cbn line_n 0 10f
.ends port

.include ../models/inductor.spice

.subckt cm_return p n vss
* A code change kicks the line's common mode through every varactor on the switching
* controls, and the port inductors alone return it too slowly. A centre-tapped spiral at
* the middle of the line returns the common mode through a quarter of its inductance,
* and its tuning caps make an open tank at 60 ghz for the differential line.
* k of 0.6 is taken for a symmetric two-turn spiral, 8 ff/nh of winding capacitance
xl p n vss spiral_ct l=600p k=0.6 cp=4.8f

* 6.9 ff a side, with the winding capacitance resonating 600 ph at 60 ghz
cp p vss cap_cmim w=2.1u l=2.1u
cn n vss cap_cmim w=2.1u l=2.1u
.ends cm_return

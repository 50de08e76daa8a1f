.subckt decap vdd vss
* one cell beside each driver, nine on the rail, about 300 pf together. sized for a droop of
* 1.5 % of vdd on the largest code change (8 to 7, 5.5 pc at ff_cold), because the rising
* controls end on the drooped rail: a quarter of this size, for 5 %, made them 17 % slower
* at ss_hot
* behind 1 nh of bond wire the rail rings near 290 mhz at 1.8 ohm, and the 1 ohm of on-chip
* wiring takes the ring to a fifth within one period
* pmos in inversion for its thinner oxide. at l = 1 um the channel's own rc is estimated at
* 15 ps at tt and 35 ps at ss_hot, and it grows with l squared
* gate tunnelling draws 0.03 to 1.3 ua a cell (ss_cold to ff_hot)
* each 10 um finger needs its own gate contact. the kit's rf card, which puts its gate and
* well resistances on each device, doubles the droop when the 240 fingers are one device
xc vdd vss vdd vdd sg13_lv_pmos w=2400u l=1u ng=240 as=459p ad=456p ps=2511.8u pd=2491.2u
.ends decap

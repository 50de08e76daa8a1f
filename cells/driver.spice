.subckt driver in out vdd vss
* sized for one section control (three varactor units, up to 350 fF) and 20 fF of wire,
* under 100 ps at ss_hot from a buf_16. the swap quad gates are half that load
xn out in vss vss sg13_lv_nmos w=24u l=0.13u ng=12 as=5.16p ad=4.56p ps=33.16u pd=28.56u
* 2.2 times the nmos for equal edges
xp out in vdd vdd sg13_lv_pmos w=52u l=0.13u ng=26 as=10.48p ad=9.88p ps=66.48u pd=61.88u

.ends driver

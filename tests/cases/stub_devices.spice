* Stand-in devices and supply for the bench tests

* Every transistor of the trim paths is a 1 kOhm resistor from drain to source
.param vdd=1.2
.subckt sg13_lv_nmos d g s b w=1u l=0.13u ng=1
r d s 1k
.ends sg13_lv_nmos
.subckt sg13_lv_pmos d g s b w=1u l=0.13u ng=1
r d s 1k
.ends sg13_lv_pmos

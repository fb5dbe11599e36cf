* PMOS at the top level and an NMOS inside a subcircuit
.subckt cell a g vss
XM3 a g vss vss sg13_lv_nmos w=2u l=0.5u ng=2
.ends
vdd vdd 0 1.2
vg g 0 0.6
vd d 0 0.6
XM1 d g vdd vdd sg13_lv_pmos
+ w=10u l=1u ng=1
x1 d g 0 cell
r1 d 0 100k

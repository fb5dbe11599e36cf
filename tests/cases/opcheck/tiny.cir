* Follower block with a mirror sink, a diode and a dummy
.subckt tiny_n D G S B
XM1 D G S B sg13_lv_nmos w=2.000u l=0.500u ng=1
.ends tiny_n
.subckt tiny VDD VSS INP INN OUT IBIAS
XD IBIAS IBIAS VSS VSS tiny_n
XS OUT IBIAS VSS VSS tiny_n
XF VDD INP OUT VSS tiny_n
XX VSS VSS VSS VSS tiny_n
.ends tiny

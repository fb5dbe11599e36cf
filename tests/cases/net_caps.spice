* Written for tests/test_net_caps.py: an extraction's form, with made-up values
.subckt cell A B VSS
X0 A B VSS VSS sg13_lv_nmos w=1u l=1u
C0 A VSS 2.5f
C1 VSS A 0.5f
C2 A B 1.2e-15
C3 B VSS 0.003p
C4 A A 9f
.ends cell

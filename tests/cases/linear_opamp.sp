* Linear stand-in for opamp_ab: 60 dB, a pole at 10 kHz, two at 100 MHz, 100 Ohm out and
* 1 pF on INN, so with the bench's 5 pF the loop has a fourth pole at 265.3 MHz.
* The input capacitance also keeps the current injection finite, as a gate does.
.subckt opamp_ab VDD VSS INP INN OUT IBIAS
Rsupply VDD VSS 1meg
Rbias IBIAS VSS 10k
Cin INN VSS 1p
G1 VSS n1 INP INN 1m
R1 n1 VSS 1meg
C1 n1 VSS 15.915p
E2 m2 VSS n1 VSS 1
R2 m2 n2 1k
C2 n2 VSS 1.5915p
E3 m3 VSS n2 VSS 1
R3 m3 n3 1k
C3 n3 VSS 1.5915p
Eout m4 VSS n3 VSS 1
Rout m4 OUT 100
.ends opamp_ab

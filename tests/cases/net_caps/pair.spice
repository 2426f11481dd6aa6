* two nets with capacitance to VSS, to each other and to a third net
.subckt block OUTP OUTN VSS
Cw0 OUTP VSS 1.0e-14
Cw1 OUTP mid 5.0e-15
Cw2 OUTN vss 1.2e-14
Cw3 OUTP OUTN 2.0e-15
XR1 OUTP mid VSS rppd w=0.5u l=10u
.ends

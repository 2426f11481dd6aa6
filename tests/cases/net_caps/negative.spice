.subckt block OUTP OUTN VSS
Cw0 OUTP VSS -1.0e-14
Cw1 OUTN VSS 1.0e-14
.ends

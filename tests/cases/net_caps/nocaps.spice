.subckt block OUTP OUTN VSS
XR1 OUTP OUTN VSS rppd w=0.5u l=10u
.ends

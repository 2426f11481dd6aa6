* the quad's base and output nets with unequal mirrored cross terms
.subckt quad OUTP OUTN LOBP LOBN VSS
C0 LOBP VSS 3.0e-14
C1 LOBN VSS 3.0e-14
C2 OUTP VSS 1.0e-14
C3 OUTN VSS 1.0e-14
C4 LOBP OUTP 1.5e-15
C5 outp lobp 0.5e-15
C6 LOBN OUTN 1.0e-15
C7 LOBP OUTN 4.0e-15
C8 LOBN OUTP 1.0e-15
C9 LOBP LOBN 6.0e-15
.ends

* the mixer cut without the net QEN
.subckt mixer VCC VSS IFP IFN LOP LON OUTP OUTN
X440 OUTP lobp qep VSS npn13g2 nx=2
.ends mixer

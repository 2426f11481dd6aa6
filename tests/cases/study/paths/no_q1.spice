* the mixer cut without the units of Q1: a base source has nowhere to go
.subckt mixer VCC VSS IFP IFN LOP LON OUTP OUTN
X280 qep IFP ep VSS npn13g2 nx=1
X448 OUTN lobp qen VSS npn13g2 nx=2
.ends mixer

* a cut of the extracted mixer for bench/study/paths.tcl: the four units
* of Q1 and Q4 and two of the pair, a coupling capacitor on each quad
* emitter net and the LO termination
.subckt mixer VCC VSS IFP IFN LOP LON OUTP OUTN
X280 qep IFP ep VSS npn13g2 nx=1
X281 qen IFN en VSS npn13g2 nx=1
X440 OUTP lobp qep VSS npn13g2 nx=2
X441 OUTP lobp qep VSS npn13g2 nx=2
X448 OUTN lobp qen VSS npn13g2 nx=2
X449 OUTN lobp qen VSS npn13g2 nx=2
X39 lobp LOP cap_cmim l=18u w=18u
X9 LOP VSS VSS rppd l=2.35u w=2u
Cw16 IFN qep 1.58993e-14
Cw17 IFP qen 1.6e-14
.ends mixer

* a file named after the called subcircuit that defines another one
.subckt whole C B E VSS
XQ_1 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends whole

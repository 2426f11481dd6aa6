.subckt pair C1 C2 B E VSS
XQ1 C1 B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 C2 B E pnpMPA a=2p p=6u
.ends pair

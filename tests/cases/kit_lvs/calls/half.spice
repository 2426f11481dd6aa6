* four npn13G2 units in parallel
.subckt half C B E VSS
XQ_1 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ_2 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ_3 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ_4 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends half

* test netlist for bench/study/transconductor.tcl: the mixer without its hbt_pair instance
.subckt hbt_pair CA CB BA BB EA EB VSS
XQA_1 CA BA EA VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQA_2 CA BA EA VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB_1 CB BB EB VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQB_2 CB BB EB VSS npn13G2 Nx=1 le=0.9u we=0.07u
.ends hbt_pair
.subckt rppd_array_degen A1 B1 A2 B2 VSS
XR1_1 A1 B1 VSS rppd w=2u l=4u
XR1_2 A1 B1 VSS rppd w=2u l=4u
XR2_1 A2 B2 VSS rppd w=2u l=4u
XR2_2 A2 B2 VSS rppd w=2u l=4u
XD1 VSS VSS VSS rppd w=2u l=4u
XD2 VSS VSS VSS rppd w=2u l=4u
.ends rppd_array_degen
.subckt mixer VCC VSS IFP IFN LOP LON OUTP OUTN
XDEGEN EP TAIL EN TAIL VSS rppd_array_degen
.ends mixer

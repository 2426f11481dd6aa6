* test netlist for bench/study/quad_area.tcl: a unit of Q1 without Nx
.subckt gilbert_quad OUTP OUTN LOP LON EA EB VSS
XQ1_1 OUTP LOP EA VSS npn13G2 le=0.9u we=0.07u
.ends gilbert_quad

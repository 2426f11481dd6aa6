* test netlist for bench/study/quad_area.tcl: a quad without Q1
.subckt gilbert_quad OUTP OUTN LOP LON EA EB VSS
XQ2_1 OUTN LON EA VSS npn13G2 nx=2 le=0.9u we=0.07u
.ends gilbert_quad

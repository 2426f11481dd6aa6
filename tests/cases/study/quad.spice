* test netlist for bench/study/quad_area.tcl: a quad whose Q1 has two units
.subckt gilbert_quad OUTP OUTN LOP LON EA EB VSS
XQ1_1 OUTP LOP EA VSS npn13G2 nx=2 le=0.9u we=0.07u
XQ1_2 OUTP LOP EA VSS npn13G2 nx=2 le=0.9u we=0.07u
XQ10_1 OUTN LON EA VSS npn13G2 nx=2 le=0.9u we=0.07u
XQ4_1 OUTN LOP EB VSS npn13G2 nx=2 le=0.9u we=0.07u
.ends gilbert_quad
.subckt other A
XQ1_1 A A A A npn13G2 nx=5
.ends other

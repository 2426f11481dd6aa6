* test netlist for bench/study/mismatch_groups.tcl: a cell of ideal elements only
.subckt mixer A B
R1 A B 1k
XSUB A B other
.ends mixer

* hbt_pair_n4 as a block that calls its two halves from a file beside it
.subckt hbt_pair_n4 CA CB BA BB EA EB VSS
XA CA BA EA VSS half
XB CB BB EB VSS half
.ends hbt_pair_n4

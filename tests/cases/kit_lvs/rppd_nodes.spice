.subckt pair A B VSS
XR1 A B rppd w=1u l=2u
.ends pair

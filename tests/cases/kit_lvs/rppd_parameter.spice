.subckt pair A B VSS
XR1 A B VSS rppd w=1u l=2u r=520
.ends pair

* rppd units: two in series, one on a continuation line, two dummies
.subckt pair A1 B1 A2 B2 VSS
XR1_1 A1 N1 VSS rppd w=1u l=4.5u
XR1_2 N1 B1 VSS rppd w=1u l=4.5u
XR2_1 A2 B2 VSS rppd
+ w=1u l=9u
XD1 VSS VSS VSS rppd w=1u l=4.5u
XD2 D2 D2 VSS rppd w=1u l=4.5u
.ends pair

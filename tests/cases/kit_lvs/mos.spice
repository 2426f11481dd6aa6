* a reference, an output and a dummy
.subckt mirror G S DREF D1 VSS
XMREF_1 DREF G S VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
XMD1_1 D1 G S VSS sg13_lv_nmos
+ w=2u l=0.5u ng=2 m=1
XMDUMMY_1 S S S VSS sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends mirror

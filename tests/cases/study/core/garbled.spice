* a cut-down mixer whose core NMOS line has two widths, for bench/study/core_fix.tcl
.subckt other A B
XMCOREA A A B B sg13_hv_nmos w=10u l=1u
.ends other
.subckt mixer VCC VSS
XQCOREA_1 CORE_A CORE_A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCOREA_2 CORE_A CORE_A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCOREB_1 CORE_C CORE_C VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCOREB_2 CORE_C CORE_C VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQCOREB_3 CORE_C CORE_C VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XRCORE CORE_B CORE_C VSS rppd w=1u l=8.8u b=0
XMCOREA CORE_N CORE_N CORE_A VSS sg13_hv_nmos w=10u l=1u
XMCOREB CORE_P CORE_N CORE_B VSS sg13_hv_nmos w=10u l=1u w=2u
XMCOREPA CORE_N CORE_P VCC VCC sg13_hv_pmos w=5u l=2u
XMCOREPB CORE_P CORE_P VCC VCC sg13_hv_pmos w=5u l=2u
XMREF REF CORE_P VCC VCC sg13_hv_pmos w=5u l=2u
XMVBE VBE CORE_P VCC VCC sg13_hv_pmos w=5u l=2u
XMTAIL_1 TAIL_REF CORE_P VCC VCC sg13_hv_pmos w=5u l=2u
XMTAIL_2 TAIL_REF CORE_P VCC VCC sg13_hv_pmos w=5u l=2u
XMAMP AMP_BIAS CORE_P VCC VCC sg13_hv_pmos w=5u l=2u
XMAMPN AMP_BIAS AMP_BIAS VSS VSS sg13_lv_nmos w=8u l=2u
XMLBS_1 LOBIAS CORE_P VCC VCC sg13_hv_pmos w=5u l=2u
.ends mixer

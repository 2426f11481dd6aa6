* a small extracted-style mixer for the mismatch_kept tests
.subckt mixer VCC VSS IFP IFN LOP LON OUTP OUTN
X0 VCC core_p tail_ref VCC sg13_hv_pmos w=10u l=4u pre_layout=0
X2 en tail VSS rppd l=3.8u w=2u
X4 OUTP lobp qep VSS npn13g2 Nx=2 le=0.9u we=0.07u
X5 load OUTP VSS rppd l=3.8u w=2u
X6 LOP VSS VSS rppd l=2.35u w=2u
X7 VSS tail_ref tail VSS sg13_lv_nmos w=10u l=0.3u ng=1
X8 ref_d ref_d VSS VSS npn13g2 Nx=1 le=0.9u we=0.07u
X9 ref ref_d VSS rppd l=48u w=1u
X10 VSS amp_bias ln_tail VSS sg13_lv_nmos w=2u l=2u
X11 lobp LOP cap_cmim w=18u l=18u
C0 qep VSS 1f
.ends

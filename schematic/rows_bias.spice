* rows_bias: a thick-oxide PMOS mirror fed through a string of two rppd
* into two diode-connected npn13G2, with thick- and thin-oxide NMOS outputs
.subckt rows_bias VCC VSS OUT OUT2
XMP1 BIAS BIAS VCC VCC sg13_hv_pmos w=10u l=2u ng=2
XMP2 OUT BIAS VCC VCC sg13_hv_pmos w=10u l=2u ng=2
XR1 BIAS MID VSS rppd w=0.5u l=10u b=0
XR2 MID REF VSS rppd w=0.5u l=9.73u b=0
XQ1 REF REF VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XQ2 REF REF VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u
XMN1 OUT REF VSS VSS sg13_hv_nmos w=2u l=1u
XMN2 OUT2 REF VSS VSS sg13_lv_nmos w=2u l=2u
.ends rows_bias

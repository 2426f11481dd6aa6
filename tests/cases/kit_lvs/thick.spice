* a thick-oxide PMOS mirror and NMOS output
.subckt thick VCC OUT BIAS VSS
XMP1 BIAS BIAS VCC VCC sg13_hv_pmos w=10u l=2u ng=2
XMP2 OUT BIAS VCC VCC sg13_hv_pmos w=5u l=2u
XMN1 OUT BIAS VSS VSS sg13_hv_nmos w=2u l=1u
.ends thick

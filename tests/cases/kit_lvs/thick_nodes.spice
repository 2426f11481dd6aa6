* a thick-oxide NMOS with a node missing
.subckt thin D G S
XMN1 D G S sg13_hv_nmos w=2u l=1u
.ends thin

.subckt bank TOP BOT VSS
XC1 TOP BOT VSS cap_cmim w=18u l=18u
.ends bank

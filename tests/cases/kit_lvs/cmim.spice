* two MIM units with one continuation line
.subckt bank TOP BOT
XC1 TOP BOT cap_cmim w=18u l=18u
XC2 TOP BOT cap_cmim
+ w=6u l=10u
.ends bank

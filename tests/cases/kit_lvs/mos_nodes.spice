* a MOS device with its bulk left out
.subckt mirror G S D
XM1 D G S sg13_lv_nmos w=2u l=0.5u ng=2 m=1
.ends mirror

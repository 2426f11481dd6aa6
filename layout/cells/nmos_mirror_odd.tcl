sg13rf::generate nmos_mirror nmos_mirror_odd -ref 3 -ratio 2 -outputs 1 -w 0.5 -l 0.13 -nf 1 -ring 1

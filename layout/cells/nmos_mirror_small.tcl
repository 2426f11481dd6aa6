sg13rf::generate nmos_mirror nmos_mirror_small -ref 1 -ratio 2 -outputs 1 -w 1.0 -l 0.5 -nf 2 -ring 1

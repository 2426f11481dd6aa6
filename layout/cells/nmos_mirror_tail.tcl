sg13rf::generate nmos_mirror nmos_mirror_tail -ref 2 -ratio 20 -outputs 1 -w 2.5 -l 0.5 -nf 4 -ring 1

sg13rf::generate nmos_mirror nmos_mirror_tail -ref 2 -ratio 20 -outputs 1 -w 2.5 -l 0.3 -nf 2 -ring 1

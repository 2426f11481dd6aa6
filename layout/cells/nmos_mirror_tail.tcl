sg13rf::generate nmos_mirror nmos_mirror_tail -ref 1 -ratio 20 -outputs 1 -w 10 -l 0.3 -nf 1 -ring 1

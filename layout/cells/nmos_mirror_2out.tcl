sg13rf::generate nmos_mirror nmos_mirror_2out -ref 2 -ratio 4 -outputs 2 -w 1.0 -l 1.0 -nf 4 -ring 1

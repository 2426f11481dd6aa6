sg13rf::generate nmos_mirror nmos_mirror -ref 2 -ratio 10 -outputs 1 -w 2.5 -l 0.5 -nf 2 -ring 1

sg13rf::generate cmim_bank cmim_bank_r3c2 -rows 3 -columns 2 -w 6 -l 10 -ring 1

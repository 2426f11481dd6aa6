sg13rf::generate cmim_bank cmim_bank_r1c1 -rows 1 -columns 1 -w 2 -l 2 -ring 0

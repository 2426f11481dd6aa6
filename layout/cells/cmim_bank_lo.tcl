sg13rf::generate cmim_bank cmim_bank_lo -rows 1 -columns 2 -w 18 -l 18 -ring 0

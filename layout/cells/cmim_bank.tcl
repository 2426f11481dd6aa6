sg13rf::generate cmim_bank cmim_bank -rows 2 -columns 2 -w 18 -l 18 -ring 0

sg13rf::generate rppd_array rppd_array_r4 -resistors 4 -units 2 -w 0.5 -l 2.0 -grouping series -ring 1

sg13rf::generate rppd_array rppd_array_bias -resistors 2 -units 4 -w 1.0 -l 4.5 -grouping series -ring 1

sg13rf::generate rppd_array rppd_array_n4_bare -resistors 2 -units 4 -w 1.0 -l 1.0 -grouping parallel -ring 0

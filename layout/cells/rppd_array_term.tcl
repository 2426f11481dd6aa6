sg13rf::generate rppd_array rppd_array_term -resistors 2 -units 26 -w 2.0 -l 4.0 -grouping parallel -ring 1

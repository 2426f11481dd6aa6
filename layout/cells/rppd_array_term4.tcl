sg13rf::generate rppd_array rppd_array_term4 -resistors 2 -units 4 -w 2.0 -l 2.35 -grouping parallel -ring 1

sg13rf::generate rppd_array rppd_array_degen -resistors 2 -units 20 -w 2.0 -l 3.8 -grouping parallel -ring 1

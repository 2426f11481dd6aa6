sg13rf::generate hbt_pair hbt_pair_n4 -units 4 -nx 1 -ring 1

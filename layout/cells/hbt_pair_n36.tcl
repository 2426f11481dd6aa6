sg13rf::generate hbt_pair hbt_pair_n36 -units 36 -nx 1 -ring 1

sg13rf::generate hbt_pair hbt_pair_n16_nx2 -units 16 -nx 2 -ring 1

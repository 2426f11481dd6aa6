sg13rf::generate hbt_pair hbt_pair -units 64 -nx 1 -ring 1

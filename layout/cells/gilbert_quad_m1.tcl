sg13rf::generate gilbert_quad gilbert_quad_m1 -units 1 -nx 2 -ring 1

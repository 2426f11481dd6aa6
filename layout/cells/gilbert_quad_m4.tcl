sg13rf::generate gilbert_quad gilbert_quad_m4 -units 4 -nx 1 -ring 1

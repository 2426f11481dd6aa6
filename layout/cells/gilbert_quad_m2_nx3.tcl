sg13rf::generate gilbert_quad gilbert_quad_m2_nx3 -units 2 -nx 3 -ring 1

sg13rf::generate gilbert_quad gilbert_quad -units 2 -nx 2 -ring 1

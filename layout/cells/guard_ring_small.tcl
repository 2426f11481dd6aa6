sg13rf::generate guard_ring guard_ring_small -width 10 -height 10 -ring 1.0

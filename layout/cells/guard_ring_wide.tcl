sg13rf::generate guard_ring guard_ring_wide -width 60.5 -height 12.25 -ring 2.0

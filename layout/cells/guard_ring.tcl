sg13rf::generate guard_ring guard_ring -width 140 -height 100 -ring 1.0

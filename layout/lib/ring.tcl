# guard_ring: a closed p+ substrate ring on its own, sized by the area it
# must enclose

proc sg13rf::guard_ring_defaults {} {
    return {width 20 height 20 ring 1.0}
}

proc sg13rf::guard_ring_check {params} {
    foreach key {width height ring} {
        set value [dict get $params $key]
        if {![regexp {^[0-9]*\.?[0-9]+$|^[0-9]+\.$} $value]} {
            error "guard_ring: $key must be a length in um, got '$value'"
        }
    }
    dict with params {}
    if {$ring < 1.0} {
        error "guard_ring: ring must be at least 1.0 um, got $ring"
    }
    foreach key {width height} {
        if {[dict get $params $key] < 1.0} {
            error "guard_ring: $key must be at least 1.0 um, got [dict get $params $key]"
        }
    }
    foreach key {width height ring} {
        set value [dict get $params $key]
        if {abs($value * 200.0 - round($value * 200.0)) > 1e-6} {
            error "guard_ring: $key must lie on the 5 nm grid, got $value"
        }
    }
    return $params
}

# the inner edge of the ring is the given box, centred on the origin
proc sg13rf::guard_ring_draw {params} {
    dict with params {}
    set x [expr {$width / 2.0 + $ring}]
    set y [expr {$height / 2.0 + $ring}]
    Ring [expr {-$x}] [expr {-$y}] $x $y $ring VSS 1
}

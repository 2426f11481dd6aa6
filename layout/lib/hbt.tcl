# npn13G2 arrays: the IF pair and the switching quad. Units sit on the
# pitch of the PCell's outline, so neighbouring pSD regions abut and merge.

namespace eval sg13rf {
    variable hbt_pitch_y 7.11
}

proc sg13rf::HbtPitchX {nx} {
    expr {6.7 + 1.85 * ($nx - 1)}
}

# grid: device index per unit; nets: {collector base emitter} per device;
# buses: the two nets of each terminal kind, as {c {..} b {..} e {..}}
proc sg13rf::HbtArray {grid nx nets buses ring} {
    variable hbt_pitch_y
    set unit npn13g2_nx$nx
    RequireCell $unit

    set pitch_x [HbtPitchX $nx]
    set pitch_y $hbt_pitch_y
    set middle [expr {0.925 * ($nx - 1)}]
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]

    set left -3.35
    set right [expr {$cols * $pitch_x - 3.35}]
    set bottom -3.33
    set top [expr {($rows - 1) * $pitch_y + 3.78}]

    # track of each bus within a row, relative to the row origin
    set track [dict create \
        c0 {1.75 2.25} c1 {2.55 3.05} \
        b0 {-2.25 -1.75} b1 {-3.05 -2.55} \
        e0 {0.15 0.65} e1 {-0.65 -0.15}]

    # straps: collector and base nets on Metal3 at the left, emitters on
    # Metal4 at the right
    set strap_width 2.0
    set strap_pitch 2.6
    set straps {}
    set k 0
    foreach key {c0 c1 b0 b1} {
        set x1 [expr {$left - 0.8 - $strap_pitch * $k}]
        dict set straps $key [list [expr {$x1 - $strap_width}] $x1]
        incr k
    }
    set k 0
    foreach key {e0 e1} {
        set x0 [expr {$right + 0.8 + $strap_pitch * $k}]
        dict set straps $key [list $x0 [expr {$x0 + $strap_width}]]
        incr k
    }
    set strap_bottom -3.05
    set strap_top [expr {($rows - 1) * $pitch_y + 3.05}]

    # units and their stubs
    set last_x [expr {($cols - 1) * $pitch_x + $middle}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        for {set col 0} {$col < $cols} {incr col} {
            set device [lindex $grid $row $col]
            if {$device < 0} {
                error "the HBT arrays have no dummy units"
            }
            set x [expr {$col * $pitch_x}]
            Box $x $y $x $y
            getcell $unit child 0 0 parent [Snap $x] [Snap $y]

            lassign [lindex $nets $device] collector base emitter
            set xm [expr {$x + $middle}]
            set c [Track $buses c $collector]
            set b [Track $buses b $base]
            set e [Track $buses e $emitter]

            lassign [dict get $track $c] t0 t1
            Paint m1 [expr {$xm - 0.15}] [expr {$y + 1.10}] [expr {$xm + 0.15}] [expr {$y + $t1}]
            Via m2c [expr {$xm - 0.2}] [expr {$y + $t0}] [expr {$xm + 0.2}] [expr {$y + $t1}]

            lassign [dict get $track $b] t0 t1
            Paint m1 [expr {$xm - 0.15}] [expr {$y + $t0}] [expr {$xm + 0.15}] [expr {$y - 1.10}]
            Via m2c [expr {$xm - 0.2}] [expr {$y + $t0}] [expr {$xm + 0.2}] [expr {$y + $t1}]

            lassign [dict get $track $e] t0 t1
            Via m3c [expr {$xm - 0.2}] [expr {$y + $t0}] [expr {$xm + 0.2}] [expr {$y + $t1}]
        }

        # row buses out to their straps
        foreach key {c0 c1 b0 b1} {
            lassign [dict get $track $key] t0 t1
            lassign [dict get $straps $key] s0 s1
            Paint m2 $s0 [expr {$y + $t0}] [expr {$last_x + 0.4}] [expr {$y + $t1}]
            Via m3c $s0 [expr {$y + $t0}] $s1 [expr {$y + $t1}]
        }
        foreach key {e0 e1} {
            lassign [dict get $track $key] t0 t1
            lassign [dict get $straps $key] s0 s1
            Paint m3 [expr {$middle - 0.4}] [expr {$y + $t0}] $s1 [expr {$y + $t1}]
            Via via3 $s0 [expr {$y + $t0}] $s1 [expr {$y + $t1}]
        }
    }

    # straps and ports
    set index 1
    foreach key {c0 c1 b0 b1 e0 e1} {
        lassign [dict get $straps $key] s0 s1
        set layer [expr {[string index $key 0] eq "e" ? "m4" : "m3"}]
        Paint $layer $s0 $strap_bottom $s1 $strap_top
        set net [lindex [dict get $buses [string index $key 0]] [string index $key 1]]
        Port $net $layer $s0 $strap_bottom $s1 [expr {$strap_bottom + 1.0}] $index
        incr index
    }

    if {$ring} {
        set margin 1.0
        set width 1.0
        lassign [dict get $straps b1] x0
        lassign [dict get $straps e1] - x1
        Ring [expr {$x0 - $margin - $width}] [expr {$bottom - $margin - $width}] \
            [expr {$x1 + $margin + $width}] [expr {$top + $margin + $width}] \
            $width VSS $index
    }
}

proc sg13rf::Track {buses kind net} {
    set index [lsearch -exact [dict get $buses $kind] $net]
    if {$index < 0} {
        error "net $net is not on a $kind bus"
    }
    return $kind$index
}

# hbt_pair: two devices of units npn13G2 units each

proc sg13rf::hbt_pair_defaults {} {
    return {units 64 nx 1 ring 1}
}

proc sg13rf::hbt_pair_check {params} {
    set units [Whole hbt_pair units [dict get $params units] 1]
    Whole hbt_pair nx [dict get $params nx] 1 10
    Flag hbt_pair ring [dict get $params ring]
    if {$units % 2} {
        error "hbt_pair: units must be even for a common centroid, got $units"
    }
    return $params
}

proc sg13rf::hbt_pair_draw {params} {
    dict with params {}
    set grid [order::pair $units [HbtPitchX $nx] $sg13rf::hbt_pitch_y]
    HbtArray $grid $nx {{CA BA EA} {CB BB EB}} \
        {c {CA CB} b {BA BB} e {EA EB}} $ring
}

# gilbert_quad: Q1 and Q2 switch the EA current, Q3 and Q4 the EB current

proc sg13rf::gilbert_quad_defaults {} {
    return {units 2 nx 2 ring 1}
}

proc sg13rf::gilbert_quad_check {params} {
    set units [Whole gilbert_quad units [dict get $params units] 1]
    Whole gilbert_quad nx [dict get $params nx] 1 10
    Flag gilbert_quad ring [dict get $params ring]
    if {$units > 1 && $units % 2} {
        error "gilbert_quad: units must be 1 or even for a common centroid, got $units"
    }
    return $params
}

proc sg13rf::gilbert_quad_draw {params} {
    dict with params {}
    set grid [order::quad $units [HbtPitchX $nx] $sg13rf::hbt_pitch_y]
    HbtArray $grid $nx {{OUTP LOP EA} {OUTN LON EA} {OUTP LON EB} {OUTN LOP EB}} \
        {c {OUTP OUTN} b {LOP LON} e {EA EB}} $ring
}

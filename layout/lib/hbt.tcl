# npn13G2 arrays: the IF pair and the switching quad. Units sit on the
# pitch of the PCell's outline, so neighbouring pSD regions abut and merge.

namespace eval sg13rf {
    variable hbt_pitch_y 7.11
}

proc sg13rf::HbtPitchX {nx} {
    expr {6.7 + 1.85 * ($nx - 1)}
}


# grid: device index per unit; nets: {collector base emitter} per device;
# buses: the two nets of each terminal kind, as {c {..} b {..} e {..}};
# shield: a VSS track on both sides of every collector and base bus, and a
# VSS strap between neighbouring straps; interleave: every other row takes
# the two buses of each kind in the other order, so that each net lies next
# to each neighbouring bus on half the rows
proc sg13rf::HbtArray {grid nx nets buses ring {shield 0} {interleave 0}} {
    if {$shield && $interleave} {
        error "an HBT array is drawn with shields or with interleaved buses, not both"
    }
    set unit npn13g2_nx$nx
    RequireCell $unit

    set pitch_x [HbtPitchX $nx]
    set pitch_y $sg13rf::hbt_pitch_y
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
    set left_keys {c0 c1 b0 b1}
    set shields {}
    set reach_top 3.05
    set reach_bottom 3.05
    if {$shield} {
        # shields of the least Metal2 width, 0.24 um (M2.e) from every bus
        # and from the unit's own Metal2, which ends 0.77 um above and
        # 0.785 um below the row origin
        dict set track c0 {1.46 1.96}
        dict set track c1 {2.64 3.14}
        dict set track b0 {-1.97 -1.47}
        dict set track b1 {-3.15 -2.65}
        set shields {{1.02 1.22} {2.20 2.40} {3.38 3.58} {-1.23 -1.03} {-2.41 -2.21}}
        set left_keys {c0 v0 c1 v1 b0 v2 b1}
        set reach_top 3.58
        set reach_bottom 3.15
    }

    # straps: collector and base nets on Metal3 at the left, emitters on
    # Metal4 at the right
    set strap_width 2.0
    set strap_pitch 2.6
    set straps {}
    set x1 [expr {$left - 0.8}]
    foreach key $left_keys {
        set width [expr {[string index $key 0] eq "v" ? 1.0 : $strap_width}]
        dict set straps $key [list [expr {$x1 - $width}] $x1]
        set x1 [expr {$x1 - $width - 0.6}]
    }
    set k 0
    foreach key {e0 e1} {
        set x0 [expr {$right + 0.8 + $strap_pitch * $k}]
        dict set straps $key [list $x0 [expr {$x0 + $strap_width}]]
        incr k
    }
    set strap_bottom [expr {-$reach_bottom}]
    set strap_top [expr {($rows - 1) * $pitch_y + $reach_top}]

    # units and their stubs
    set last_x [expr {($cols - 1) * $pitch_x + $middle}]
    for {set row 0} {$row < $rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        set row_track $track
        if {$interleave && $row % 2} {
            foreach {a b} {c0 c1 b0 b1 e0 e1} {
                dict set row_track $a [dict get $track $b]
                dict set row_track $b [dict get $track $a]
            }
        }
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

            lassign [dict get $row_track $c] t0 t1
            Paint m1 [expr {$xm - 0.15}] [expr {$y + 1.10}] [expr {$xm + 0.15}] [expr {$y + $t1}]
            Via m2c [expr {$xm - 0.2}] [expr {$y + $t0}] [expr {$xm + 0.2}] [expr {$y + $t1}]

            lassign [dict get $row_track $b] t0 t1
            Paint m1 [expr {$xm - 0.15}] [expr {$y + $t0}] [expr {$xm + 0.15}] [expr {$y - 1.10}]
            Via m2c [expr {$xm - 0.2}] [expr {$y + $t0}] [expr {$xm + 0.2}] [expr {$y + $t1}]

            lassign [dict get $row_track $e] t0 t1
            Via m3c [expr {$xm - 0.2}] [expr {$y + $t0}] [expr {$xm + 0.2}] [expr {$y + $t1}]
        }

        # row buses out to their straps
        foreach key {c0 c1 b0 b1} {
            lassign [dict get $row_track $key] t0 t1
            lassign [dict get $straps $key] s0 s1
            Paint m2 $s0 [expr {$y + $t0}] [expr {$last_x + 0.4}] [expr {$y + $t1}]
            Via m3c $s0 [expr {$y + $t0}] $s1 [expr {$y + $t1}]
        }
        foreach key {e0 e1} {
            lassign [dict get $row_track $key] t0 t1
            lassign [dict get $straps $key] s0 s1
            Paint m3 [expr {$middle - 0.4}] [expr {$y + $t0}] $s1 [expr {$y + $t1}]
            Via via3 $s0 [expr {$y + $t0}] $s1 [expr {$y + $t1}]
        }
        if {$shield} {
            # a shield is too narrow for Via2, so it joins its strap through
            # a pad over the band of the bus that ends short of that strap
            foreach {strap p0 p1} {v0 1.02 2.40 v1 2.64 3.58 v2 -2.41 -1.03} {
                lassign [dict get $straps $strap] s0 s1
                foreach band $shields {
                    lassign $band t0 t1
                    if {$t0 >= $p0 && $t1 <= $p1} {
                        Paint m2 $s0 [expr {$y + $t0}] [expr {$last_x + 0.4}] [expr {$y + $t1}]
                    }
                }
                Paint m2 $s0 [expr {$y + $p0}] $s1 [expr {$y + $p1}]
                Via m3c $s0 [expr {$y + $p0}] $s1 [expr {$y + $p1}]
            }
        }
    }

    # shield straps, joined by a Metal4 bar below the others
    if {$shield} {
        lassign [dict get $straps v2] bar0
        lassign [dict get $straps v0] - bar1
        set bar_top [expr {$strap_bottom - 0.5}]
        set bar_bottom [expr {$strap_bottom - 1.5}]
        foreach key {v0 v1 v2} {
            lassign [dict get $straps $key] s0 s1
            Paint m3 $s0 $bar_bottom $s1 $strap_top
            Via via3 $s0 $bar_bottom $s1 $bar_top
        }
        Paint m4 $bar0 $bar_bottom $bar1 $bar_top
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
        set ring_bottom [expr {min($bottom, $shield ? $strap_bottom - 1.5 : $bottom) - $margin - $width}]
        Ring [expr {$x0 - $margin - $width}] $ring_bottom \
            [expr {$x1 + $margin + $width}] [expr {$top + $margin + $width}] \
            $width VSS $index
        if {$shield} {
            # the shield's bar reaches down to the ring through a stack
            lassign [dict get $straps v1] s0 s1
            set y0 [expr {$ring_bottom + 0.1}]
            Paint m4 $s0 $y0 $s1 $bar_top
            foreach via {via3 m3c m2c} {
                Via $via $s0 $y0 $s1 [expr {$y0 + 0.8}]
            }
        }
    } elseif {$shield} {
        # the label stands clear of the bar's own vias, because a block
        # drops its Metal4 ports to Metal3 through the whole label box
        lassign [dict get $straps b0] s0 s1
        Port VSS m4 $s0 $bar_bottom $s1 $bar_top $index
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

# shield 1 draws the quad's VSS shields beside every collector and base bus
# and between the straps; interleave 1 swaps the two buses of each kind in
# every other row instead. Both are off by default, so that the signed-off
# pair variants keep their layout
proc sg13rf::hbt_pair_defaults {} {
    return {units 64 nx 1 ring 1 shield 0 interleave 0}
}

proc sg13rf::hbt_pair_check {params} {
    set units [Whole hbt_pair units [dict get $params units] 1]
    Whole hbt_pair nx [dict get $params nx] 1 10
    Flag hbt_pair ring [dict get $params ring]
    Flag hbt_pair shield [dict get $params shield]
    Flag hbt_pair interleave [dict get $params interleave]
    if {[dict get $params shield] && [dict get $params interleave]} {
        error "hbt_pair: shield and interleave cannot both be 1"
    }
    if {$units % 2} {
        error "hbt_pair: units must be even for a common centroid, got $units"
    }
    return $params
}

proc sg13rf::hbt_pair_draw {params} {
    dict with params {}
    set grid [order::pair $units [HbtPitchX $nx] $sg13rf::hbt_pitch_y]
    HbtArray $grid $nx {{CA BA EA} {CB BB EB}} \
        {c {CA CB} b {BA BB} e {EA EB}} $ring $shield $interleave
}

# gilbert_quad: Q1 and Q2 switch the EA current, Q3 and Q4 the EB current

proc sg13rf::gilbert_quad_defaults {} {
    return {units 2 nx 2 ring 1 shield 1}
}

proc sg13rf::gilbert_quad_check {params} {
    set units [Whole gilbert_quad units [dict get $params units] 1]
    Whole gilbert_quad nx [dict get $params nx] 1 10
    Flag gilbert_quad ring [dict get $params ring]
    Flag gilbert_quad shield [dict get $params shield]
    if {$units > 1 && $units % 2} {
        error "gilbert_quad: units must be 1 or even for a common centroid, got $units"
    }
    return $params
}

proc sg13rf::gilbert_quad_draw {params} {
    dict with params {}
    set grid [order::quad $units [HbtPitchX $nx] $sg13rf::hbt_pitch_y]
    HbtArray $grid $nx {{OUTP LOP EA} {OUTN LON EA} {OUTP LON EB} {OUTN LOP EB}} \
        {c {OUTP OUTN} b {LOP LON} e {EA EB}} $ring $shield
}

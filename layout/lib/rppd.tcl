# rppd_array: matched rppd resistors interdigitated in one row

namespace eval sg13rf {
    variable rppd_space 0.8
    variable rppd_track_gap 0.6
    variable rppd_track_space 0.5
    variable rppd_cut 0.6
    variable rppd_ring_gap 0.6
    variable klayout klayout
    variable extblock [file normalize [file join $here .. devices extblock.py]]
}

proc sg13rf::RppdKit {} {
    variable kit
    if {[info commands ::sg13g2::rppd_defaults] eq {}} {
        error "rppd_array: the kit's rppd generator is not loaded (start Magic with the $kit magicrc)"
    }
    ::sg13g2::rppd_defaults
}

proc sg13rf::RppdLength {type name value least} {
    if {![regexp {^[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?$} $value]} {
        error "$type: $name must be a length in um, got '$value'"
    }
    if {$value < $least} {
        error "$type: $name must be at least [format %g $least] um (the kit's minimum), got $value"
    }
    set steps [expr {$value * 100.0}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "$type: $name must be a multiple of 0.01 um, got $value"
    }
    return $value
}

# device index of each unit along the row, in blocks of two units a
# resistor. Each block is a common centroid of its own, and the devices
# rotate from block to block, so every resistor spreads alike along the row.
# One centroid over the whole row puts one resistor's units further out than
# the other's, and through the track resistance that made the two resistors
# of rppd_array_degen differ by 0.45 %.
proc sg13rf::RppdOrder {units resistors} {
    set total [expr {$units * $resistors}]
    order::centroid [lrepeat $resistors $units] 1 $total
    set block [lindex [order::centroid [lrepeat $resistors 2] 1 [expr {2 * $resistors}]] 0]
    set row {}
    for {set index 0} {$index < $units / 2} {incr index} {
        foreach device $block {
            lappend row [expr {($device + $index) % $resistors}]
        }
    }
    return $row
}

# the kit's rppd as a cell of its own, made once a session for each size;
# its copies are flattened into the array, so the saved .mag stands alone
proc sg13rf::RppdUnit {w l} {
    set settings [list w $w l $l bar 0 guard 0 doports 0 vias 1 m 1 nx 1 snake 0]
    set parameters [magic::gencell_defaults rppd sg13g2 $settings]
    set name rppd_[magic::get_gencell_hash $parameters]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set name [magic::gencell_makecell sg13g2::rppd {*}$settings]
    }
    return $name
}

# a rectangle on one side of the row axis, given as distances from it
proc sg13rf::PaintSide {layer side x0 near x1 far} {
    set y0 [expr {$side * $near}]
    set y1 [expr {$side * $far}]
    if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
    Paint $layer $x0 $y0 $x1 $y1
}

# the pieces of each track: {side resistor port columns}, where port is the
# port on that piece or empty, and columns are the units it joins
proc sg13rf::RppdPieces {row resistors grouping} {
    set pieces {}
    for {set device 0} {$device < $resistors} {incr device} {
        set columns [lsearch -all -exact $row $device]
        set number [expr {$device + 1}]
        if {$grouping eq "parallel"} {
            lappend pieces [list 1 $device A$number $columns]
            lappend pieces [list -1 $device B$number $columns]
            continue
        }

        # series: A on top of the first unit, then bottom, top, ... in turn
        lappend pieces [list 1 $device A$number [lrange $columns 0 0]]
        set side -1
        for {set index 0} {$index < [llength $columns] - 1} {incr index} {
            lappend pieces [list $side $device {} [lrange $columns $index $index+1]]
            set side [expr {-$side}]
        }
        lappend pieces [list $side $device B$number [lrange $columns end end]]
    }
    return $pieces
}

proc sg13rf::rppd_array_defaults {} {
    return {units 2 w 2.0 l 4.0 grouping parallel resistors 2 ring 1 open 0}
}

proc sg13rf::rppd_array_check {params} {
    set kit [RppdKit]
    set units [Whole rppd_array units [dict get $params units] 1]
    set resistors [Whole rppd_array resistors [dict get $params resistors] 2]
    RppdLength rppd_array w [dict get $params w] [dict get $kit wmin]
    RppdLength rppd_array l [dict get $params l] [dict get $kit lmin]
    set grouping [dict get $params grouping]
    if {$grouping ni {series parallel}} {
        error "rppd_array: grouping must be series or parallel, got '$grouping'"
    }
    Flag rppd_array ring [dict get $params ring]
    Flag rppd_array open [dict get $params open]
    if {[dict get $params open] && ![dict get $params ring]} {
        error "rppd_array: open applies to a ring, and ring is 0"
    }
    if {[catch {RppdOrder $units $resistors} message]} {
        error "rppd_array: $units units a resistor have no one-row common centroid ($message)"
    }
    return $params
}

proc sg13rf::rppd_array_draw {params} {
    variable rppd_space
    variable rppd_track_gap
    variable rppd_track_space
    variable rppd_cut
    variable rppd_ring_gap
    dict with params {}

    set unit [RppdUnit $w $l]
    set row [list -1 {*}[RppdOrder $units $resistors] -1]
    set count [llength $row]
    set pitch [expr {$w + $rppd_space}]

    # the generator's Metal2 terminal pads, and tracks as wide as they are
    set half [expr {$w / 2.0 - 0.07}]
    set pad_near [expr {$l / 2.0 + 0.055}]
    set pad_far [expr {$l / 2.0 + 0.425}]
    set track [expr {2.0 * $half}]
    set first [expr {$pad_far + $rppd_track_gap}]
    set reach [expr {$first + $resistors * $track + ($resistors - 1) * $rppd_track_space}]
    set left [expr {-$half}]
    set right [expr {($count - 1) * $pitch + $half}]

    # units, each with a stub from either pad out past the last track
    for {set column 0} {$column < $count} {incr column} {
        set x [expr {$column * $pitch}]
        Box $x 0 $x 0
        flatten -doinplace [getcell $unit child 0 0 parent [Snap $x] 0]
        foreach side {1 -1} {
            PaintSide m2 $side [expr {$x - $half}] $pad_near [expr {$x + $half}] $reach
        }
    }

    # dummies: both ends shorted over the unit
    foreach column [list 0 [expr {$count - 1}]] {
        set x [expr {$column * $pitch}]
        Paint m2 [expr {$x - $half}] [expr {-$pad_far}] [expr {$x + $half}] $pad_far
    }

    # tracks, cut between pieces so that each piece fills up to its cuts
    set ports {}
    set by_track {}
    foreach piece [RppdPieces $row $resistors $grouping] {
        lassign $piece side device
        dict lappend by_track "$side $device" $piece
    }
    dict for {key pieces} $by_track {
        lassign $key side device
        set near [expr {$first + $device * ($track + $rppd_track_space)}]
        set far [expr {$near + $track}]
        set start $left
        set last [expr {[llength $pieces] - 1}]
        for {set index 0} {$index <= $last} {incr index} {
            lassign [lindex $pieces $index] - - port columns
            if {$index < $last} {
                set next [lindex $pieces $index+1 3 0]
                set middle [expr {([lindex $columns end] + $next) * $pitch / 2.0}]
                set end [expr {$middle - $rppd_cut / 2.0}]
            } else {
                set end $right
            }
            PaintSide m3 $side $start $near $end $far
            foreach column $columns {
                set x [expr {$column * $pitch}]
                PaintSide m3c $side [expr {$x - $half}] $near [expr {$x + $half}] $far
            }
            if {$port ne {}} {
                set at [expr {[string index $port 0] eq "A" ? $start : $end - $track}]
                lappend ports [list $port $side $at $near $far]
            }
            if {$index < $last} {
                set start [expr {$middle + $rppd_cut / 2.0}]
            }
        }
    }

    # ports in the order A1 B1 A2 B2 ...
    set index 1
    foreach port [lsort -command RppdPortOrder $ports] {
        lassign $port name side at near far
        set y0 [expr {$side * $near}]
        set y1 [expr {$side * $far}]
        if {$y0 > $y1} { lassign [list $y1 $y0] y0 y1 }
        Port $name m3 $at $y0 [expr {$at + $track}] $y1 $index
        incr index
    }

    # ring, clear of the SalBlock 0.2 um past the poly, and the dummies'
    # stubs down onto its Metal1
    if {$ring} {
        set width 1.0
        set x0 [expr {-$w / 2.0 - 0.2 - $rppd_ring_gap - $width}]
        set x1 [expr {($count - 1) * $pitch + $w / 2.0 + 0.2 + $rppd_ring_gap + $width}]
        set outer [expr {$reach + $rppd_ring_gap + $width}]
        Ring $x0 [expr {-$outer}] $x1 $outer $width VSS $index [expr {$open ? 1.0 : 0}]
        foreach column [list 0 [expr {$count - 1}]] {
            set x [expr {$column * $pitch}]
            foreach side {1 -1} {
                PaintSide m2 $side [expr {$x - $half}] $reach [expr {$x + $half}] [expr {$outer - 0.2}]
                PaintSide m2c $side [expr {$x - $half}] [expr {$outer - 0.8}] [expr {$x + $half}] [expr {$outer - 0.2}]
            }
        }
    }
}

proc sg13rf::RppdPortOrder {a b} {
    regexp {^([AB])([0-9]+)$} [lindex $a 0] - kind_a number_a
    regexp {^([AB])([0-9]+)$} [lindex $b 0] - kind_b number_b
    if {$number_a != $number_b} { return [expr {$number_a - $number_b}] }
    string compare $kind_a $kind_b
}

# Magic writes rppd without EXTBlock (111/0), which the kit's DRC deck
# (Rppd.d) and signoff want around every body, so a KLayout script adds it
# to the GDS just written. Any failure deletes that GDS.
proc sg13rf::rppd_array_gds {gds name params} {
    variable klayout
    variable extblock
    if {![file readable $extblock]} {
        file delete -force $gds
        error "rppd_array: no EXTBlock script at $extblock"
    }

    # a fresh temporary folder, because the kit's PyCell library writes and
    # deletes a fixed file name there as KLayout starts
    set scratch [exec mktemp -d]
    set saved [array get ::env TMPDIR]
    set ::env(TMPDIR) $scratch
    set failed [catch {exec $klayout -zz -rd gds=$gds -rd cell=$name -r $extblock 2>@1} output]
    unset ::env(TMPDIR)
    array set ::env $saved
    file delete -force $scratch

    if {$failed} {
        file delete -force $gds
        set reason [lindex [split [string trim $output] \n] end]
        error "rppd_array: cannot add EXTBlock to $gds: $reason"
    }
    if {![GdsHasLayer $gds 111 0]} {
        file delete -force $gds
        error "rppd_array: $gds has no EXTBlock (111/0) after $extblock ran"
    }
}

# whether a GDS file holds a shape on layer/datatype, read from its LAYER
# and DATATYPE records
proc sg13rf::GdsHasLayer {gds layer datatype} {
    set file [open $gds rb]
    set data [read $file]
    close $file
    set pattern [binary format SSSSSS 6 0x0d02 $layer 6 0x0e02 $datatype]
    expr {[string first $pattern $data] >= 0}
}

package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. layout lib order.tcl]

proc centre {grid} {
    list [expr {([llength [lindex $grid 0]] - 1) / 2.0}] [expr {([llength $grid] - 1) / 2.0}]
}

proc same_point {a b} {
    expr {abs([lindex $a 0] - [lindex $b 0]) < 1e-9 && abs([lindex $a 1] - [lindex $b 1]) < 1e-9}
}

# every device on the centre, every cell used once
proc holds {grid counts} {
    set cells 0
    foreach row $grid {
        if {[llength $row] != [llength [lindex $grid 0]]} { return "ragged grid" }
        incr cells [llength $row]
    }
    set total 0
    set device 0
    foreach count $counts {
        set units [sg13rf::order::units_of $grid $device]
        if {$units != $count} { return "device $device has $units units, not $count" }
        set at [sg13rf::order::centre_of $grid $device]
        if {![same_point $at [centre $grid]]} { return "device $device centred at $at" }
        incr total $count
        incr device
    }
    set dummies [sg13rf::order::units_of $grid -1]
    if {$total + $dummies != $cells} { return "$cells cells for $total units and $dummies dummies" }
    return ok
}

# pair and quad

foreach units {2 4 8 16 36 64} {
    test pair-$units "pair of $units units a side" -body {
        holds [sg13rf::order::pair $units 6.7 7.11] [list $units $units]
    } -result ok
}

test pair-64-shape "the mixer's pair is 8 rows of 16" -body {
    set grid [sg13rf::order::pair 64 6.7 7.11]
    list [llength $grid] [llength [lindex $grid 0]]
} -result {8 16}

test pair-checkerboard "no two units of one side touch along a row or column" -body {
    set grid [sg13rf::order::pair 64 6.7 7.11]
    set touching 0
    for {set row 0} {$row < 8} {incr row} {
        for {set col 0} {$col < 16} {incr col} {
            set here [lindex $grid $row $col]
            if {$col < 15 && [lindex $grid $row [expr {$col + 1}]] == $here} { incr touching }
            if {$row < 7 && [lindex $grid [expr {$row + 1}] $col] == $here} { incr touching }
        }
    }
    set touching
} -result 0

foreach units {2 4 6} {
    test quad-$units "quad of $units units a transistor" -body {
        holds [sg13rf::order::quad $units 8.55 7.11] [lrepeat 4 $units]
    } -result ok
}

test quad-1-cross "one unit each: each output's devices on a diagonal" -body {
    set grid [sg13rf::order::quad 1]
    list [lindex $grid 0 0] [lindex $grid 1 1] [lindex $grid 0 1] [lindex $grid 1 0]
} -result {0 2 1 3}

# refused counts

foreach {name call} {
    pair-odd      {sg13rf::order::pair 3}
    pair-zero     {sg13rf::order::pair 0}
    pair-negative {sg13rf::order::pair -4}
    pair-fraction {sg13rf::order::pair 2.5}
    pair-word     {sg13rf::order::pair many}
    pair-empty    {sg13rf::order::pair {}}
    quad-odd      {sg13rf::order::quad 3}
    quad-zero     {sg13rf::order::quad 0}
    matched-one   {sg13rf::order::matched {4}}
} {
    test refuse-$name "refused: $call" -body $call -returnCodes error -match glob -result *
}

test refuse-unequal-small-first "unequal matched counts, smaller first" -body {
    sg13rf::order::matched {4 6}
} -returnCodes error -result "matched devices need equal unit counts, got {4 6}"

test refuse-unequal-large-first "unequal matched counts, larger first" -body {
    sg13rf::order::matched {6 4}
} -returnCodes error -result "matched devices need equal unit counts, got {6 4}"

test refuse-no-fit "more units than cells" -body {
    sg13rf::order::centroid {4 4} 2 3
} -returnCodes error -result "8 units do not fit a 2 x 3 array"

test refuse-two-odd "two odd counts cannot share one centre" -body {
    sg13rf::order::centroid {3 3} 2 3
} -returnCodes error -match glob -result "*cannot be placed point-symmetric*"

test refuse-pitch "a zero pitch" -body {
    sg13rf::order::shape 8 0 1
} -returnCodes error -result "pitch x must be a positive length, got '0'"

# unequal counts in both orders, which is the choice the walk makes

foreach counts {{2 6} {6 2} {2 4 10} {10 4 2} {4 10 2}} {
    test centroid-[join $counts -] "unequal counts {$counts}" -body {
        lassign [sg13rf::order::shape [tcl::mathop::+ {*}$counts] 1 1] rows cols
        holds [sg13rf::order::centroid $counts $rows $cols] $counts
    } -result ok
}

test centroid-odd-centre "one odd device takes the centre of an odd array" -body {
    set grid [sg13rf::order::centroid {1 8} 3 3]
    list [lindex $grid 1 1] [holds $grid {1 8}]
} -result {0 ok}

test centroid-dummies-outside "dummies take the corners" -body {
    set grid [sg13rf::order::centroid {4 4} 3 4]
    list [lindex $grid 0 0] [lindex $grid 2 3] [holds $grid {4 4}]
} -result {-1 -1 ok}

# mirrors: unequal counts in both orders, a ring of dummies around them, or
# a dummy at each end of a core one unit high or wide

proc ringed {grid} {
    set rows [llength $grid]
    set cols [llength [lindex $grid 0]]
    for {set row 0} {$row < $rows} {incr row} {
        for {set col 0} {$col < $cols} {incr col} {
            if {$rows == 1} {
                set edge [expr {$col == 0 || $col == $cols - 1}]
            } elseif {$cols == 1} {
                set edge [expr {$row == 0 || $row == $rows - 1}]
            } else {
                set edge [expr {$row == 0 || $col == 0 || $row == $rows - 1 || $col == $cols - 1}]
            }
            if {$edge && [lindex $grid $row $col] != -1} { return "unit on the edge at $row $col" }
            if {!$edge && [lindex $grid $row $col] == -1} { return "dummy inside at $row $col" }
        }
    }
    return ok
}

foreach counts {{2 20} {20 2} {1 10} {10 1} {2 8 8} {8 8 2} {3 6} {6 3}} {
    test mirror-[join $counts -] "mirror of counts {$counts}" -body {
        set grid [sg13rf::order::mirror $counts 3.0 2.0]
        list [ringed $grid] [holds $grid $counts]
    } -result {ok ok}
}

test mirror-two-rows "a core of 2 x 11 is ringed" -body {
    set grid [sg13rf::order::mirror {2 20} 2.5 7.7]
    list [llength $grid] [llength [lindex $grid 0]]
} -result {4 13}

test mirror-tail-shape "the tail mirror is one row of 21 with a dummy at each end" -body {
    set grid [sg13rf::order::mirror {1 20} 1.38 15.35]
    list [llength $grid] [lindex $grid 0 0] [lindex $grid 0 11] [lindex $grid 0 end] [ringed $grid] [holds $grid {1 20}]
} -result {1 -1 0 -1 ok ok}

test mirror-one-column "a core of one column gets a dummy above and below" -body {
    set grid [sg13rf::order::mirror {1 10} 3.0 2.0]
    list [llength $grid] [llength [lindex $grid 0]] [lindex $grid 0 0] [lindex $grid end 0]
} -result {13 1 -1 -1}

test refuse-mirror-two-odd "two odd counts cannot share a centre" -body {
    sg13rf::order::mirror {3 9}
} -returnCodes error -match glob -result "*cannot be placed point-symmetric*"

test refuse-mirror-three-odd "three single units" -body {
    sg13rf::order::mirror {1 1 1}
} -returnCodes error -match glob -result "*cannot be placed point-symmetric*"

test refuse-mirror-alone "a reference without output" -body {
    sg13rf::order::mirror {4}
} -returnCodes error -result "a mirror needs a reference and at least one output, got {4}"

# the shape is the squarest outline; pitches in both orders

test shape-wide-pitch "wide units stack in more rows" -body {
    sg13rf::order::shape 8 2.0 1.0
} -result {4 2}

test shape-tall-pitch "tall units spread in more columns" -body {
    sg13rf::order::shape 8 1.0 2.0
} -result {2 4}

test shape-tie "a tie goes to fewer rows" -body {
    sg13rf::order::shape 2 1.0 1.0
} -result {1 2}

test shape-prime "a prime count is one row" -body {
    sg13rf::order::shape 7 1.0 1.0
} -result {1 7}

cleanupTests

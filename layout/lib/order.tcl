# Placement orders for matched device arrays. Plain Tcl, no Magic needed.
# A grid is a list of rows, row 0 at the bottom, each a list of device
# indices (0 for the first device) or -1 for a dummy.

namespace eval sg13rf::order {
    namespace export shape centroid matched pair quad mirror centre_of units_of
}

proc sg13rf::order::Count {name value {least 1}} {
    if {![string is entier -strict $value]} {
        error "$name must be a whole number, got '$value'"
    }
    if {$value < $least} {
        error "$name must be at least $least, got $value"
    }
    return $value
}

# rows and columns of an array of total units whose physical outline is
# closest to a square; a tie goes to the arrangement with fewer rows
proc sg13rf::order::shape {total pitch_x pitch_y} {
    Count "unit count" $total
    foreach {name value} [list "pitch x" $pitch_x "pitch y" $pitch_y] {
        if {![string is double -strict $value] || $value <= 0} {
            error "$name must be a positive length, got '$value'"
        }
    }
    set best {}
    set best_error 0
    for {set rows 1} {$rows <= $total} {incr rows} {
        if {$total % $rows} continue
        set cols [expr {$total / $rows}]
        set error [expr {abs(log(($cols * $pitch_x) / ($rows * $pitch_y)))}]
        if {$best eq {} || $error < $best_error - 1e-12} {
            set best [list $rows $cols]
            set best_error $error
        }
    }
    return $best
}

# every device's centroid on the array centre: units go out in mirror pairs
# about the centre, walking the lower half row by row in serpentine order,
# and each pair goes to the device furthest behind its share
proc sg13rf::order::centroid {counts rows cols} {
    Count rows $rows
    Count columns $cols
    if {[llength $counts] < 1} {
        error "no device counts given"
    }
    set total 0
    set index 0
    foreach count $counts {
        Count "count of device $index" $count
        incr total $count
        incr index
    }
    set cells [expr {$rows * $cols}]
    if {$total > $cells} {
        error "$total units do not fit a $rows x $cols array"
    }
    set spare [expr {$cells - $total}]
    set odd {}
    set index 0
    foreach count $counts {
        if {$count % 2} { lappend odd $index }
        incr index
    }
    set centre_free [expr {$cells % 2}]
    if {[llength $odd] > $centre_free || ($centre_free && [llength $odd] == 0 && $spare % 2 == 0)} {
        error "counts {$counts} cannot be placed point-symmetric in a $rows x $cols array"
    }
    if {$spare % 2 && !$centre_free} {
        error "counts {$counts} leave an odd number of dummies in a $rows x $cols array"
    }

    set grid [lrepeat $rows [lrepeat $cols -1]]
    set half [expr {$cells / 2}]
    set want {}
    foreach count $counts { lappend want [expr {$count / 2}] }
    set given [lrepeat [llength $counts] 0]
    set pairs [expr {$total / 2}]

    # the walk is ordered so that dummies, if any, take the outer pairs
    set walk {}
    for {set step 0} {$step < $half} {incr step} {
        set row [expr {$step / $cols}]
        set col [expr {$step % $cols}]
        if {$row % 2} { set col [expr {$cols - 1 - $col}] }
        lappend walk [list $row $col]
    }
    set walk [lsort -command [list [namespace current]::Outer $rows $cols] $walk]
    set walk [lrange $walk [expr {$half - $pairs}] end]
    set walk [lsort -command [list [namespace current]::Serpentine $cols] $walk]

    set step 0
    foreach cell $walk {
        lassign $cell row col
        set pick -1
        set pick_lag 0
        set device 0
        foreach target $want {
            if {[lindex $given $device] < $target} {
                set lag [expr {double($step + 1) * $target / $pairs - [lindex $given $device]}]
                if {$pick < 0 || $lag > $pick_lag + 1e-12} {
                    set pick $device
                    set pick_lag $lag
                }
            }
            incr device
        }
        lset given $pick [expr {[lindex $given $pick] + 1}]
        lset grid $row $col $pick
        lset grid [expr {$rows - 1 - $row}] [expr {$cols - 1 - $col}] $pick
        incr step
    }
    if {$centre_free && [llength $odd] == 1} {
        lset grid [expr {$rows / 2}] [expr {$cols / 2}] [lindex $odd 0]
    }
    return $grid
}

proc sg13rf::order::Serpentine {cols a b} {
    lassign $a row_a col_a
    lassign $b row_b col_b
    if {$row_a != $row_b} { return [expr {$row_a < $row_b ? -1 : 1}] }
    if {$row_a % 2} { return [expr {$col_b - $col_a}] }
    return [expr {$col_a - $col_b}]
}

proc sg13rf::order::Outer {rows cols a b} {
    set distance_a [Distance $rows $cols $a]
    set distance_b [Distance $rows $cols $b]
    if {$distance_a > $distance_b + 1e-9} { return -1 }
    if {$distance_a < $distance_b - 1e-9} { return 1 }
    return [Serpentine $cols $a $b]
}

proc sg13rf::order::Distance {rows cols cell} {
    lassign $cell row col
    expr {hypot($row - ($rows - 1) / 2.0, $col - ($cols - 1) / 2.0)}
}

# matched devices of equal unit counts in the squarest array
proc sg13rf::order::matched {counts {pitch_x 1.0} {pitch_y 1.0}} {
    if {[llength $counts] < 2} {
        error "matched devices need at least two counts, got {$counts}"
    }
    foreach count $counts {
        Count "unit count" $count
    }
    if {[llength [lsort -unique -integer $counts]] > 1} {
        error "matched devices need equal unit counts, got {$counts}"
    }
    set units [lindex $counts 0]
    if {$units % 2} {
        error "a common centroid needs an even count per device, got $units"
    }
    set total [expr {[llength $counts] * $units}]
    lassign [shape $total $pitch_x $pitch_y] rows cols
    centroid $counts $rows $cols
}

# two devices of n units each
proc sg13rf::order::pair {units {pitch_x 1.0} {pitch_y 1.0}} {
    Count "units per side" $units
    matched [list $units $units] $pitch_x $pitch_y
}

# four devices of m units each: Q1 Q2 share one emitter node, Q3 Q4 the
# other. One unit each cannot share a centroid, so m = 1 is a cross in
# which each output's two devices sit on a diagonal.
proc sg13rf::order::quad {units {pitch_x 1.0} {pitch_y 1.0}} {
    Count "units per transistor" $units
    if {$units == 1} {
        return {{0 1} {3 2}}
    }
    matched [lrepeat 4 $units] $pitch_x $pitch_y
}

# devices of any counts in the squarest core, inside one ring of dummies.
# A core of one row gets a dummy at each end only, and one of one column
# a dummy above and below: every unit of such a core already has the same
# neighbours along its long sides, and the rows of dummies there would
# double the device count of a long mirror without evening out any unit.
proc sg13rf::order::mirror {counts {pitch_x 1.0} {pitch_y 1.0}} {
    if {[llength $counts] < 2} {
        error "a mirror needs a reference and at least one output, got {$counts}"
    }
    set total 0
    foreach count $counts {
        incr total [Count "unit count" $count]
    }
    lassign [shape $total $pitch_x $pitch_y] rows cols
    set core [centroid $counts $rows $cols]
    set sides [expr {$cols > 1 || $rows == 1}]
    set ends [expr {$rows > 1 || $cols == 1}]
    set grid {}
    foreach line $core {
        if {$sides} { set line [list -1 {*}$line -1] }
        lappend grid $line
    }
    if {$ends} {
        set dummies [lrepeat [llength [lindex $grid 0]] -1]
        set grid [list $dummies {*}$grid $dummies]
    }
    return $grid
}

# mean position of a device's units, in units of the pitch
proc sg13rf::order::centre_of {grid device} {
    set sum_x 0.0
    set sum_y 0.0
    set count 0
    set row 0
    foreach cells $grid {
        set col 0
        foreach cell $cells {
            if {$cell == $device} {
                set sum_x [expr {$sum_x + $col}]
                set sum_y [expr {$sum_y + $row}]
                incr count
            }
            incr col
        }
        incr row
    }
    if {$count == 0} {
        error "device $device has no unit in the grid"
    }
    list [expr {$sum_x / $count}] [expr {$sum_y / $count}]
}

proc sg13rf::order::units_of {grid device} {
    set count 0
    foreach cells $grid {
        foreach cell $cells {
            if {$cell == $device} { incr count }
        }
    }
    return $count
}

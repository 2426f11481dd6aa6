# cmim_bank: one capacitor of cap_cmim units in rows and columns

# the kit's cap_cmim geometry, checked against the drawn array
namespace eval sg13rf {
    variable cmim_spacing 0.6
    variable cmim_plate 0.6
    variable cmim_strap 1.64
    variable cmim_tab 1.0
    variable cmim_rail 2.0
    variable cmim_gap 1.0
}

proc sg13rf::cmim_bank_defaults {} {
    return {rows 2 columns 2 w 18 l 18 ring 0}
}

# the kit's own size limits, so the bank never asks its generator for a
# unit that the generator would quietly clamp
proc sg13rf::CmimLimits {} {
    if {[info commands ::sg13g2::cap_cmim_defaults] eq {}} {
        error "cmim_bank: the kit's cap_cmim generator is not loaded"
    }
    set kit [::sg13g2::cap_cmim_defaults]
    set limits {}
    foreach name {w l} {
        dict set limits $name [list [format %g [dict get $kit ${name}min]] \
            [format %g [dict get $kit ${name}max]]]
    }
    return $limits
}

# a unit side in um, in 10 nm steps, because the kit centres each unit on
# its origin and its edges must stay on the 5 nm grid
proc sg13rf::CmimSide {name value least most} {
    if {![regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)$} $value]} {
        error "cmim_bank: $name must be a number in um, got '$value'"
    }
    if {$value < $least} {
        error "cmim_bank: $name must be at least $least um, got $value"
    }
    if {$value > $most} {
        error "cmim_bank: $name must be at most $most um, got $value"
    }
    set steps [expr {$value * 100.0}]
    if {abs($steps - round($steps)) > 1e-6} {
        error "cmim_bank: $name must be a multiple of 0.01 um, got $value"
    }
    return $value
}

proc sg13rf::cmim_bank_check {params} {
    Whole cmim_bank rows [dict get $params rows] 1
    Whole cmim_bank columns [dict get $params columns] 1
    dict for {name range} [CmimLimits] {
        CmimSide $name [dict get $params $name] {*}$range
    }
    Flag cmim_bank ring [dict get $params ring]
    return $params
}

proc sg13rf::cmim_bank_draw {params} {
    variable cmim_spacing
    variable cmim_plate
    variable cmim_strap
    variable cmim_tab
    variable cmim_rail
    variable cmim_gap
    dict with params {}

    # units and the kit's column straps. guard stays 0, because guard 1
    # turns every unit into a cap_rfcmim.
    set unit [dict merge [::sg13g2::cap_cmim_defaults] [list \
        w $w l $l nx $columns ny $rows guard 0 doports 0 \
        bconnect 1 tconnect 1 tabwidth $cmim_tab]]
    set unit [::sg13g2::cap_cmim_check $unit]
    box values 0 0 0 0
    ::sg13g2::cap_cmim_draw $unit

    # the kit marks the last unit's plate as the cell's outline, which
    # would misplace the bank in a parent
    property FIXED_BBOX {}

    # array extent on Metal5; the straps stick out at top and bottom, so
    # only the width is compared
    set pitch_x [expr {$w + 2 * $cmim_plate + $cmim_spacing}]
    set pitch_y [expr {$l + 2 * $cmim_plate + $cmim_spacing}]
    set right [expr {($columns * $pitch_x - $cmim_spacing) / 2.0}]
    set top [expr {($rows * $pitch_y - $cmim_spacing) / 2.0}]
    set left [expr {-$right}]
    set bottom [expr {-$top}]
    select top cell
    lassign [box values] x0 y0 x1 y1
    if {abs($x0 - $left) > 0.001 || abs($x1 - $right) > 0.001} {
        error "cmim_bank: the kit's cap_cmim array is [expr {$x1 - $x0}] um wide,\
            expected [expr {$right - $left}] um"
    }

    # rails and the straps of each column
    set top_rail [expr {$top + $cmim_gap}]
    set bottom_rail [expr {$bottom - $cmim_gap}]
    Paint m6 $left $top_rail $right [expr {$top_rail + $cmim_rail}]
    Paint m5 $left [expr {$bottom_rail - $cmim_rail}] $right $bottom_rail
    set upper [expr {($rows - 1) * $pitch_y / 2.0}]
    for {set column 0} {$column < $columns} {incr column} {
        set x [expr {($column - ($columns - 1) / 2.0) * $pitch_x}]
        Paint m6 [expr {$x - $cmim_strap / 2.0}] $upper \
            [expr {$x + $cmim_strap / 2.0}] $top_rail
        Paint m5 [expr {$x - $cmim_tab / 2.0}] $bottom_rail \
            [expr {$x + $cmim_tab / 2.0}] [expr {-$upper}]
    }

    Port TOP m6 $left $top_rail $right [expr {$top_rail + $cmim_rail}] 1
    Port BOT m5 $left [expr {$bottom_rail - $cmim_rail}] $right $bottom_rail 2

    if {$ring} {
        set margin 1.0
        set width 1.0
        Ring [expr {$left - $margin - $width}] \
            [expr {$bottom_rail - $cmim_rail - $margin - $width}] \
            [expr {$right + $margin + $width}] \
            [expr {$top_rail + $cmim_rail + $margin + $width}] \
            $width VSS 3
    }
}

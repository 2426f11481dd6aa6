# nmos_mirror: a reference and one or more outputs of sg13_lv_nmos units in
# a common centroid, inside one ring of dummy units. Units come from the
# kit's Magic generator; the wiring around them is drawn here.

proc sg13rf::nmos_mirror_defaults {} {
    return {ref 2 ratio 10 outputs 1 w 2.5 l 0.5 nf 2 ring 1}
}

proc sg13rf::Length {type name value least} {
    if {![regexp {^[0-9]*\.?[0-9]+$|^[0-9]+\.$} $value]} {
        error "$type: $name must be a length in um, got '$value'"
    }
    if {$value < $least - 1e-9} {
        error "$type: $name must be at least $least um, got $value"
    }
    if {abs($value * 200.0 - round($value * 200.0)) > 1e-6} {
        error "$type: $name must lie on the 5 nm grid, got $value"
    }
    return $value
}

proc sg13rf::MirrorCounts {params} {
    dict with params {}
    set counts [list $ref]
    for {set k 0} {$k < $outputs} {incr k} {
        lappend counts [expr {$ref * $ratio}]
    }
    return $counts
}

proc sg13rf::nmos_mirror_check {params} {
    Whole nmos_mirror ref [dict get $params ref] 1
    Whole nmos_mirror ratio [dict get $params ratio] 1
    Whole nmos_mirror outputs [dict get $params outputs] 1 8
    Whole nmos_mirror nf [dict get $params nf] 1 20
    Length nmos_mirror w [dict get $params w] 0.15
    Length nmos_mirror l [dict get $params l] 0.13
    Flag nmos_mirror ring [dict get $params ring]

    if {[catch {order::mirror [MirrorCounts $params]} message]} {
        error "nmos_mirror: ref [dict get $params ref] at ratio [dict get $params ratio] has no common centroid ($message)"
    }
    return $params
}

# metal1 of a saved cell, contacts included, and its labels
proc sg13rf::MagMetal {path} {
    set file [open $path]
    set text [read $file]
    close $file
    set layer {}
    set rects {}
    set labels {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {$layer in {metal1 ndiffc polycont} && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            lappend rects [list $x0 $y0 $x1 $y1]
        }
        if {$layer eq "labels" && [regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y name]} {
            lappend labels [list $name $x $y]
        }
    }
    if {![regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        error "no magscale in $path"
    }
    list $rects $labels [expr {0.01 * $numerator / $denominator}]
}

proc sg13rf::Piece {rects x y} {
    set found {}
    foreach rect $rects {
        lassign $rect x0 y0 x1 y1
        if {$x >= $x0 && $x <= $x1 && $y >= $y0 && $y <= $y1} {
            lappend found $rect
        }
    }
    if {$found eq {}} {
        error "no metal1 under the unit's label at $x $y"
    }
    set grown 1
    while {$grown} {
        set grown 0
        foreach rect $rects {
            if {$rect in $found} continue
            lassign $rect a0 b0 a1 b1
            foreach piece $found {
                lassign $piece c0 d0 c1 d1
                if {$a0 <= $c1 && $a1 >= $c0 && $b0 <= $d1 && $b1 >= $d0} {
                    lappend found $rect
                    set grown 1
                    break
                }
            }
        }
    }
    set box [lindex $found 0]
    foreach rect $found {
        lassign $rect a0 b0 a1 b1
        lassign $box c0 d0 c1 d1
        set box [list [expr {min($a0, $c0)}] [expr {min($b0, $d0)}] [expr {max($a1, $c1)}] [expr {max($b1, $d1)}]]
    }
    return $box
}

# strips of the unit from left to right as {kind x0 y0 x1 y1}, and the gate bar
proc sg13rf::MosUnit {cell out nf} {
    set here [pwd]
    file mkdir [file join $out mag]
    cd [file join $out mag]
    load $cell
    save $cell
    cd $here
    lassign [MagMetal [file join $out mag $cell.mag]] rects labels scale

    set strips {}
    set gate {}
    foreach label $labels {
        lassign $label text x y
        if {[regexp {^([DS])(\d*)$} $text -> kind index]} {
            # a single finger is labelled plain D and S
            if {$index eq ""} { set index [expr {$kind eq "D" ? 0 : 1}] }
            dict set strips $index [list $kind {*}[Piece $rects $x $y]]
        } elseif {$text eq "G" && $gate eq {}} {
            set gate [Piece $rects $x $y]
        }
    }
    if {$gate eq {} || ![dict exists $strips 0]} {
        error "the kit's nmos unit has no gate or no first strip label"
    }

    # the last strip carries no label; it is the first one moved on
    if {![dict exists $strips $nf]} {
        lassign [dict get $strips 0] - x0 y0 x1 y1
        lassign [dict get $strips 1] - a0
        set step [expr {($a0 - $x0) * $nf}]
        set kind [expr {$nf % 2 ? "S" : "D"}]
        dict set strips $nf [list $kind [expr {$x0 + $step}] $y0 [expr {$x1 + $step}] $y1]
    }
    set result {}
    for {set k 0} {$k <= $nf} {incr k} {
        lassign [dict get $strips $k] kind x0 y0 x1 y1
        lappend result [list $kind [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
            [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
    }
    lassign $gate x0 y0 x1 y1
    list $result [list [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
        [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
}

proc sg13rf::nmos_mirror_draw {params} {
    dict with params {}
    set top $sg13rf::drawing
    set out build
    if {[info exists ::env(SG13RF_OUT)]} { set out $::env(SG13RF_OUT) }

    # one unit from the kit's generator, renamed after this cell
    box values 0 0 0 0
    magic::gencell sg13g2::sg13_lv_nmos unit0 w $w l $l nf $nf m 1 guard 0 \
        topc 1 botc 0 conn_gates 1 viasrc 0 viadrn 0 viagate 0 doports 1 full_metal 1
    set unit [lindex [cellname list children $top] 0]
    select cell unit0
    delete
    select clear
    cellname rename $unit ${top}_unit
    set unit ${top}_unit
    lassign [MosUnit $unit $out $nf] strips gate
    load $top
    load $unit
    select top cell
    lassign [box values] ux0 uy0 ux1 uy1
    load $top

    # nets: 0 the reference, 1.. the outputs, -1 the dummies
    set drains [list DREF]
    for {set k 1} {$k <= $outputs} {incr k} { lappend drains D$k }

    # tracks: gate and source above a row, source and drains below
    set bus 0.6
    set gap 0.3
    set above [dict create G [list [expr {$uy1 + $gap}] [expr {$uy1 + $gap + $bus}]] \
        S [list [expr {$uy1 + 2 * $gap + $bus}] [expr {$uy1 + 2 * $gap + 2 * $bus}]]]
    set below {}
    set k 0
    foreach net [list S {*}$drains] {
        set t1 [expr {$uy0 - $gap - $k * ($bus + $gap)}]
        dict set below $net [list [expr {$t1 - $bus}] $t1]
        incr k
    }
    set lowest [lindex [dict get $below [lindex $drains end]] 0]
    set highest [lindex [dict get $above S] 1]
    set pitch_x [expr {$ux1 - $ux0 + 0.4}]
    set pitch_y [expr {$highest - $lowest + $gap}]
    set grid [order::mirror [MirrorCounts $params] $pitch_x $pitch_y]
    set total_rows [llength $grid]
    set total_cols [llength [lindex $grid 0]]

    # straps at the left, one per net
    set nets [list G S {*}$drains]
    set left [expr {$ux0 - 0.8}]
    set straps {}
    set k 0
    foreach net $nets {
        set x1 [expr {$left - 2.6 * $k}]
        dict set straps $net [list [expr {$x1 - 2.0}] $x1]
        incr k
    }
    set last_x [expr {($total_cols - 1) * $pitch_x + $ux1}]

    for {set row 0} {$row < $total_rows} {incr row} {
        set y [expr {$row * $pitch_y}]
        for {set col 0} {$col < $total_cols} {incr col} {
            set x [expr {$col * $pitch_x}]
            set device [lindex $grid $row $col]
            Box $x $y $x $y
            getcell $unit child 0 0 parent [Snap $x] [Snap $y]

            if {$device < 0} {
                set gate_net S
                set drain_net S
            } else {
                set gate_net G
                set drain_net [lindex $drains $device]
            }

            # gate bar up to its bus
            lassign $gate g0 g1 g2 g3
            set middle [expr {$x + ($g0 + $g2) / 2.0}]
            lassign [dict get $above $gate_net] t0 t1
            Paint m1 [expr {$middle - 0.15}] [expr {$y + $g3 - 0.05}] [expr {$middle + 0.15}] [expr {$y + $t1}]
            Via m2c [expr {$middle - 0.2}] [expr {$y + $t0}] [expr {$middle + 0.2}] [expr {$y + $t1}]

            # strips down to theirs
            foreach strip $strips {
                lassign $strip kind s0 s1 s2 s3
                set net [expr {$kind eq "S" ? "S" : $drain_net}]
                lassign [dict get $below $net] t0 t1
                set centre [expr {$x + ($s0 + $s2) / 2.0}]
                Paint m1 [expr {$centre - 0.15}] [expr {$y + $t0}] [expr {$centre + 0.15}] [expr {$y + $s1 + 0.05}]
                Via m2c [expr {$centre - 0.2}] [expr {$y + $t0}] [expr {$centre + 0.2}] [expr {$y + $t1}]
            }
        }

        # row buses to the straps
        foreach {net track} [concat $above $below] {
            lassign $track t0 t1
            lassign [dict get $straps $net] s0 s1
            Paint m2 $s0 [expr {$y + $t0}] $last_x [expr {$y + $t1}]
            Via m3c $s0 [expr {$y + $t0}] $s1 [expr {$y + $t1}]
        }
    }

    set bottom [expr {$lowest}]
    set top_y [expr {($total_rows - 1) * $pitch_y + $highest}]
    set index 1
    foreach net $nets {
        lassign [dict get $straps $net] s0 s1
        Paint m3 $s0 $bottom $s1 $top_y
        Port $net m3 $s0 $bottom $s1 [expr {$bottom + 1.0}] $index
        incr index
    }

    if {$ring} {
        lassign [dict get $straps [lindex $nets end]] x0
        set margin 1.0
        set width 1.0
        Ring [expr {$x0 - $margin - $width}] [expr {$bottom - $margin - $width}] \
            [expr {$last_x + $margin + $width}] [expr {$top_y + $margin + $width}] \
            $width VSS $index
    }
}

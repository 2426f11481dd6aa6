# device_rows: devices and finished cells placed in rows and wired by net,
# on Metal4 tracks in the channels between rows and Metal5 straps across
# them

namespace eval sg13rf {
    variable rows_gap 2.0
    variable rows_rppd_gap 1.0
    variable rows_track 0.5
    variable rows_wide_track 2.0
    variable rows_space 0.6
    variable rows_clear 0.8
    variable rows_strap 0.8
    variable rows_stub 0.4
}

proc sg13rf::device_rows_defaults {} {
    return {rows {} ring -1 ports {} wide {}}
}

# members of a row, as lists
#   mos TYPE W L NF DRAIN GATE SOURCE ?BULK?   (TYPE lv_nmos, hv_nmos or hv_pmos)
#   rppd W L TOP BOTTOM ?FLIP?
#   npn COLLECTOR BASE EMITTER
#   cell NAME {PORT NET up|down ?SHIFT?} ...
#   over {cell NAME ...} ?SHIFT?   a capacitor bank over the members that
#                                  follow it, SHIFT um on from the next one
proc sg13rf::RowsMember {member} {
    set kind [lindex $member 0]
    set size [llength $member]
    switch -- $kind {
        mos {
            if {$size ni {8 9}} {
                error "device_rows: mos takes TYPE W L NF DRAIN GATE SOURCE ?BULK?, got '$member'"
            }
            lassign $member - type w l nf drain gate source bulk
            if {$type ni {lv_nmos hv_nmos hv_pmos}} {
                error "device_rows: mos type must be lv_nmos, hv_nmos or hv_pmos, got '$type'"
            }
            Length device_rows w $w 0.15
            Length device_rows l $l 0.13
            Whole device_rows nf $nf 1 40
            if {$type eq "hv_pmos" && $size != 9} {
                error "device_rows: an hv_pmos needs its bulk net, got '$member'"
            }
            if {$type ne "hv_pmos" && $size == 9} {
                error "device_rows: an $type sits on the substrate and takes no bulk net, got '$member'"
            }
        }
        rppd {
            if {$size ni {5 6}} {
                error "device_rows: rppd takes W L TOP BOTTOM ?FLIP?, got '$member'"
            }
            lassign $member - w l
            Length device_rows w $w 0.5
            Length device_rows l $l 0.5
            if {$size == 6} { Flag device_rows flip [lindex $member 5] }
        }
        npn {
            if {$size != 4} {
                error "device_rows: npn takes COLLECTOR BASE EMITTER, got '$member'"
            }
        }
        cell {
            if {$size < 3} {
                error "device_rows: cell takes NAME and at least one port, got '$member'"
            }
            foreach port [lrange $member 2 end] {
                if {[llength $port] ni {3 4 5} || [lindex $port 2] ni {up down}} {
                    error "device_rows: a cell port is {PORT NET up|down ?SHIFT? ?LIFT?}, got '$port'"
                }
            }
        }
        tie {
            if {$size != 2} {
                error "device_rows: tie takes one member, got '$member'"
            }
            if {[lindex $member 1 0] in {tie space}} {
                error "device_rows: a tie holds a device or a cell, got '[lindex $member 1 0]'"
            }
            RowsMember [lindex $member 1]
        }
        space {
            if {$size != 2} {
                error "device_rows: space takes its width, got '$member'"
            }
            Length device_rows space [lindex $member 1] 0.005
        }
        over {
            if {$size ni {2 3} || [lindex $member 1 0] ne "cell"} {
                error "device_rows: over takes one cell and a shift, got '$member'"
            }
            if {$size == 3} {
                Length device_rows shift [lindex $member 2] 0
            }
            if {![string match *cap* [lindex $member 1 1]]} {
                error "device_rows: only a capacitor bank stands over other members, got '[lindex $member 1 1]'"
            }
            RowsMember [lindex $member 1]
        }
        default {
            error "device_rows: unknown member kind '$kind' (known: mos rppd npn cell tie space over)"
        }
    }
}

proc sg13rf::device_rows_check {params} {
    set rows [dict get $params rows]
    if {[llength $rows] == 0} {
        error "device_rows: no rows given"
    }
    foreach row $rows {
        if {[llength $row] == 0} {
            error "device_rows: a row holds no member"
        }
        foreach member $row { RowsMember $member }
    }
    set ring [dict get $params ring]
    if {![regexp {^-?[0-9]+$} $ring] || $ring < -1 || $ring >= [llength $rows]} {
        error "device_rows: ring must be -1 or a row index below [llength $rows], got '$ring'"
    }
    return $params
}

# member views

proc sg13rf::RowsUnit {generator settings} {
    set parameters [magic::gencell_defaults [lindex [split $generator :] end] sg13g2 $settings]
    set name [lindex [split $generator :] end]_[magic::get_gencell_hash $parameters]
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        set name [magic::gencell_makecell $generator {*}$settings]
    }
    return $name
}

# labels of a saved .mag as {text layer x0 y0 x1 y1} in um, and its metal1 box
proc sg13rf::RowsMag {path} {
    set file [open $path]
    set text [read $file]
    close $file
    if {![regexp {magscale (\d+) (\d+)} $text -> numerator denominator]} {
        set numerator 1
        set denominator 1
    }
    set scale [expr {0.01 * $numerator / $denominator}]
    set labels {}
    set layer {}
    set m1 {}
    foreach line [split $text \n] {
        if {[regexp {^<< (\S+) >>} $line -> layer]} continue
        if {[regexp {^[rf]label (\S+) (?:s )?(-?\d+) (-?\d+) (-?\d+) (-?\d+) .* (\S+)$} $line -> on x0 y0 x1 y1 name]} {
            lappend labels [list $name $on [expr {$x0 * $scale}] [expr {$y0 * $scale}] \
                [expr {$x1 * $scale}] [expr {$y1 * $scale}]]
            continue
        }
        if {$layer eq "metal1" && [regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)} $line -> x0 y0 x1 y1]} {
            if {$m1 eq {}} {
                set m1 [list $x0 $y0 $x1 $y1]
            } else {
                lassign $m1 a0 b0 a1 b1
                set m1 [list [expr {min($a0, $x0)}] [expr {min($b0, $y0)}] \
                    [expr {max($a1, $x1)}] [expr {max($b1, $y1)}]]
            }
        }
    }
    set box {}
    foreach value $m1 { lappend box [expr {$value * $scale}] }
    list $labels $box
}

# reads a finished cell back from its GDS, read-only, and loads it; its bbox
proc sg13rf::RowsRead {cell gds} {
    gds readonly true
    gds flatten false
    gds read $gds
    load $cell -silent
    select top cell
    box values
}

# the last label of a cell's labels with the given text, or nothing
proc sg13rf::RowsLabel {labels name} {
    set found {}
    foreach label $labels {
        if {[lindex $label 0] eq $name} { set found $label }
    }
    return $found
}

proc sg13rf::RowsSave {cell} {
    set out build
    if {[info exists ::env(SG13RF_OUT)]} { set out $::env(SG13RF_OUT) }
    set top [cellname list self]
    set here [pwd]
    file mkdir [file join $out mag]
    cd [file join $out mag]
    load $cell -silent
    save $cell
    select top cell
    set bbox [box values]
    cd $here
    load $top
    lassign [RowsMag [file join $out mag $cell.mag]] labels m1
    list $bbox $labels $m1
}

# a member's cell, its bbox and its terminals {net layer x0 x1 y dir};
# the terminal's stub starts at y and runs up (dir 1) or down (-1). Pieces
# that a terminal needs inside the member come back as {layer x0 y0 x1 y1}.
proc sg13rf::RowsView {member} {
    variable rows_stub
    set half [expr {$rows_stub / 2.0}]
    set kind [lindex $member 0]
    set terminals {}
    set pieces {}
    set orient 0
    switch -- $kind {
        space {
            return [list {} 0 [list 0 0 [lindex $member 1] 0] {} {}]
        }
        tie {
            lassign [RowsView [lindex $member 1]] cell orient bbox terminals pieces
            lassign [OpenRing $bbox] bbox ring tap
            return [list $cell $orient $bbox [concat $terminals [list $tap]] [concat $pieces $ring]]
        }
        over {
            set shift [lindex $member 2]
            if {$shift eq ""} { set shift 0 }
            return [concat [RowsView [lindex $member 1]] $shift]
        }
        mos {
            lassign $member - type w l nf drain gate source bulk
            set pmos [expr {$type eq "hv_pmos"}]
            set finger [Snap [expr {double($w) / $nf}]]
            if {abs($finger * $nf - $w) > 1e-6} {
                error "device_rows: $type width $w does not split into $nf fingers on the 5 nm grid"
            }
            # gate contacts at both ends keep pSD round the gate (pSD.i);
            # the strips get their vias here, clear of the gate's Metal2
            set settings [list w $finger l $l nf $nf m 1 guard $pmos topc 1 botc 1 \
                conn_gates 1 viasrc 0 viadrn 0 viagate 100 viagl [expr {100 * $pmos}] doports 1 full_metal 1]
            set cell [RowsUnit sg13g2::sg13_$type $settings]
            lassign [RowsSave $cell] bbox labels m1
            # strips in order of x; an odd finger count labels its last
            # strip with the index of the one before, and an even one leaves
            # it unlabelled
            set found {}
            set gates {}
            foreach label $labels {
                lassign $label name - x0 y0 x1 y1
                if {[regexp {^([DS])\d*$} $name -> which]} {
                    lappend found [list [expr {($x0 + $x1) / 2.0}] [expr {([lindex $bbox 1] + [lindex $bbox 3]) / 2.0}] $which]
                } elseif {$name eq "G"} {
                    lappend gates [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
                }
            }
            set found [lsort -real -index 0 $found]
            if {[llength $found] < 2 || $gates eq {}} {
                error "device_rows: the kit's $type view lacks a strip or gate label"
            }
            if {[llength $found] == $nf} {
                lassign [lindex $found 0] x0 y0
                set step [expr {[lindex $found 1 0] - $x0}]
                lappend found [list [expr {$x0 + $nf * $step}] $y0 [expr {$nf % 2 ? "S" : "D"}]]
            }
            if {[llength $found] != $nf + 1} {
                error "device_rows: the kit's $type view has [llength $found] strips for $nf fingers"
            }
            set strips {}
            set index 0
            foreach strip $found {
                lassign $strip x y which
                dict set strips $index [list $which $x $y]
                incr index
            }
            # a short strip sits between the Metal2 of both gate contacts,
            # so its Via2 moves along a thin Metal2 pad, into the channel
            # under a guard ring and outwards without one
            set tall [expr {$finger >= 1.5}]
            set last [expr {[dict size $strips] - 1}]
            dict for {index strip} $strips {
                lassign $strip which x y
                set net [expr {$which eq "D" ? $drain : $source}]
                if {$tall} {
                    lappend pieces [list m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]]
                    lappend pieces [list m2c [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
                    lappend pieces [list m3c [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
                    lappend terminals [list $net m3 [expr {$x - $half}] [expr {$x + $half}] $y -1]
                    continue
                }
                if {$index != 0 && $index != $last} {
                    error "device_rows: a $type of $finger um fingers can have no inner strip, got $nf fingers"
                }
                set side [expr {$index == 0 ? 1 : -1}]
                if {!$pmos} { set side [expr {-$side}] }
                set xs [expr {$x + $side * 0.45}]
                lappend pieces [list m2 [expr {min($x, $xs) - 0.15}] [expr {$y - 0.1}] [expr {max($x, $xs) + 0.15}] [expr {$y + 0.1}]]
                lappend pieces [list +m2c [expr {$x - 0.15}] [expr {$y - 0.1}] [expr {$x + 0.15}] [expr {$y + 0.1}]]
                lappend pieces [list +m3c [expr {$xs - 0.15}] [expr {$y - 0.1}] [expr {$xs + 0.15}] [expr {$y + 0.1}]]
                lappend pieces [list m3 [expr {$xs - $half}] [expr {$y - 0.2}] [expr {$xs + $half}] [expr {$y + 0.2}]]
                lappend terminals [list $net m3 [expr {$xs - $half}] [expr {$xs + $half}] $y -1]
            }
            set upper {}
            foreach g $gates {
                if {[lindex $g 1] > 0} { lappend upper [list [expr {abs([lindex $g 0])}] {*}$g] }
            }
            if {$upper eq {}} {
                error "device_rows: the kit's $type view has no gate contact above its channel"
            }
            lassign [lindex [lsort -real -index 0 $upper] 0] - gx gy
            lappend terminals [list $gate m2 [expr {$gx - $half}] [expr {$gx + $half}] $gy 1]
            if {$pmos} {
                # bulk from the kit's vias on the left side of its n+ guard ring
                lassign $m1 rx0 - - ry1
                # the kit's Metal2 there spans 0.04 um left of the ring's
                # Metal1 to 0.25 um right of it; nothing may stick out
                # towards the gate contact
                set pad [list [expr {$rx0 - 0.04}] [expr {$ry1 - 0.9}] [expr {$rx0 + 0.25}] [expr {$ry1 - 0.3}]]
                set cut [list [expr {$rx0 - 0.04}] [expr {$ry1 - 0.8}] [expr {$rx0 + 0.25}] [expr {$ry1 - 0.51}]]
                lappend pieces [list m2 {*}$pad] [list m3 {*}$pad] [list +m3c {*}$cut]
                lappend terminals [list $bulk m3 $rx0 [expr {$rx0 + 0.35}] [expr {$ry1 - 0.6}] 1]
            }
        }
        rppd {
            lassign $member - w l top bottom flip
            set cell [RowsUnit sg13g2::rppd [list w $w l $l bar 0 guard 0 doports 1 vias 1 m 1 nx 1 snake 0]]
            lassign [RowsSave $cell] bbox labels m1
            foreach label $labels {
                lassign $label name - x0 y0 x1 y1
                set x [expr {($x0 + $x1) / 2.0}]
                set y [expr {($y0 + $y1) / 2.0}]
                if {$name eq "R1"} { set upper [list $x $y] }
                if {$name eq "R2"} { set lower [list $x $y] }
            }
            if {![info exists upper] || ![info exists lower]} {
                error "device_rows: the kit's rppd view has no R1 or R2 label"
            }
            if {$flip eq "1"} {
                set orient 180
                lassign $upper x y
                lappend terminals [list $top m2 [expr {-$x - $half}] [expr {-$x + $half}] [expr {-$y}] -1]
                lassign $lower x y
                lappend terminals [list $bottom m2 [expr {-$x - $half}] [expr {-$x + $half}] [expr {-$y}] 1]
                lassign $bbox x0 y0 x1 y1
                set bbox [list [expr {-$x1}] [expr {-$y1}] [expr {-$x0}] [expr {-$y0}]]
            } else {
                lassign $upper x y
                lappend terminals [list $top m2 [expr {$x - $half}] [expr {$x + $half}] $y 1]
                lassign $lower x y
                lappend terminals [list $bottom m2 [expr {$x - $half}] [expr {$x + $half}] $y -1]
            }
        }
        npn {
            lassign $member - collector base emitter
            set cell npn13g2_nx1
            RequireCell $cell
            set bbox {-3.35 -3.33 3.35 3.78}
            lappend pieces [list m1 -0.15 1.10 0.15 2.25] [list m2c -0.2 1.75 0.2 2.25]
            lappend pieces [list m1 -0.15 -2.25 0.15 -1.10] [list m2c -0.2 -2.25 0.2 -1.75]
            lappend pieces [list m3c -0.2 -0.65 0.2 0.15]
            lappend terminals [list $collector m2 -0.2 0.2 2.0 1]
            lappend terminals [list $base m2 -0.2 0.2 -2.0 -1]
            lappend terminals [list $emitter m3 -0.2 0.2 -0.25 -1]
        }
        cell {
            set cell [lindex $member 1]
            set out build
            if {[info exists ::env(SG13RF_OUT)]} { set out $::env(SG13RF_OUT) }
            set path [file join $out mag $cell.mag]
            if {![file readable $path]} {
                error "device_rows: no view of cell $cell at $path"
            }
            # the finished cell comes back from its GDS, read-only, because
            # Magic leaves the pSD of rppd heads out when it writes a placed
            # cell again
            lassign [RowsMag $path] labels
            set gds [file join $out gds $cell.gds]
            if {![file readable $gds]} {
                error "device_rows: no GDS of cell $cell at $gds"
            }
            if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
                cellname delete $cell
            }
            set bbox [RowsRead $cell $gds]
            foreach port [lrange $member 2 end] {
                lassign $port name net dir shift lift
                if {$shift eq ""} { set shift 0 }
                set found [RowsLabel $labels $name]
                if {$found eq {}} {
                    error "device_rows: cell $cell has no port $name"
                }
                lassign $found - layer x0 y0 x1 y1
                set x0 [expr {$x0 + $shift}]
                set x1 [expr {$x1 + $shift}]
                set sign [expr {$dir eq "up" ? 1 : -1}]
                set y [expr {$dir eq "up" ? $y0 : $y1}]
                if {$lift eq "1"} {
                    # over a neighbouring track of the same layer, the stub
                    # leaves on Metal5
                    if {$layer ne "metal3"} {
                        error "device_rows: port $name of $cell is lifted from $layer, not metal3"
                    }
                    set xm [expr {($x0 + $x1) / 2.0}]
                    set ym [expr {($y0 + $y1) / 2.0}]
                    set pad [list [expr {$xm - 0.3}] [expr {$ym - 0.3}] [expr {$xm + 0.3}] [expr {$ym + 0.3}]]
                    lappend pieces [list via3 {*}$pad] [list via4 {*}$pad]
                    lappend terminals [list $net m5 [expr {$xm - 0.3}] [expr {$xm + 0.3}] $ym $sign]
                    continue
                }
                switch -- $layer {
                    metal1 {
                        # a ring's label: Via1 on its contact strip
                        set stub m2
                        lappend pieces [list m2c $x0 $y0 $x1 $y1]
                        set y [expr {($y0 + $y1) / 2.0}]
                    }
                    metal3 { set stub m3 }
                    metal4 {
                        # a Metal4 strap drops to Metal3 at its end, because
                        # Metal4 carries the channel tracks
                        set stub m3
                        lappend pieces [list via3 $x0 $y0 $x1 $y1]
                    }
                    metal5 - metal6 {
                        # a capacitor rail leaves from its middle
                        set stub [expr {$layer eq "metal5" ? "m5" : "m6"}]
                        set xm [expr {($x0 + $x1) / 2.0}]
                        if {$x1 - $x0 > 4.0} {
                            set x0 [expr {$xm - 2.0}]
                            set x1 [expr {$xm + 2.0}]
                        }
                    }
                    default {
                        error "device_rows: port $name of $cell is on $layer, which no stub leaves from"
                    }
                }
                lappend terminals [list $net $stub $x0 $x1 $y $sign]
            }
        }
    }
    list $cell $orient $bbox $terminals $pieces
}

# a p+ substrate tie round a member's box, 0.6 um off and 1 um wide, open
# by 1 um at the top. Being open it is no guard ring, so the core ring stays
# the only one in a block, yet it keeps every NMOS within the 20 um of LU.b.
proc sg13rf::OpenRing {bbox} {
    set margin 0.6
    set width 1.0
    set gap 1.0
    lassign $bbox x0 y0 x1 y1
    set a0 [expr {$x0 - $margin - $width}]
    set b0 [expr {$y0 - $margin - $width}]
    set a1 [expr {$x1 + $margin + $width}]
    set b1 [expr {$y1 + $margin + $width}]
    set middle [expr {($a0 + $a1) / 2.0}]
    set sides [list \
        [list $a0 $b0 $a1 [expr {$b0 + $width}]] \
        [list $a0 $b0 [expr {$a0 + $width}] $b1] \
        [list [expr {$a1 - $width}] $b0 $a1 $b1] \
        [list $a0 [expr {$b1 - $width}] [expr {$middle - $gap / 2.0}] $b1] \
        [list [expr {$middle + $gap / 2.0}] [expr {$b1 - $width}] $a1 $b1]]
    set inset [expr {($width - 0.6) / 2.0}]
    set pieces {}
    foreach side $sides {
        lappend pieces [list psd {*}$side] [list m1 {*}$side]
    }
    set c0 [expr {$a0 + $inset}]
    set d0 [expr {$b0 + $inset}]
    set c1 [expr {$a1 - $inset}]
    set d1 [expr {$b1 - $inset}]
    foreach strip [list \
            [list $c0 $d0 $c1 [expr {$d0 + 0.6}]] \
            [list $c0 $d0 [expr {$c0 + 0.6}] $d1] \
            [list [expr {$c1 - 0.6}] $d0 $c1 $d1] \
            [list $c0 [expr {$d1 - 0.6}] [expr {$middle - $gap / 2.0 - 0.3}] $d1] \
            [list [expr {$middle + $gap / 2.0 + 0.3}] [expr {$d1 - 0.6}] $c1 $d1]] {
        lappend pieces [list psc {*}$strip]
    }
    lappend pieces [list m2c [expr {$a0 + 0.1}] [expr {$b0 + 0.1}] [expr {$a0 + 0.9}] [expr {$b0 + 0.9}]]
    set tap [list VSS m2 [expr {$a0 + 0.3}] [expr {$a0 + 0.7}] [expr {$b0 + 0.5}] -1]
    list [list $a0 $b0 $a1 $b1] $pieces $tap
}

# layers that a stub crosses on its way to the Metal4 track, and the vias
proc sg13rf::RowsStack {layer} {
    switch -- $layer {
        m2 { return {pads m3 vias {m3c via3}} }
        m3 { return {pads {} vias {via3}} }
        m5 { return {pads {} vias {via4}} }
        m6 { return {pads m5 vias {via5 via4}} }
    }
    error "device_rows: no stack from $layer"
}

proc sg13rf::device_rows_draw {params} {
    variable rows_gap
    variable rows_rppd_gap
    variable rows_track
    variable rows_wide_track
    variable rows_space
    variable rows_clear
    variable rows_strap
    dict with params {}

    # views and sizes; the kit's generators leave their own cell loaded
    set self $sg13rf::drawing
    set views {}
    set heights {}
    foreach row $rows {
        set line {}
        set height 0
        foreach member $row {
            set view [RowsView $member]
            load $self
            lappend line $view
            lassign [lindex $view 2] x0 y0 x1 y1
            set height [expr {max($height, $y1 - $y0)}]
        }
        lappend views $line
        lappend heights $height
    }

    # members along each row
    set ring_margin 1.0
    set ring_width 1.0
    set ring_out [expr {$ring_margin + $ring_width}]
    set placed {}
    set extent_x1 -1e9
    set index 0
    foreach line $views height $heights {
        set x 0.0
        if {$index == $ring} { set x $ring_out }
        set members {}
        set previous {}
        set right 0.0
        foreach view $line {
            lassign $view cell orient bbox terms pieces over
            lassign $bbox x0 y0 x1 y1
            # a bank over the row starts where the next member does, or
            # its shift past that, and takes no width of its own; its
            # Metal5 keeps straps away
            if {$over ne ""} {
                set left [expr {$x + $over}]
                lappend members [list $cell $orient [expr {$left - $x0}] [expr {-($y0 + $y1) / 2.0}] $terms $pieces $bbox]
                set right [expr {max($right, $left + $x1 - $x0)}]
                continue
            }
            # npn13G2 units abut, their pSD merging, as in the HBT leaves
            if {$cell eq "npn13g2_nx1" && $previous eq $cell} {
                set x [expr {$x - $rows_gap}]
            }
            # neighbouring rppd bodies, as in the pieces of a string, stand
            # closer: their stubs and pads lie within the bodies' width
            if {[string match rppd_* $cell] && [string match rppd_* $previous]} {
                set x [expr {$x - $rows_gap + $rows_rppd_gap}]
            }
            set previous $cell
            set origin_x [expr {$x - $x0}]
            set origin_y [expr {-($y0 + $y1) / 2.0}]
            lappend members [list $cell $orient $origin_x $origin_y $terms $pieces $bbox]
            set x [expr {$x + $x1 - $x0 + $rows_gap}]
        }
        set width [expr {max($x - $rows_gap, $right)}]
        if {$index == $ring} { set width [expr {$width + $ring_out}] }
        lappend placed [list $members $width $height]
        set extent_x1 [expr {max($extent_x1, $width)}]
        incr index
    }

    # rows are centred on the widest; channel r lies below row r, and one
    # more above the top row
    set count [llength $rows]
    set channel_terms [lrepeat [expr {$count + 1}] {}]
    set shifted {}
    set index 0
    foreach row $placed {
        lassign $row members width height
        set offset [Snap [expr {($extent_x1 - $width) / 2.0}]]
        set list {}
        foreach member $members {
            lassign $member cell orient origin_x origin_y terms pieces bbox
            set origin_x [Snap [expr {$origin_x + $offset}]]
            lappend list [list $cell $orient $origin_x $origin_y $terms $pieces $bbox]
            foreach term $terms {
                lassign $term net layer x0 x1 y dir
                set channel [expr {$index + ($dir > 0)}]
                lset channel_terms $channel [concat [lindex $channel_terms $channel] \
                    [list [list $net $layer [expr {$x0 + $origin_x}] [expr {$x1 + $origin_x}] \
                        [expr {$y + $origin_y}] $dir $index]]]
            }
        }
        lappend shifted [list $list $width $height $offset]
        incr index
    }
    if {$ring >= 0} {
        lassign [lindex $shifted $ring] members width height offset
        set half [expr {$ring_width / 2.0}]
        lset channel_terms $ring [concat [lindex $channel_terms $ring] \
            [list [list VSS m2 [expr {$offset + 0.3}] [expr {$offset + 0.7}] \
                [expr {-$height / 2.0 - $ring_margin - $half}] -1 $ring]]]
    }

    # what a strap must keep clear of, on a scale where channel c is 2c
    # and row r is 2r + 1: capacitors fill Metal5 in their row, and
    # Metal5 or TopMetal1 stubs in their channel
    set blocks {}
    set index 0
    foreach row $shifted {
        foreach member [lindex $row 0] {
            lassign $member cell orient origin_x origin_y terms pieces bbox
            if {[string match *cap* $cell]} {
                lassign $bbox x0 - x1
                lappend blocks [list [expr {$x0 + $origin_x}] [expr {$x1 + $origin_x}] [expr {2 * $index + 1}] [expr {2 * $index + 1}]]
            }
        }
        incr index
    }
    set channel 0
    foreach terms $channel_terms {
        foreach term $terms {
            lassign $term net layer x0 x1
            if {$layer in {m5 m6}} {
                lappend blocks [list $x0 $x1 [expr {2 * $channel}] [expr {2 * $channel}]]
            }
        }
        incr channel
    }

    # straps for the nets in more than one channel, near the mean of their
    # terminals
    set net_channels {}
    set net_sum {}
    set channel 0
    foreach terms $channel_terms {
        foreach term $terms {
            lassign $term net layer x0 x1
            dict lappend net_channels $net $channel
            dict lappend net_sum $net [expr {($x0 + $x1) / 2.0}]
        }
        incr channel
    }
    set straps {}
    set taken {}
    foreach net [lsort [dict keys $net_channels]] {
        set channels [lsort -unique -integer [dict get $net_channels $net]]
        if {[llength $channels] < 2} continue
        set from [expr {2 * [lindex $channels 0]}]
        set to [expr {2 * [lindex $channels end]}]
        set centres [dict get $net_sum $net]
        set size [expr {$net in $wide ? 2.0 : $rows_strap}]
        set want [expr {[tcl::mathop::+ {*}$centres] / [llength $centres] - $size / 2.0}]
        set found {}
        for {set step 0} {$step < 4000 && $found eq {}} {incr step} {
            foreach sign {1 -1} {
                set x0 [Snap [expr {$want + $sign * $step * 0.25}]]
                set x1 [expr {$x0 + $size}]
                if {$x0 < 0 || $x1 > $extent_x1} continue
                set free 1
                foreach block [concat $blocks $taken] {
                    lassign $block a0 a1 b0 b1
                    if {$x0 < $a1 + 0.6 && $a0 < $x1 + 0.6 && $from <= $b1 && $b0 <= $to} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set found [list $x0 $x1]
                    break
                }
            }
        }
        if {$found eq {}} {
            error "device_rows: no room for the strap of $net"
        }
        lassign $found x0 x1
        lappend taken [list $x0 $x1 $from $to]
        dict set straps $net [list $x0 $x1 $channels]
    }

    # tracks: every net of a channel in one pass, on the lowest level that
    # clears the nets already placed there and every net that must lie
    # under it; of the nets ready to place, the one whose span starts
    # leftmost goes first, so that nets whose spans do not meet share levels
    set channel_levels {}
    set channel_heights {}
    set channel 0
    foreach terms $channel_terms {
        set spans {}
        set sizes {}
        foreach term $terms {
            lassign $term net layer x0 x1 y dir
            if {![dict exists $spans $net]} {
                dict set spans $net [list $x0 $x1]
                dict set sizes $net [expr {$net in $wide ? 1.0 : $rows_track}]
            }
            lassign [dict get $spans $net] a0 a1
            dict set spans $net [list [expr {min($a0, $x0)}] [expr {max($a1, $x1)}]]
            if {$layer eq "m6"} { dict set sizes $net $rows_wide_track }
        }
        dict for {net strap} $straps {
            if {[dict exists $spans $net]} {
                lassign $strap x0 x1
                lassign [dict get $spans $net] a0 a1
                dict set spans $net [list [expr {min($a0, $x0)}] [expr {max($a1, $x1)}]]
            }
        }
        # a net reached from below must lie under every net reached from
        # above whose stub it would cross
        set under {}
        foreach a $terms {
            lassign $a net_a layer_a a0 a1 - dir_a
            if {$dir_a < 0} continue
            set uses_a [concat $layer_a [dict get [RowsStack $layer_a] pads]]
            foreach b $terms {
                lassign $b net_b layer_b b0 b1 - dir_b
                if {$dir_b > 0 || $net_a eq $net_b} continue
                set uses_b [concat $layer_b [dict get [RowsStack $layer_b] pads]]
                set shared 0
                foreach layer $uses_a {
                    if {$layer in $uses_b} { set shared 1 }
                }
                if {$shared && $a0 < $b1 + 0.3 && $b0 < $a1 + 0.3} {
                    dict set under $net_b $net_a 1
                }
            }
        }
        set levels {}
        set floor 0
        # stubs from one side: a plain stub must end nearer its row than
        # the pad of another net's stub on the same layer
        foreach a $terms {
            lassign $a net_a layer_a a0 a1 - dir_a
            foreach b $terms {
                lassign $b net_b layer_b b0 b1 - dir_b
                if {$dir_a != $dir_b || $net_a eq $net_b} continue
                if {!($a0 < $b1 + 0.3 && $b0 < $a1 + 0.3)} continue
                if {$layer_a ni [dict get [RowsStack $layer_b] pads]} continue
                if {$dir_a > 0} {
                    dict set under $net_b $net_a 1
                } else {
                    dict set under $net_a $net_b 1
                }
            }
        }
        # a net is ready once every net that must lie under it has its
        # level
        set waiting [dict keys $spans]
        while {[llength $waiting]} {
            set pick {}
            foreach net $waiting {
                set ready 1
                if {[dict exists $under $net]} {
                    foreach below [dict keys [dict get $under $net]] {
                        if {$below in $waiting} { set ready 0; break }
                    }
                }
                if {!$ready} continue
                if {$pick eq {} || [lindex [dict get $spans $net] 0] < [lindex [dict get $spans $pick] 0]} {
                    set pick $net
                }
            }
            if {$pick eq {}} {
                error "device_rows: the stubs of [join $waiting {, }] cross each other in channel $channel"
            }
            set waiting [lsearch -all -inline -not -exact $waiting $pick]
            set net $pick
            lassign [dict get $spans $net] x0 x1
            set level 0
            if {[dict exists $under $net]} {
                foreach below [dict keys [dict get $under $net]] {
                    if {[dict exists $levels $below]} {
                        set level [expr {max($level, [lindex [dict get $levels $below] 0] + 1)}]
                    }
                }
            }
            while 1 {
                set clash 0
                foreach other [dict keys $levels] {
                    lassign [dict get $levels $other] other_level
                    if {$other_level != $level} continue
                    lassign [dict get $spans $other] a0 a1
                    if {$x0 < $a1 + 1.0 && $a0 < $x1 + 1.0} { set clash 1; break }
                }
                if {!$clash} break
                incr level
            }
            dict set levels $net [list $level [dict get $sizes $net]]
            set floor [expr {max($floor, $level + 1)}]
        }
        set heights [lrepeat $floor 0]
        dict for {net entry} $levels {
            lassign $entry level size
            lset heights $level [expr {max([lindex $heights $level], $size)}]
        }
        set offsets {}
        set depth $rows_clear
        foreach size $heights {
            lappend offsets $depth
            set depth [expr {$depth + $size + $rows_space}]
        }
        set tracks {}
        dict for {net entry} $levels {
            lassign $entry level size
            set base [lindex $offsets $level]
            dict set tracks $net [list $base [expr {$base + $size}]]
        }
        lappend channel_levels $tracks
        lappend channel_heights [expr {$floor ? $depth - $rows_space + $rows_clear : $rows_clear}]
        incr channel
    }

    # heights, from the bottom of channel 0
    set y 0.0
    set row_centres {}
    set channel_bottoms {}
    set index 0
    foreach row $shifted {
        lassign $row members width height
        lappend channel_bottoms $y
        set y [expr {$y + [lindex $channel_heights $index]}]
        set pad [expr {$index == $ring ? $ring_out : 0}]
        lappend row_centres [Snap [expr {$y + $pad + $height / 2.0}]]
        set y [expr {$y + 2 * $pad + $height}]
        incr index
    }
    lappend channel_bottoms $y
    set track_y {}
    foreach tracks $channel_levels bottom $channel_bottoms {
        set list {}
        dict for {net depth} $tracks {
            lassign $depth d0 d1
            dict set list $net [list [expr {$bottom + $d0}] [expr {$bottom + $d1}]]
        }
        lappend track_y $list
    }

    # members
    foreach row $shifted centre $row_centres {
        foreach member [lindex $row 0] {
            lassign $member cell orient origin_x origin_y terms pieces bbox
            if {$cell eq {}} continue
            set oy [Snap [expr {$origin_y + $centre}]]
            Box $origin_x $oy $origin_x $oy
            if {$orient eq "0"} {
                getcell $cell child 0 0 parent [Snap $origin_x] $oy
            } else {
                getcell $cell $orient child 0 0 parent [Snap $origin_x] $oy
            }
            foreach piece $pieces {
                lassign $piece layer x0 y0 x1 y1
                set box [list [expr {$x0 + $origin_x}] [expr {$y0 + $oy}] [expr {$x1 + $origin_x}] [expr {$y1 + $oy}]]
                if {[string index $layer 0] eq "+"} {
                    Paint [string range $layer 1 end] {*}$box
                } elseif {$layer in {m2c m3c via3 via4 via5}} {
                    Via $layer {*}$box
                } else {
                    Paint $layer {*}$box
                }
            }
        }
    }

    # the ring
    if {$ring >= 0} {
        lassign [lindex $shifted $ring] members width height offset
        set centre [lindex $row_centres $ring]
        set rx0 $offset
        set rx1 [expr {$offset + $width}]
        set ry0 [expr {$centre - $height / 2.0 - $ring_out}]
        set ry1 [expr {$centre + $height / 2.0 + $ring_out}]
        Ring $rx0 $ry0 $rx1 $ry1 $ring_width VSS [expr {[lsearch -exact $ports VSS] + 1}]
        Via m2c [expr {$rx0 + 0.3}] $ry0 [expr {$rx0 + 0.7}] [expr {$ry0 + $ring_width}]
    }

    # stubs, checked against each other within a channel
    set channel 0
    set reach {}
    foreach terms $channel_terms tracks $track_y {
        set drawn {}
        foreach term $terms {
            lassign $term net layer x0 x1 y dir row
            set y [expr {$y + [lindex $row_centres $row]}]
            lassign [dict get $tracks $net] t0 t1
            if {$dir > 0} {
                set s0 $y
                set s1 $t1
            } else {
                set s0 $t0
                set s1 $y
            }
            set stack [RowsStack $layer]
            set shapes [list [list $layer $x0 $s0 $x1 $s1]]
            foreach pad [dict get $stack pads] {
                lappend shapes [list $pad $x0 $t0 $x1 $t1]
            }
            foreach other $drawn {
                lassign $other other_net other_shapes
                if {$net eq $other_net} {
                    # stubs of one net from above and below that land side
                    # by side on its track leave a notch narrower than the
                    # layer's spacing; the gap between them is filled
                    foreach a $shapes {
                        foreach b $other_shapes {
                            lassign $a la a0 b0 a1 b1
                            lassign $b lb c0 d0 c1 d1
                            if {$la ne $lb || $b0 >= $d1 || $d0 >= $b1} continue
                            set y0 [expr {max($b0, $d0)}]
                            set y1 [expr {min($b1, $d1)}]
                            if {$a1 < $c0 && $c0 - $a1 < 0.3} {
                                Paint $la $a1 $y0 $c0 $y1
                            } elseif {$c1 < $a0 && $a0 - $c1 < 0.3} {
                                Paint $la $c1 $y0 $a0 $y1
                            }
                        }
                    }
                    continue
                }
                foreach a $shapes {
                    foreach b $other_shapes {
                        lassign $a la a0 b0 a1 b1
                        lassign $b lb c0 d0 c1 d1
                        if {$la eq $lb && $a0 < $c1 + 0.3 && $c0 < $a1 + 0.3 && $b0 < $d1 + 0.3 && $d0 < $b1 + 0.3} {
                            error "device_rows: stubs of $net and $other_net meet on $la in channel $channel near x [format %.2f $a0]"
                        }
                    }
                }
            }
            lappend drawn [list $net $shapes]
            foreach shape $shapes { Paint {*}$shape }
            foreach via [dict get $stack vias] {
                if {$via eq "via5"} {
                    # TopMetal1 must enclose TopVia1 by 0.42 um
                    Paint via5 [expr {$x0 + 0.45}] [expr {$t0 + 0.45}] [expr {$x1 - 0.45}] [expr {$t1 - 0.45}]
                } else {
                    Via $via $x0 $t0 $x1 $t1
                }
            }
            dict lappend reach $net [list $channel $x0 $x1]
        }
        incr channel
    }

    # straps
    set strap_boxes {}
    dict for {net strap} $straps {
        lassign $strap x0 x1 channels
        set lowest 1e9
        set highest -1e9
        foreach channel $channels {
            lassign [dict get [lindex $track_y $channel] $net] t0 t1
            set lowest [expr {min($lowest, $t0)}]
            set highest [expr {max($highest, $t1)}]
            Via via4 $x0 $t0 $x1 $t1
            dict lappend reach $net [list $channel $x0 $x1]
        }
        Paint m5 $x0 $lowest $x1 $highest
        dict set strap_boxes $net [list $x0 $lowest $x1 $highest]
    }

    # tracks
    set track_boxes {}
    dict for {net list} $reach {
        set spans {}
        foreach span $list {
            lassign $span channel x0 x1
            if {![dict exists $spans $channel]} {
                dict set spans $channel [list $x0 $x1]
            } else {
                lassign [dict get $spans $channel] a0 a1
                dict set spans $channel [list [expr {min($a0, $x0)}] [expr {max($a1, $x1)}]]
            }
        }
        dict for {channel range} $spans {
            lassign $range x0 x1
            lassign [dict get [lindex $track_y $channel] $net] t0 t1
            Paint m4 $x0 $t0 $x1 $t1
            dict lappend track_boxes $net [list $x0 $t0 $x1 $t1]
        }
    }

    # ports
    set number 1
    foreach net $ports {
        if {$net eq "VSS" && $ring >= 0} {
            # the ring carries the VSS port
        } elseif {[dict exists $strap_boxes $net]} {
            lassign [dict get $strap_boxes $net] x0 y0 x1 y1
            Port $net m5 $x0 $y0 $x1 [expr {$y0 + 1.0}] $number
        } elseif {[dict exists $track_boxes $net]} {
            lassign [lindex [dict get $track_boxes $net] 0] x0 y0 x1 y1
            Port $net m4 $x0 $y0 [expr {$x0 + 1.0}] $y1 $number
        } else {
            error "device_rows: port $net has no terminal"
        }
        incr number
    }
}

# Magic leaves EXTBlock out around rppd bodies, in its own cells and in
# the finished cells placed here alike
proc sg13rf::device_rows_gds {gds name params} {
    if {[GdsHasLayer $gds 128 0]} {
        rppd_array_gds $gds $name $params
    }
}

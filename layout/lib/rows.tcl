# device_rows: devices and finished cells placed in rows and wired by net.
# Every terminal leaves its member straight up or down into the channel
# on that side of its row, where each net has a Metal4 track of its own.
# A net with tracks in more than one channel is joined by a Metal5 strap.

namespace eval sg13rf {
    variable rows_gap 2.0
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
        space {
            if {$size != 2} {
                error "device_rows: space takes its width, got '$member'"
            }
            Length device_rows space [lindex $member 1] 0.005
        }
        default {
            error "device_rows: unknown member kind '$kind' (known: mos rppd npn cell space)"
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
            set strips {}
            set gates {}
            foreach label $labels {
                lassign $label name - x0 y0 x1 y1
                if {[regexp {^([DS])(\d*)$} $name -> which index]} {
                    if {$index eq ""} { set index [expr {$which eq "D" ? 0 : 1}] }
                    dict set strips $index [list $which [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
                } elseif {$name eq "G"} {
                    lappend gates [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
                }
            }
            if {![dict exists $strips 0] || ![dict exists $strips 1] || $gates eq {}} {
                error "device_rows: the kit's $type view lacks a strip or gate label"
            }
            if {![dict exists $strips $nf]} {
                lassign [dict get $strips 0] - x0 y0
                set step [expr {[lindex [dict get $strips 1] 1] - $x0}]
                dict set strips $nf [list [expr {$nf % 2 ? "S" : "D"}] [expr {$x0 + $nf * $step}] $y0]
            }
            set tall [expr {$finger >= 1.5}]
            dict for {index strip} $strips {
                lassign $strip which x y
                set net [expr {$which eq "D" ? $drain : $source}]
                if {$tall} {
                    lappend pieces [list m2 [expr {$x - 0.15}] [expr {$y - 0.3}] [expr {$x + 0.15}] [expr {$y + 0.3}]]
                } else {
                    lappend pieces [list m2 [expr {$x - 0.25}] [expr {$y - 0.15}] [expr {$x + 0.25}] [expr {$y + 0.15}]]
                }
                lappend pieces [list m2c [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
                lappend pieces [list m3c [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]]
                lappend terminals [list $net m3 [expr {$x - $half}] [expr {$x + $half}] $y -1]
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
                set pad [list $rx0 [expr {$ry1 - 0.9}] [expr {$rx0 + 0.35}] [expr {$ry1 - 0.3}]]
                set cut [list $rx0 [expr {$ry1 - 0.8}] [expr {$rx0 + 0.29}] [expr {$ry1 - 0.51}]]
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
            gds readonly true
            gds flatten false
            gds read $gds
            load $cell -silent
            select top cell
            set bbox [box values]
            foreach port [lrange $member 2 end] {
                lassign $port name net dir shift lift
                if {$shift eq ""} { set shift 0 }
                set found {}
                foreach label $labels {
                    if {[lindex $label 0] eq $name} { set found $label }
                }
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

proc sg13rf::RowsPriority {layer} {
    dict get {m3 0 m5 1 m2 2 m6 3} $layer
}

proc sg13rf::device_rows_draw {params} {
    variable rows_gap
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

    # channels: 2r below row r, 2r+1 above it; first the terminals that
    # each channel takes, with the rows placed at a provisional height
    set ring_margin 1.0
    set ring_width 1.0
    set ring_out [expr {$ring_margin + $ring_width}]
    set placed {}
    set terminals {}
    set extent_x1 -1e9
    set index 0
    foreach line $views height $heights {
        set x 0.0
        if {$index == $ring} { set x $ring_out }
        set members {}
        set previous {}
        foreach view $line {
            lassign $view cell orient bbox terms pieces
            lassign $bbox x0 y0 x1 y1
            # npn13G2 units abut, their pSD merging, as in the HBT leaves
            if {$cell eq "npn13g2_nx1" && $previous eq $cell} {
                set x [expr {$x - $rows_gap}]
            }
            set previous $cell
            set origin_x [expr {$x - $x0}]
            set origin_y [expr {-($y0 + $y1) / 2.0}]
            lappend members [list $cell $orient $origin_x $origin_y $terms $pieces $bbox]
            set x [expr {$x + $x1 - $x0 + $rows_gap}]
        }
        set width [expr {$x - $rows_gap}]
        if {$index == $ring} { set width [expr {$width + $ring_out}] }
        lappend placed [list $members $width $height]
        set extent_x1 [expr {max($extent_x1, $width)}]
        incr index
    }

    # rows are centred on the widest
    set channel_terms [lrepeat [expr {2 * [llength $rows]}] {}]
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
                set channel [expr {2 * $index + ($dir > 0)}]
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
        set ring_x0 [expr {$offset}]
        set ring_x1 [expr {$offset + $width}]
        set channel [expr {2 * $ring}]
        set half [expr {$ring_width / 2.0}]
        lset channel_terms $channel [concat [lindex $channel_terms $channel] \
            [list [list VSS m2 [expr {$ring_x0 + 0.3}] [expr {$ring_x0 + 0.7}] \
                [expr {-$height / 2.0 - $ring_margin - $half}] -1 $ring]]]
    }

    # tracks of each channel: one level a net, the nearest first
    set channel_tracks {}
    set channel_heights {}
    foreach terms $channel_terms {
        set nets {}
        foreach term $terms {
            lassign $term net layer
            set priority [RowsPriority $layer]
            if {![dict exists $nets $net] || [dict get $nets $net] > $priority} {
                dict set nets $net $priority
            }
        }
        set order [lsort -index 1 -integer [lsort -index 0 [lmap {net priority} $nets {list $net $priority}]]]
        set tracks {}
        set depth $rows_clear
        foreach entry $order {
            set net [lindex $entry 0]
            set size $rows_track
            foreach term $terms {
                if {[lindex $term 0] eq $net && [lindex $term 1] eq "m6"} { set size $rows_wide_track }
            }
            if {$net in $wide} { set size [expr {max($size, 1.0)}] }
            dict set tracks $net [list $depth [expr {$depth + $size}]]
            set depth [expr {$depth + $size + $rows_space}]
        }
        lappend channel_tracks $tracks
        lappend channel_heights [expr {$depth - $rows_space + $rows_clear}]
    }

    # heights: row r spans [base, base + height], with the ring outside it
    set y 0.0
    set row_centres {}
    set channel_base {}
    set index 0
    foreach row $shifted {
        lassign $row members width height
        set below [lindex $channel_heights [expr {2 * $index}]]
        set above [lindex $channel_heights [expr {2 * $index + 1}]]
        set ring_pad [expr {$index == $ring ? $ring_out : 0}]
        # channel below: its far edge at y
        lappend channel_base [list [expr {$y + $below}] -1]
        set y [expr {$y + $below + $ring_pad}]
        lappend row_centres [Snap [expr {$y + $height / 2.0}]]
        set y [expr {$y + $height + $ring_pad}]
        lappend channel_base [list $y 1]
        set y [expr {$y + $above}]
        incr index
    }
    set total_height $y

    # each track's y in the block: measured from the row side of its channel
    set track_y {}
    set index 0
    foreach tracks $channel_tracks base $channel_base {
        lassign $base edge dir
        set list {}
        dict for {net depth} $tracks {
            lassign $depth d0 d1
            if {$dir < 0} {
                dict set list $net [list [expr {$edge - $d1}] [expr {$edge - $d0}]]
            } else {
                dict set list $net [list [expr {$edge + $d0}] [expr {$edge + $d1}]]
            }
        }
        lappend track_y $list
        incr index
    }

    # members
    set all_terms {}
    set blocks {}
    set index 0
    foreach row $shifted centre $row_centres {
        lassign $row members
        foreach member $members {
            lassign $member cell orient origin_x origin_y terms pieces bbox
            set oy [Snap [expr {$origin_y + $centre}]]
            if {$cell eq {}} continue
            Box $origin_x $oy $origin_x $oy
            if {$orient eq "0"} {
                getcell $cell child 0 0 parent [Snap $origin_x] $oy
            } else {
                getcell $cell $orient child 0 0 parent [Snap $origin_x] $oy
            }
            foreach piece $pieces {
                lassign $piece layer x0 y0 x1 y1
                if {[string index $layer 0] eq "+"} {
                    Paint [string range $layer 1 end] [expr {$x0 + $origin_x}] [expr {$y0 + $oy}] [expr {$x1 + $origin_x}] [expr {$y1 + $oy}]
                } elseif {$layer in {m2c m3c via3 via4 via5}} {
                    Via $layer [expr {$x0 + $origin_x}] [expr {$y0 + $oy}] [expr {$x1 + $origin_x}] [expr {$y1 + $oy}]
                } else {
                    Paint $layer [expr {$x0 + $origin_x}] [expr {$y0 + $oy}] [expr {$x1 + $origin_x}] [expr {$y1 + $oy}]
                }
            }
            if {[string match cmim* $cell] || [string match *cap* $cell]} {
                lassign $bbox x0 y0 x1 y1
                lappend blocks [list [expr {$x0 + $origin_x}] [expr {$y0 + $oy}] [expr {$x1 + $origin_x}] [expr {$y1 + $oy}]]
            }
        }
        incr index
    }

    # the ring
    if {$ring >= 0} {
        lassign [lindex $shifted $ring] members width height offset
        set centre [lindex $row_centres $ring]
        set rx0 [expr {$offset}]
        set rx1 [expr {$offset + $width}]
        set ry0 [expr {$centre - $height / 2.0 - $ring_out}]
        set ry1 [expr {$centre + $height / 2.0 + $ring_out}]
        Ring $rx0 $ry0 $rx1 $ry1 $ring_width VSS [expr {[lsearch -exact $ports VSS] + 1}]
        Via m2c [expr {$rx0 + 0.3}] $ry0 [expr {$rx0 + 0.7}] [expr {$ry0 + $ring_width}]
    }

    # stubs, checked against each other within a channel
    set channel 0
    set spans {}
    set strap_blocks $blocks
    foreach terms $channel_terms tracks $track_y {
        set drawn {}
        foreach term $terms {
            lassign $term net layer x0 x1 y dir row
            set y [expr {$y + [lindex $row_centres $row]}]
            lassign [dict get $tracks $net] t0 t1
            set far [expr {$dir > 0 ? $t1 : $t0}]
            set near [expr {$dir > 0 ? $t0 : $t1}]
            set s0 [expr {min($y, $far)}]
            set s1 [expr {max($y, $far)}]
            set stack [RowsStack $layer]
            set shapes [list [list $layer $x0 $s0 $x1 $s1]]
            foreach pad [dict get $stack pads] {
                lappend shapes [list $pad $x0 $t0 $x1 $t1]
            }
            foreach other $drawn {
                lassign $other other_net other_shapes
                foreach a $shapes {
                    foreach b $other_shapes {
                        lassign $a la a0 b0 a1 b1
                        lassign $b lb c0 d0 c1 d1
                        if {$la ne $lb} continue
                        if {$a0 < $c1 + 0.3 && $c0 < $a1 + 0.3 && $b0 < $d1 + 0.3 && $d0 < $b1 + 0.3 && $net ne $other_net} {
                            error "device_rows: stubs of $net and $other_net meet on $la in channel $channel near x [format %.2f $a0] ($a / $b)"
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
            if {$layer in {m5 m6}} {
                lappend strap_blocks [list $x0 $s0 $x1 $s1]
            }
            dict lappend spans $net [list $channel $x0 $x1]
        }
        incr channel
    }

    # straps for nets in more than one channel
    set straps {}
    set strap_list {}
    foreach net [lsort [dict keys $spans]] {
        set channels [lsort -unique -integer [lmap span [dict get $spans $net] {lindex $span 0}]]
        if {[llength $channels] < 2} continue
        set lowest 1e9
        set highest -1e9
        set sum 0.0
        set count 0
        foreach span [dict get $spans $net] {
            lassign $span channel x0 x1
            lassign [dict get [lindex $track_y $channel] $net] t0 t1
            set lowest [expr {min($lowest, $t0)}]
            set highest [expr {max($highest, $t1)}]
            set sum [expr {$sum + ($x0 + $x1) / 2.0}]
            incr count
        }
        set size [expr {$net in $wide ? 2.0 : $rows_strap}]
        set want [expr {$sum / $count - $size / 2.0}]
        set found {}
        for {set step 0} {$step < 2000} {incr step} {
            foreach sign {1 -1} {
                set x0 [Snap [expr {$want + $sign * $step * 0.5}]]
                set x1 [expr {$x0 + $size}]
                if {$x0 < 0 || $x1 > $extent_x1} continue
                set free 1
                foreach block [concat $strap_blocks $strap_list] {
                    lassign $block a0 b0 a1 b1
                    if {$x0 < $a1 + 0.6 && $a0 < $x1 + 0.6 && $lowest < $b1 + 0.6 && $b0 < $highest + 0.6} {
                        set free 0
                        break
                    }
                }
                if {$free} {
                    set found [list $x0 $x1]
                    break
                }
            }
            if {$found ne {}} break
        }
        if {$found eq {}} {
            error "device_rows: no room for the strap of $net"
        }
        lassign $found x0 x1
        lappend strap_list [list $x0 $lowest $x1 $highest]
        dict set straps $net [list $x0 $lowest $x1 $highest]
        Paint m5 $x0 $lowest $x1 $highest
        foreach channel $channels {
            lassign [dict get [lindex $track_y $channel] $net] t0 t1
            Via via4 $x0 $t0 $x1 $t1
            dict lappend spans $net [list $channel $x0 $x1]
        }
    }

    # tracks
    set track_boxes {}
    dict for {net list} $spans {
        set reach {}
        foreach span $list {
            lassign $span channel x0 x1
            if {![dict exists $reach $channel]} {
                dict set reach $channel [list $x0 $x1]
            } else {
                lassign [dict get $reach $channel] a0 a1
                dict set reach $channel [list [expr {min($a0, $x0)}] [expr {max($a1, $x1)}]]
            }
        }
        dict for {channel range} $reach {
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
        } elseif {[dict exists $straps $net]} {
            lassign [dict get $straps $net] x0 y0 x1 y1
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

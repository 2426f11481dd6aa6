# leaves of the block: the HBT leaves without rings, as the core ring
# encloses every HBT, and the resistor arrays with rings open at the top,
# which tie their dummies to VSS but close no second loop
# the pair with its buses interleaved: drawn plainly, its collector bus CB
# lies next to the base bus BB of the row above along every row, 34.6 fF in
# the leaf against about 10 fF for CA and BA, and the 2 f_LO of the quad
# emitter nodes reaches the IF bases unevenly
sg13rf::generate hbt_pair mixer_pair -units 64 -nx 1 -ring 0 -interleave 1
sg13rf::generate gilbert_quad mixer_quad -units 2 -nx 2 -ring 0
sg13rf::generate rppd_array mixer_degen -resistors 2 -units 20 -w 2.0 -l 3.8 -grouping parallel -ring 1 -open 1
sg13rf::generate rppd_array mixer_load -resistors 2 -units 2 -w 2.0 -l 3.8 -grouping parallel -ring 1 -open 1
# the LO termination of each side: two arrays of two resistors of four
# units, 21.3 ohm a side, under the side's coupling bank
sg13rf::generate rppd_array mixer_term_side -resistors 2 -units 4 -w 2.0 -l 2.35 -grouping parallel -ring 1 -open 1
sg13rf::generate rppd_array mixer_lobias -resistors 2 -units 4 -w 1.0 -l 4.5 -grouping series -ring 1 -open 1
sg13rf::generate nmos_mirror mixer_tail -ref 1 -ratio 20 -outputs 1 -w 10 -l 0.3 -nf 1 -ring 0
sg13rf::generate cmim_bank mixer_cap -rows 2 -columns 2 -w 18 -l 18 -ring 0
# the LO bias amplifier's bank in one row of four units of 20.9 um by
# 15.5 um, as large as the schematic's 18 um squares within 0.02 % and no
# higher than the pass devices under it
sg13rf::generate cmim_bank mixer_cap_row -rows 1 -columns 4 -w 20.9 -l 15.5 -ring 0
sg13rf::generate cmim_bank mixer_cap_lo -rows 1 -columns 2 -w 18 -l 18 -ring 0

# the bias HBTs: the two diode-connected core devices of 4 and 32 units
# (CORE_A and CORE_C), the reference (REF_D) and the V_BE replica (VBE), in
# one array of three rows on the pitch of the pair's units, so that
# neighbouring pSD regions abut and merge as in the HBT leaves. Each row
# carries two nets, each on a collector track above the row and a base
# track below it; a Metal3 strap of each net at the left joins its
# tracks, and the emitters' Metal3 tracks run to a VSS strap on Metal4 at
# the right. The four CORE_A units stand in the middle row, mirrored about
# its centre.
proc sg13rf::mixer_hbts_defaults {} {
    return {}
}

proc sg13rf::mixer_hbts_check {params} {
    return $params
}

proc sg13rf::mixer_hbts_draw {params} {
    set unit npn13g2_nx1
    RequireCell $unit
    set pitch_x [HbtPitchX 1]
    set pitch_y $sg13rf::hbt_pitch_y
    set six [lrepeat 6 CORE_C]
    set four [lrepeat 4 CORE_C]
    # units of each row from the left, and the row's two nets
    set rows [list \
        [list [concat $six REF_D $six] {CORE_C REF_D}] \
        [list [concat $four CORE_A CORE_A CORE_C CORE_A CORE_A $four] {CORE_C CORE_A}] \
        [list [concat $six VBE [lrepeat 5 CORE_C]] {CORE_C VBE}]]
    set cols 0
    foreach row $rows {
        set cols [expr {max($cols, [llength [lindex $row 0]])}]
    }
    set left -3.35
    set right [expr {$cols * $pitch_x - 3.35}]
    set strap_bottom -3.05
    set strap_top [expr {([llength $rows] - 1) * $pitch_y + 3.05}]

    # straps: one a net at the left on Metal3, VSS at the right on Metal4
    set straps {}
    set x1 [expr {$left - 0.8}]
    foreach net {CORE_C CORE_A REF_D VBE} {
        dict set straps $net [list [expr {$x1 - 2.0}] $x1]
        set x1 [expr {$x1 - 2.6}]
    }
    set vss0 [expr {$right + 0.8}]
    set vss1 [expr {$vss0 + 2.0}]

    # collector tracks above the row, base tracks below, the emitter
    # track through the units' middle, as in the HBT leaves
    set c_tracks {{1.75 2.25} {2.55 3.05}}
    set b_tracks {{-2.25 -1.75} {-3.05 -2.55}}
    set e_track {0.15 0.65}
    foreach row $rows r [lsearch -all $rows *] {
        lassign $row units nets
        set y [expr {$r * $pitch_y}]
        set last_x 0.0
        foreach net $units col [lsearch -all $units *] {
            set x [expr {$col * $pitch_x}]
            set last_x $x
            Box $x $y $x $y
            getcell $unit child 0 0 parent [Snap $x] [Snap $y]
            set k [lsearch -exact $nets $net]
            lassign [lindex $c_tracks $k] t0 t1
            Paint m1 [expr {$x - 0.15}] [expr {$y + 1.10}] [expr {$x + 0.15}] [expr {$y + $t1}]
            Via m2c [expr {$x - 0.2}] [expr {$y + $t0}] [expr {$x + 0.2}] [expr {$y + $t1}]
            lassign [lindex $b_tracks $k] t0 t1
            Paint m1 [expr {$x - 0.15}] [expr {$y + $t0}] [expr {$x + 0.15}] [expr {$y - 1.10}]
            Via m2c [expr {$x - 0.2}] [expr {$y + $t0}] [expr {$x + 0.2}] [expr {$y + $t1}]
            lassign $e_track t0 t1
            Via m3c [expr {$x - 0.2}] [expr {$y + $t0}] [expr {$x + 0.2}] [expr {$y + $t1}]
        }
        foreach net $nets c $c_tracks b $b_tracks {
            lassign [dict get $straps $net] s0 s1
            foreach track [list $c $b] {
                lassign $track t0 t1
                Paint m2 $s0 [expr {$y + $t0}] [expr {$last_x + 0.4}] [expr {$y + $t1}]
                Via m3c $s0 [expr {$y + $t0}] $s1 [expr {$y + $t1}]
            }
        }
        lassign $e_track t0 t1
        Paint m3 -0.4 [expr {$y + $t0}] $vss1 [expr {$y + $t1}]
        Via via3 $vss0 [expr {$y + $t0}] $vss1 [expr {$y + $t1}]
    }

    set index 1
    dict for {net strap} $straps {
        lassign $strap s0 s1
        Paint m3 $s0 $strap_bottom $s1 $strap_top
        Port $net m3 $s0 $strap_bottom $s1 [expr {$strap_bottom + 1.0}] $index
        incr index
    }
    Paint m4 $vss0 $strap_bottom $vss1 $strap_top
    Port VSS m4 $vss0 $strap_bottom $vss1 [expr {$strap_bottom + 1.0}] $index
}

sg13rf::generate mixer_hbts mixer_hbt_bias

# a long rppd is drawn as a string of shorter ones, each turned to meet the
# next in one channel. The bodies add up to the schematic's length, which
# both LVS decks compare after merging the string, and each piece is a whole
# multiple of 0.01 um, because Magic reports lengths to that step and the
# kit's deck takes a sum off by 0.01 um as a different device. Each joint
# adds 2 rz/w of head resistance (rz = 35 ohm um, the kit's rzspec), 1.5 to
# 2.0 % of each string drawn here; the two resistors of each divider gain
# within 0.3 % of each other.
proc string_of {name w l top bottom pieces} {
    set piece [expr {double($l) / $pieces}]
    if {abs($piece * 100.0 - round($piece * 100.0)) > 1e-6} {
        error "$name: $l um does not split into $pieces pieces on the 0.01 um step"
    }
    set members {}
    set from $top
    for {set k 1} {$k <= $pieces} {incr k} {
        set to [expr {$k == $pieces ? $bottom : "${name}_$k"}]
        lappend members [list rppd $w [format %.2f $piece] $from $to [expr {($k + 1) % 2}]]
        set from $to
    }
    return $members
}

# the output sense strings, one a side, each in ten pieces of 15 um in one
# row; the core places them beside the load. Magic leaves the pSD out of a
# kit rppd view that it writes a second time, so the first cell and its
# views leave the session before the second draws its own
proc forget {cell} {
    cellname delete $cell
    foreach other [cellname list allcells] {
        if {[string match rppd_* $other] && [cellname list parents $other] eq {}} {
            cellname delete $other
        }
    }
}
sg13rf::generate device_rows mixer_sense_p -rows [list [string_of ROUTP 0.5 150 OUTP OUT_SENSE 10]] \
    -ports {OUTP OUT_SENSE}
forget mixer_sense_p
sg13rf::generate device_rows mixer_sense_n -rows [list [string_of ROUTN 0.5 150 OUTN OUT_SENSE 10]] \
    -ports {OUTN OUT_SENSE}
forget mixer_sense_n

# mixer_core: the RF core of the mixer placed by position. The IF pair,
# drawn mirrored so that its collector and base straps stand at its right
# end, lies in the middle of the core ring; the quad stands centred above
# it, its emitter straps joined to the pair's collector straps by two
# Metal4 runs of about 38 um over the pair's top edge; the LO coupling
# banks stand beside the quad over the terminations, LOP's at the left and
# LON's at the right; the load stands directly above the quad's output
# straps, the two output sense strings on either side of it and the LO bias
# resistors at the left. The bias HBTs lie in the ring below the pair, and
# two load decoupling banks stand over the pair, clear of the risers. p+
# bars on VSS cross the ring between the bias HBTs and the pair and between
# the pair and the quad, so that every emitter lies near p+.
#
# Ports: every net that leaves for the bias band has a label on the core's
# foot; OUTP and OUTN leave at the top edge, LOP at the left edge and LON
# at the right edge, IFP and IFN on TopMetal2 from pads on the pair's base
# straps down to the foot.

namespace eval sg13rf {
    variable core_cells
}

proc sg13rf::mixer_core_defaults {} {
    return {ring 1}
}

proc sg13rf::mixer_core_check {params} {
    Flag mixer_core ring [dict get $params ring]
    return $params
}

# a finished cell read back from its GDS, read-only, once; its bbox and
# labels in its own coordinates
proc sg13rf::CoreCell {cell} {
    variable core_cells
    if {[info exists core_cells($cell)]} {
        return $core_cells($cell)
    }
    set out build
    if {[info exists ::env(SG13RF_OUT)]} { set out $::env(SG13RF_OUT) }
    lassign [RowsMag [file join $out mag $cell.mag]] labels
    set gds [file join $out gds $cell.gds]
    if {![file readable $gds]} {
        error "mixer_core: no GDS of cell $cell at $gds"
    }
    if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
        error "mixer_core: cell $cell is still drawn in this session"
    }
    set bbox [RowsRead $cell $gds]
    load $sg13rf::drawing
    set core_cells($cell) [list $bbox $labels]
    return $core_cells($cell)
}

# a box of a cell placed at x y, unflipped (0) or mirrored in x (h)
proc sg13rf::CoreMap {orient x y box} {
    lassign $box x0 y0 x1 y1
    if {$orient eq "h"} {
        return [list [expr {$x - $x1}] [expr {$y + $y0}] [expr {$x - $x0}] [expr {$y + $y1}]]
    }
    return [list [expr {$x + $x0}] [expr {$y + $y0}] [expr {$x + $x1}] [expr {$y + $y1}]]
}

# places a cell; returns its bbox and its labels {name box} in the core
proc sg13rf::CorePlace {cell orient x y} {
    lassign [CoreCell $cell] bbox labels
    set x [Snap $x]
    set y [Snap $y]
    Box $x $y $x $y
    if {$orient eq "0"} {
        getcell $cell child 0 0 parent $x $y
    } else {
        getcell $cell $orient child 0 0 parent $x $y
    }
    set placed {}
    foreach label $labels {
        lassign $label name layer x0 y0 x1 y1
        dict set placed $name [CoreMap $orient $x $y [list $x0 $y0 $x1 $y1]]
    }
    list [CoreMap $orient $x $y $bbox] $placed
}

# Metal and vias from one layer up to another over one box; TopVia1 and
# TopVia2 keep the enclosures of the two top metals
proc sg13rf::Stack {from to x0 y0 x1 y1} {
    set layers {m1 m2 m3 m4 m5 m6 m7}
    set vias {m2c m3c via3 via4 via5 via6}
    set a [lsearch -exact $layers $from]
    set b [lsearch -exact $layers $to]
    if {$a < 0 || $b <= $a} {
        error "mixer_core: no stack from $from to $to"
    }
    for {set k $a} {$k <= $b} {incr k} {
        Paint [lindex $layers $k] $x0 $y0 $x1 $y1
    }
    for {set k $a} {$k < $b} {incr k} {
        set via [lindex $vias $k]
        # Magic cuts TopVia1 with a 0.1 um border and TopVia2 with a 0.5 um
        # border inside the area drawn; TopMetal1 encloses TopVia1 by 0.42 um
        set inset [expr {$via eq "via5" ? 0.45 : 0.05}]
        Paint $via [expr {$x0 + $inset}] [expr {$y0 + $inset}] [expr {$x1 - $inset}] [expr {$y1 - $inset}]
    }
}

# a p+ bar on VSS from x0 to x1, 1 um high from y, with its contact strip
# and Metal1
proc sg13rf::TieBar {x0 x1 y} {
    set y1 [expr {$y + 1.0}]
    Paint psd $x0 $y $x1 $y1
    Paint m1 $x0 $y $x1 $y1
    Paint psc [expr {$x0 + 0.2}] [expr {$y + 0.2}] [expr {$x1 - 0.2}] [expr {$y1 - 0.2}]
}

# Magic leaves EXTBlock out round the rppd bodies of the cells placed here
proc sg13rf::mixer_core_gds {gds name params} {
    if {[GdsHasLayer $gds 128 0]} {
        rppd_array_gds $gds $name $params
    }
}

proc sg13rf::mixer_core_draw {params} {
    variable core_cells
    array unset core_cells
    dict with params {}

    # the cells as drawn in this session go first, and with them the kit's
    # rppd views they hold, so that read-only copies from their GDS take
    # their place: Magic leaves the pSD of rppd heads and bodies out when it
    # writes a view it drew itself
    set cells {mixer_pair mixer_quad mixer_hbt_bias mixer_term_side mixer_cap_lo
        mixer_load mixer_lobias mixer_sense_p mixer_sense_n mixer_cap}
    foreach cell $cells {
        if {[lsearch -exact [cellname list allcells] $cell] >= 0} {
            cellname delete $cell
        }
    }
    foreach other [cellname list allcells] {
        if {[string match rppd_* $other] && [cellname list parents $other] eq {}} {
            cellname delete $other
        }
    }
    foreach cell $cells {
        CoreCell $cell
    }

    # inside of the ring, 1 um of margin round the members
    set left 2.0
    set bottom 2.0

    # bias HBTs: their straps go down to the foot; the emitter straps of
    # the pair pass at the left of them and the risers over them
    lassign [lindex [CoreCell mixer_hbt_bias] 0] hx0 hy0 hx1 hy1
    set hbt_x [expr {8.0 - $hx0}]
    set hbt_y [expr {$bottom - $hy0}]
    lassign [CorePlace mixer_hbt_bias 0 $hbt_x $hbt_y] hbt hbt_ports
    set bar1 [expr {[lindex $hbt 3] + 1.0}]

    # the IF pair, mirrored: emitter straps at the left, collector and base
    # straps at the right
    lassign [lindex [CoreCell mixer_pair] 0] px0 py0 px1 py1
    set pair_x [expr {$left + $px1}]
    set pair_y [expr {$bar1 + 2.0 - $py0}]
    lassign [CorePlace mixer_pair h $pair_x $pair_y] pair pair_ports
    set right [lindex $pair 2]
    set width [expr {$right + 2.0}]
    set axis [expr {$width / 2.0}]
    set pair_top [lindex $pair 3]
    set strap_top [expr {$pair_y + 7 * 7.11 + 3.05}]
    set bar2 [expr {$pair_top + 1.0}]


    # the quad, centred on the axis, its bottom 3 um over the pair
    lassign [lindex [CoreCell mixer_quad] 0] qx0 qy0 qx1 qy1
    set quad_x [expr {$axis - ($qx0 + $qx1) / 2.0}]
    set quad_y [expr {$pair_top + 3.0 - $qy0}]
    lassign [CorePlace mixer_quad 0 $quad_x $quad_y] quad quad_ports
    set quad_strap_bottom [expr {$quad_y - 3.15}]
    set quad_strap_top [expr {$quad_y + 3 * 7.11 + 3.58}]

    # QEP and QEN: the quad's emitter straps down to two Metal4 runs, the
    # pair's collector straps up to them
    set qep_y0 [expr {$pair_top + 0.2}]
    set qen_y0 [expr {$pair_top + 1.8}]
    foreach {net quad_port pair_port y0} [list QEP EA CA $qep_y0 QEN EB CB $qen_y0] {
        set y1 [expr {$y0 + 1.0}]
        lassign [dict get $quad_ports $quad_port] ex0 - ex1
        lassign [dict get $pair_ports $pair_port] cx0 - cx1
        Paint m4 $ex0 $y0 $ex1 $quad_strap_bottom
        Paint m4 $ex0 $y0 $cx1 $y1
        Paint m3 $cx0 [expr {$strap_top - 0.5}] $cx1 $y1
        Via via3 $cx0 $y0 $cx1 $y1
    }

    # the LO side: terminations in two arrays under each coupling bank, the
    # right side a mirror image of the left
    lassign [lindex [CoreCell mixer_term_side] 0] tx0 ty0 tx1 ty1
    lassign [lindex [CoreCell mixer_cap_lo] 0] cx0 cy0 cx1 cy1
    set row_b [expr {$pair_top + 3.0}]
    set term_h [expr {$ty1 - $ty0}]
    set terms {}
    foreach side {left right} {
        foreach k {0 1} {
            set y [expr {$row_b - $ty0 + $k * ($term_h + 1.0)}]
            if {$side eq "left"} {
                lappend terms [CorePlace mixer_term_side 0 [expr {$left - $tx0}] $y]
            } else {
                lappend terms [CorePlace mixer_term_side h [expr {$right + $tx0}] $y]
            }
        }
    }
    set row_b_top [expr {$row_b + 2 * $term_h + 1.0}]
    set cap_y [expr {($row_b + $row_b_top) / 2.0}]
    lassign [CorePlace mixer_cap_lo 0 [expr {$left - $cx0}] $cap_y] cap_l cap_l_ports
    lassign [CorePlace mixer_cap_lo 0 [expr {$right - $cx1}] $cap_y] cap_r cap_r_ports


    # the quad's VSS bar down to the bar between the pair and the quad
    lassign [dict get $quad_ports VSS] vx0 vy0 vx1 vy1
    Paint m4 $vx0 $bar2 $vx1 $vy1
    Stack m1 m4 $vx0 $bar2 $vx1 [expr {$bar2 + 1.0}]

    # terminations: A pins on LOP or LON, joined on Metal4 and taken to the
    # bottom rail of their bank; B pins to the array's own ring
    set bot_l [dict get $cap_l_ports BOT]
    set bot_r [dict get $cap_r_ports BOT]
    set top_l [dict get $cap_l_ports TOP]
    set top_r [dict get $cap_r_ports TOP]
    foreach {side net rail} [list 0 LOP $bot_l 2 LON $bot_r] {
        set joins {}
        foreach term [lrange $terms $side [expr {$side + 1}]] {
            lassign $term bbox ports
            lassign [dict get $ports A1] ax0 ay0 ax1 ay1
            lassign [dict get $ports A2] - by0 - by1
            set a0 [expr {min($ay0, $by0)}]
            set a1 [expr {max($ay1, $by1)}]
            Paint m3 $ax0 $a0 $ax1 $a1
            Via via3 $ax0 $a0 $ax1 $a1
            lappend joins $a0 $a1
            # B pins to the ring side beyond them
            lassign [dict get $ports B1] bx0 b0y0 bx1 b0y1
            lassign [dict get $ports B2] - b1y0 - b1y1
            lassign $bbox rx0 - rx1
            set c0 [expr {min($b0y0, $b1y0)}]
            set c1 [expr {max($b0y1, $b1y1)}]
            if {$side == 0} {
                Paint m3 $bx0 $c0 $rx1 $c1
                Stack m1 m3 [expr {$rx1 - 1.0}] $c0 $rx1 $c1
            } else {
                Paint m3 $rx0 $c0 $bx1 $c1
                Stack m1 m3 $rx0 $c0 [expr {$rx0 + 1.0}] $c1
            }
            # the array's ring to the core ring
            lassign $bbox - ty0 - ty1
            set ym [expr {($ty0 + $ty1) / 2.0}]
            if {$side == 0} {
                Paint m1 0.5 $ym [expr {$rx0 + 0.6}] [expr {$ym + 1.0}]
            } else {
                Paint m1 [expr {$rx1 - 0.6}] $ym [expr {$width - 0.5}] [expr {$ym + 1.0}]
            }
        }
        lassign $rail rx0 ry0 rx1 ry1
        Paint m4 $ax0 $ry0 $ax1 [tcl::mathfunc::max {*}$joins]
        Via via4 $ax0 $ry0 $ax1 $ry1
        # the port at the core's edge, on Metal5
        if {$side == 0} {
            Paint m5 0 $ry0 $rx0 $ry1
            Port LOP m5 0 $ry0 1.0 $ry1 2
        } else {
            Paint m5 $rx1 $ry0 $width $ry1
            Port LON m5 [expr {$width - 1.0}] $ry0 $width $ry1 3
        }
    }

    # LOBP: the left bank's top rail on to the quad's LOP strap; LOBN: the
    # right bank's top rail up and over the quad to its LON strap
    lassign $top_l lx0 ly0 lx1 ly1
    lassign [dict get $quad_ports LOP] sx0 - sx1
    Paint m6 $lx1 $ly0 $sx1 $ly1
    Stack m3 m6 $sx0 $ly0 $sx1 $ly1
    set lobn_y0 [expr {$ly1 + 1.8}]
    set lobn_y1 [expr {$lobn_y0 + 2.0}]
    lassign [dict get $quad_ports LON] nx0 - nx1
    Paint m3 $nx0 [expr {$quad_strap_top - 0.5}] $nx1 $lobn_y1
    Stack m3 m6 $nx0 $lobn_y0 $nx1 $lobn_y1
    lassign $top_r rx0 ry0 rx1 ry1
    Paint m6 $rx0 $ry0 [expr {$rx0 + 2.0}] $lobn_y1
    set ring_top [expr {$lobn_y1 + 1.5}]

    # row above the ring: the LO bias resistors, the output sense strings
    # and the load over the quad's output straps
    set row_c [expr {$ring_top + 2.0}]
    lassign [lindex [CoreCell mixer_load] 0] lx0 ly0 lx1 ly1
    set quad_outn [dict get $quad_ports OUTN]
    set quad_outp [dict get $quad_ports OUTP]
    set load_x [expr {[lindex $quad_outn 0] - 2.55}]
    set load_y [expr {$row_c - $ly0}]
    lassign [CorePlace mixer_load 0 $load_x $load_y] load load_ports
    lassign [lindex [CoreCell mixer_sense_n] 0] nx0 ny0 nx1 ny1
    set sense_n_x [expr {[lindex $load 0] - 1.0 + $nx0}]
    lassign [CorePlace mixer_sense_n h $sense_n_x [expr {$row_c - $ny0}]] sense_n sense_n_ports
    lassign [lindex [CoreCell mixer_sense_p] 0] px0 py0 px1 py1
    lassign [CorePlace mixer_sense_p 0 [expr {[lindex $load 2] + 1.0 - $px0}] [expr {$row_c - $py0}]] sense_p sense_p_ports
    lassign [lindex [CoreCell mixer_lobias] 0] bx0 by0 bx1 by1
    lassign [CorePlace mixer_lobias 0 [expr {0.5 - $bx0}] [expr {$row_c - $by0}]] lobias lobias_ports

    set top [expr {$row_c + 19.0}]
    set foot -1.0
    # outputs: the quad's straps up on Metal4, into the load's B buses and
    # out to the strings, then to the top edge
    set b1 [dict get $load_ports B1]
    set b2 [dict get $load_ports B2]
    set jog0 [expr {[lindex [dict get $sense_p_ports OUTP] 3] - 1.0}]
    set jog1 [expr {$jog0 + 1.0}]
    foreach {net strap bus sense ports} [list OUTP $quad_outp $b1 OUTP $sense_p_ports OUTN $quad_outn $b2 OUTN $sense_n_ports] {
        lassign $strap sx0 - sx1
        lassign $bus - by0 - by1
        lassign [dict get $ports $sense] tx0 - tx1
        Via via3 $sx0 [expr {$quad_strap_top - 1.5}] $sx1 $quad_strap_top
        Paint m4 $sx0 [expr {$quad_strap_top - 1.5}] $sx1 $jog1
        Via via3 $sx0 $by0 $sx1 $by1
        if {$net eq "OUTP"} {
            Paint m4 $sx0 $jog0 [expr {$tx0 + 1.0}] $jog1
            Paint m4 $tx0 $jog0 [expr {$tx0 + 1.0}] $top
            Port OUTP m4 $tx0 [expr {$top - 1.0}] [expr {$tx0 + 1.0}] $top 4
        } else {
            Paint m4 [expr {$tx1 - 1.0}] $jog0 $sx1 $jog1
            Paint m4 [expr {$tx1 - 1.0}] $jog0 $tx1 $top
            Port OUTN m4 [expr {$tx1 - 1.0}] [expr {$top - 1.0}] $tx1 $top 5
        }
    }

    # a VSS shield on Metal4 between the two output straps, up from the
    # quad's own shield strap between them to the jogs
    set shield_x0 [expr {[lindex $quad_outn 2] + 0.6}]
    set shield_x1 [expr {[lindex $quad_outp 0] - 0.6}]
    Via via3 $shield_x0 [expr {$quad_strap_top - 1.5}] $shield_x1 $quad_strap_top
    Paint m4 $shield_x0 [expr {$quad_strap_top - 1.5}] $shield_x1 [expr {$jog0 - 0.6}]

    # the load node: both A buses on a Metal4 strap down to a Metal5 riser
    set a1 [dict get $load_ports A1]
    set a2 [dict get $load_ports A2]
    set load_rx0 [expr {[lindex $load 2] - 4.45}]
    set load_rx1 [expr {$load_rx0 + 1.5}]
    set riser_top [expr {$ring_top + 0.2}]
    Paint m4 $load_rx0 $riser_top $load_rx1 [lindex $a2 3]
    Via via3 $load_rx0 [lindex $a1 1] $load_rx1 [lindex $a1 3]
    Via via3 $load_rx0 [lindex $a2 1] $load_rx1 [lindex $a2 3]
    Via via4 $load_rx0 $riser_top $load_rx1 [expr {$riser_top + 1.0}]

    # LO bias: the A pins joined and up to a Metal5 line over the row; the
    # B pins down on Metal4 from their buses to the two LO base nets
    lassign [dict get $lobias_ports A1] ax0 ay0 ax1 ay1
    lassign [dict get $lobias_ports A2] - - - ay3
    set lobias_y0 [expr {[lindex $lobias 3] + 0.5}]
    set lobias_y1 [expr {$lobias_y0 + 1.0}]
    Paint m3 $ax0 $ay0 $ax1 $ay3
    Via via3 $ax0 $ay0 $ax1 $ay3
    Paint m4 $ax0 $ay0 $ax1 $lobias_y1
    Via via4 $ax0 $lobias_y0 $ax1 $lobias_y1
    set lobias_rx0 [expr {$load_rx0 - 2.5}]
    Paint m5 $ax0 $lobias_y0 [expr {$lobias_rx0 + 1.0}] $lobias_y1
    lassign [dict get $lobias_ports B1] bx0 b1y0 bx1 b1y1
    lassign [dict get $lobias_ports B2] - b2y0 - b2y1
    set n0 [expr {$bx1 - 1.8}]
    set n1 [expr {$n0 + 2.0}]
    set p1 [expr {$n0 - 0.6}]
    set p0 [expr {$p1 - 2.0}]
    Via via3 [expr {$p1 - 1.2}] $b1y0 $p1 $b1y1
    # LOBP turns away from LOBN's drop right below its pin
    set turn1 [expr {$b1y0 - 0.6}]
    set turn0 [expr {$turn1 - 1.0}]
    set d1 [expr {$p0 - 2.0}]
    set d0 [expr {$d1 - 2.0}]
    Paint m4 [expr {$p1 - 1.2}] $turn0 $p1 $b1y1
    Paint m4 $d0 $turn0 $p1 $turn1
    Paint m4 $d0 [lindex $top_l 1] $d1 $turn1
    Stack m4 m6 $d0 [lindex $top_l 1] $d1 [lindex $top_l 3]
    Via via3 $n0 $b2y0 $bx1 $b2y1
    Paint m4 $n0 $lobn_y0 $n1 $b2y1
    Stack m4 m6 $n0 $lobn_y0 $n1 $lobn_y1
    Paint m6 $n0 $lobn_y0 [expr {$rx0 + 2.0}] $lobn_y1

    # the output sense node: both strings' ends joined on Metal5
    set os_l [dict get $sense_n_ports OUT_SENSE]
    set os_r [dict get $sense_p_ports OUT_SENSE]
    set os_y0 [lindex $os_l 1]
    set os_y1 [expr {$os_y0 + 1.0}]
    foreach box [list $os_l $os_r] {
        lassign $box x0 y0 x1 y1
        Via via4 [expr {$x0 - 0.05}] $y0 [expr {$x1 + 0.05}] $y1
    }
    Paint m5 [lindex $os_l 0] $os_y0 [lindex $os_r 2] $os_y1
    set os_rx0 [expr {$load_rx1 + 1.5}]

    # risers over the quad, the pair and the bias HBTs down to the foot
    set bottom_ports {}
    foreach {net rx0 rx1 from} [list \
            LOBIAS $lobias_rx0 [expr {$lobias_rx0 + 1.0}] $lobias_y1 \
            LOAD $load_rx0 $load_rx1 [expr {$riser_top + 1.0}] \
            OUT_SENSE $os_rx0 [expr {$os_rx0 + 1.0}] $os_y1] {
        Paint m5 $rx0 $foot $rx1 $from
        lappend bottom_ports $net m5 $rx0 $rx1
    }

    # the pair's emitter straps and the quad emitter nodes down to the foot
    foreach {net name layer} {EP EA m4 EN EB m4 QEP CA m3 QEN CB m3} {
        lassign [dict get $pair_ports $name] x0 y0 x1
        Paint $layer $x0 $foot $x1 $y0
        lappend bottom_ports $net $layer $x0 $x1
    }

    # the trim of the quad emitter nodes: a Metal3 tab of QEP over a Metal2
    # plate on VSS, tied to the ring, left of QEP's strap under the pair.
    # Without mismatch the extracted block's LO feedthrough falls to its
    # least with about 6 fF added from QEP to VSS (doc/mixer.rst, LO
    # feedthrough paths), the wiring's own imbalance of the two nodes
    set trim_w 4.0
    set trim_h 17.0
    lassign [dict get $pair_ports CA] qx0
    set trim_x1 [expr {$qx0 - 0.5}]
    set trim_x0 [expr {$trim_x1 - $trim_w}]
    Paint m3 $trim_x0 3.0 $qx0 [expr {3.0 + $trim_h}]
    Paint m2 $trim_x0 0 $trim_x1 [expr {3.5 + $trim_h}]
    Via m2c $trim_x0 0 $trim_x1 1.0

    # the bias HBTs' straps down over the ring to Metal5 at the foot, their
    # VSS strap into the ring
    foreach net {CORE_A CORE_C REF_D VBE} {
        lassign [dict get $hbt_ports $net] x0 y0 x1
        Paint m3 $x0 0 $x1 $y0
        Stack m3 m5 $x0 0 $x1 1.0
        Paint m5 $x0 $foot $x1 1.0
        lappend bottom_ports $net m5 $x0 $x1
    }
    lassign [dict get $hbt_ports VSS] x0 y0 x1
    Paint m4 $x0 0 $x1 $y0
    Stack m1 m5 $x0 0 $x1 1.0
    Paint m5 $x0 $foot $x1 1.0
    lappend bottom_ports VSS m5 $x0 $x1

    # IFP and IFN: TopMetal2 from pads on the base straps near the pair's
    # foot down to the foot
    set if_y0 [expr {[lindex $pair 1] + 4.0}]
    set if_y1 [expr {$if_y0 + 2.0}]
    lassign [dict get $pair_ports BA] ax0 - ax1
    lassign [dict get $pair_ports BB] bx0 - bx1
    Via via3 $ax0 $if_y0 $ax1 $if_y1
    Paint m4 [expr {$ax0 - 2.0}] $if_y0 $ax1 $if_y1
    Stack m4 m7 [expr {$ax0 - 2.0}] $if_y0 $ax0 $if_y1
    Paint m7 [expr {$ax0 - 2.0}] $foot $ax0 $if_y1
    Stack m3 m7 $bx0 $if_y0 $bx1 $if_y1
    Paint m7 $bx0 $foot $bx1 $if_y1
    lappend bottom_ports IFP m7 [expr {$ax0 - 2.0}] $ax0 IFN m7 $bx0 $bx1

    # VSS of the arrays above the ring: their rings down to it
    foreach box [list $load $lobias] {
        lassign $box x0 y0 x1
        set xm [expr {($x0 + $x1) / 2.0}]
        Paint m1 [expr {$xm - 2.0}] [expr {$ring_top + 0.5}] [expr {$xm + 2.0}] [expr {$y0 + 0.6}]
    }

    # two load decoupling banks over the pair, clear of the risers: their
    # bottom plates on VSS shield the pair from above, their top plates
    # join the load riser on TopMetal1
    lassign [lindex [CoreCell mixer_cap] 0] kx0 ky0 kx1 ky1
    set cap_y [expr {$pair_top - 2.5 - $ky1}]
    set load_riser [list $load_rx0 $load_rx1]
    foreach {x side} [list [expr {$left + 1.0 - $kx0}] left [expr {$load_rx0 + 5.0 - $kx0}] right] {
        lassign [CorePlace mixer_cap 0 $x $cap_y] kbox kports
        lassign [dict get $kports TOP] tx0 ty0 tx1 ty1
        lassign [dict get $kports BOT] bx0 by0 bx1 by1
        if {$side eq "left"} {
            Paint m6 $tx1 $ty0 $load_rx1 $ty1
            Stack m5 m6 [expr {$load_rx0 - 0.25}] $ty0 [expr {$load_rx1 + 0.25}] $ty1
            Paint m5 0.2 $by0 $bx0 $by1
            Stack m1 m5 0.2 $by0 0.8 $by1
        } else {
            Paint m6 $load_rx0 $ty0 $tx0 $ty1
            Paint m5 $bx1 $by0 [expr {$width - 0.2}] $by1
            Stack m1 m5 [expr {$width - 0.8}] $by0 [expr {$width - 0.2}] $by1
        }
    }

    set index 6
    foreach {net layer x0 x1} $bottom_ports {
        Port $net $layer $x0 $foot $x1 [expr {$foot + 1.0}] $index
        incr index
    }

    if {$ring} {
        Ring 0 0 $width [expr {$ring_top + 1.0}] 1.0 VSS 1
        TieBar 0.5 [expr {$width - 0.5}] $bar1
        TieBar 0.5 [expr {$width - 0.5}] $bar2
    }
}

sg13rf::generate mixer_core mixer_core

# the block: the bias band in rows below the core, wired by device_rows,
# and the core as its top row. The core's own ports become the block's:
# OUTP and OUTN at the top edge, LOP and LON at the side edges, and IFP
# and IFN on TopMetal2 from the core's foot down to the bottom edge.
proc sg13rf::mixer_block_defaults {} {
    device_rows_defaults
}

proc sg13rf::mixer_block_check {params} {
    device_rows_check $params
}

proc sg13rf::mixer_block_draw {params} {
    device_rows_draw $params
    select top cell
    lassign [box values] - block_y0
    select cell mixer_core_0
    lassign [box values] cx0 cy0
    set out build
    if {[info exists ::env(SG13RF_OUT)]} { set out $::env(SG13RF_OUT) }
    lassign [sg13rf::RowsMag [file join $out mag mixer_core.mag]] labels
    load mixer_core -silent
    select top cell
    set bbox [box values]
    load $sg13rf::drawing
    set dx [expr {$cx0 - [lindex $bbox 0]}]
    set dy [expr {$cy0 - [lindex $bbox 1]}]
    set number [expr {[llength [dict get $params ports]] + 1}]
    # the core ring carries a second label of the VSS port
    foreach label $labels {
        lassign $label name layer x0 y0 x1 y1
        if {$name eq "VSS" && $layer eq "metal1"} {
            Port VSS m1 [expr {$x0 + $dx}] [expr {$y0 + $dy}] [expr {$x1 + $dx}] [expr {$y1 + $dy}] \
                [expr {[lsearch -exact [dict get $params ports] VSS] + 1}]
        }
    }
    foreach net {IFP IFN LOP LON OUTP OUTN} {
        set found [sg13rf::RowsLabel $labels $net]
        if {$found eq {}} {
            error "mixer: the core has no port $net"
        }
        lassign $found - layer x0 y0 x1 y1
        set x0 [expr {$x0 + $dx}]
        set x1 [expr {$x1 + $dx}]
        set y0 [expr {$y0 + $dy}]
        set y1 [expr {$y1 + $dy}]
        set short [string map {metal m} $layer]
        if {$net in {IFP IFN}} {
            Paint $short $x0 $block_y0 $x1 $y1
            Port $net $short $x0 $block_y0 $x1 [expr {$block_y0 + 1.0}] $number
        } else {
            Paint $short $x0 $y0 $x1 $y1
            Port $net $short $x0 $y0 $x1 $y1 $number
        }
        incr number
    }
}

proc sg13rf::mixer_block_gds {gds name params} {
    device_rows_gds $gds $name $params
}

set core_row [list {cell mixer_core {EN EN down} {EP EP down} {CORE_C CORE_C down} {VSS VSS down}
    {REF_D REF_D down} {CORE_A CORE_A down} {VBE VBE down} {LOBIAS LOBIAS down} {LOAD LOAD down}
    {OUT_SENSE OUT_SENSE down} {QEP QEP down} {QEN QEN down}}]

set degen_row [list \
    {cell mixer_degen {A1 EP up 0 1} {A2 EN up} {B1 TAIL down 0 1} {B2 TAIL down} {VSS VSS down}} \
    {rppd 0.5 10 QEP QE_SENSE} {rppd 0.5 10 QEN QE_SENSE}]

# the pass devices, the tail reference and the LO bias sources under the
# LO bias amplifier's bank
set pmos_row [list \
    {over {cell mixer_cap_row {TOP LB_OUT up} {BOT VSS down}}} \
    {mos hv_pmos 200 0.5 10 LOAD PASS_GATE VCC VCC} \
    {mos hv_pmos 200 0.5 10 LOAD PASS_GATE VCC VCC} \
    {mos hv_pmos 70 4 7 TAIL_REF CORE_P VCC VCC} \
    {mos hv_pmos 30 4 3 LOBIAS CORE_P VCC VCC} \
    {mos hv_pmos 10 0.5 1 VSS LB_OUT LOBIAS LOBIAS} \
    {mos hv_pmos 200 0.5 10 LOAD PASS_GATE VCC VCC} \
    {mos hv_pmos 200 0.5 10 LOAD PASS_GATE VCC VCC}]

set small_row [list \
    {mos hv_pmos 10 4 1 CORE_N CORE_P VCC VCC} \
    {mos hv_pmos 10 4 1 CORE_P CORE_P VCC VCC} \
    {mos hv_pmos 10 4 1 REF CORE_P VCC VCC} \
    {mos hv_pmos 10 4 1 VBE CORE_P VCC VCC} \
    {mos hv_pmos 10 4 1 AMP_BIAS CORE_P VCC VCC} \
    {mos hv_pmos 5 2 1 LB_X LB_X VCC VCC} \
    {mos hv_pmos 5 2 1 LB_OUT LB_X VCC VCC} \
    {mos hv_pmos 5 2 1 LN_X LN_X VCC VCC} \
    {mos hv_pmos 5 2 1 PASS_GATE LN_X VCC VCC} \
    {mos hv_pmos 0.5 20 1 START_M REF_D VCC VCC} \
    {mos hv_pmos 0.5 20 1 START REF_D START_M VCC}]

# the Miller bank and the LO bias decoupling over the NMOS
set nmos_row [list \
    {over {cell mixer_cap_lo {TOP PASS_GATE up} {BOT LOAD down}}} \
    {over {cell mixer_cap_lo {TOP LOBIAS up} {BOT VSS down}} 41} \
    {tie {mos hv_nmos 40 4 4 CORE_N CORE_N CORE_A}} \
    {tie {mos hv_nmos 40 4 4 CORE_P CORE_N CORE_B}} \
    {tie {mos hv_nmos 1 1 1 CORE_P START VSS}} \
    {tie {mos hv_nmos 2 1 1 START CORE_N VSS}} \
    {tie {mos hv_nmos 20 1 1 LB_X REF LB_TAIL}} \
    {tie {mos hv_nmos 20 1 1 LB_OUT QE_SENSE LB_TAIL}} \
    {tie {mos hv_nmos 20 1 1 LN_X OUT_SENSE LN_TAIL}} \
    {tie {mos hv_nmos 20 1 1 PASS_GATE LOAD_TARGET LN_TAIL}} \
    {tie {mos lv_nmos 8 2 1 AMP_BIAS AMP_BIAS VSS}} \
    {tie {mos lv_nmos 2 2 1 LB_TAIL AMP_BIAS VSS}} \
    {tie {mos lv_nmos 2 2 1 LN_TAIL AMP_BIAS VSS}} \
    {rppd 1 8.8 CORE_B CORE_C}]

set string_row [concat [list \
    {tie {cell mixer_tail {G TAIL_REF up} {S VSS up} {DREF TAIL_REF up} {D1 TAIL up}}}] \
    [string_of RREF 1 48 REF REF_D 4] \
    [string_of RTARGETR 0.5 94 QE_SENSE LOAD_TARGET 8] \
    [string_of RTARGETV 0.5 290 VBE LOAD_TARGET 20] \
    [string_of ROUTB 0.5 72.5 OUT_SENSE VSS 5]]

sg13rf::generate mixer_block mixer \
    -rows [list $string_row $small_row $nmos_row $pmos_row $degen_row $core_row] \
    -ring -1 -wide {VCC VSS LOAD} \
    -ports {VCC VSS}

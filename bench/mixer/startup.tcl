#!/usr/bin/env tclsh

# Figures of the start-up bench: the bias at the end of the supply ramp,
# against the operating point of the same corner, and the largest HBT and
# MOS voltages over the whole ramp.

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval startup {
    # the ramp takes 10 us; the bias is read as the mean of the last 1 us,
    # which must start at least 10 us after the ramp ends
    variable rampEnd 10e-6
    variable hold 10e-6
    variable endSpan 1e-6
    # the largest node voltage that counts as discharged at the first point
    variable discharged 1e-3
    variable opNames {qe_op load_op lobias_op drop_op supply_op re_op}
}

# the one row of named values that the deck's op writes
proc startup::ReadOp {path} {
    variable opNames
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read operating point $path"
    }
    set channel [open $path r]
    set lines {}
    foreach line [split [chan read $channel] \n] {
        if {[string trim $line] ne ""} {
            lappend lines [regexp -all -inline {\S+} $line]
        }
    }
    close $channel
    if {[llength $lines] != 2} {
        error "$path holds [llength $lines] lines, a header and one row are needed"
    }
    lassign $lines names values
    if {[llength $names] != [llength $values]} {
        error "$path: [llength $values] values, the header names [llength $names]"
    }
    set row {}
    foreach name $names value $values {
        if {![string is double -strict $value] || abs($value) > 1e300} {
            error "$path: '$value' for $name is not a number"
        }
        dict set row $name $value
    }
    foreach name $opNames {
        if {![dict exists $row $name]} {
            error "$path holds no $name"
        }
    }
    return $row
}

proc startup::measure {folder} {
    variable rampEnd
    variable hold
    variable endSpan
    variable discharged

    set opPath [file join $folder startup_op.dat]
    set op [mixbench::named $opPath {startup::ReadOp $opPath}]

    set path [file join $folder startup.dat]
    mixbench::named $path {
        set wave [mixmeas::waveform $path]
        set stop [lindex [mixmeas::column $wave time] end]
        set start [expr {$stop - $endSpan}]
        if {$start < ($rampEnd + $hold) * (1.0 - 1e-6)} {
            error [format "the run ends at %.6g s, which leaves no %.6g s window %.6g s after the ramp" \
                $stop $endSpan $hold]
        }
        # every node discharged at the first time point
        foreach name {qe load lobias} {
            set first [lindex [mixmeas::column $wave $name] 0]
            if {abs($first) > $discharged} {
                error [format "%s is %.6g V at the first time point, not discharged" $name $first]
            }
        }
        foreach name {qe load lobias drop supply re} {
            set end($name) [mixmeas::mean $wave $name $start $endSpan]
        }
        foreach name {re re_op} value [list $end(re) [dict get $op re_op]] {
            if {!($value > 0)} {
                error [format "degeneration replica of %.6g ohm (%s): it must be positive" $value $name]
            }
        }

        # the ramp must reach the operating point of the same corner
        set settle 0.0
        foreach name {qe load lobias} {
            set settle [expr {max($settle, abs($end($name) - [dict get $op ${name}_op]))}]
        }

        set pairs [mixbench::pairs $wave ce]
        if {[llength $pairs] < 7} {
            error "[llength $pairs] V_CE probe pairs, the quad, the IF pair and at least one bias device need 7"
        }
        lassign [mixmeas::terminals $wave [mixbench::triples $wave mlv]] lvGs lvGd lvDs
        lassign [mixmeas::terminals $wave [mixbench::triples $wave mhv]] hvGs hvGd hvDs

        list \
            tail_ma [expr {1e3 * $end(drop) / $end(re)}] \
            tail_op_ma [expr {1e3 * [dict get $op drop_op] / [dict get $op re_op]}] \
            load_v $end(load) \
            lobias_v $end(lobias) \
            qe_v $end(qe) \
            supply_ma [expr {1e3 * $end(supply)}] \
            settle_error_v $settle \
            vce_max_v [mixmeas::vce $wave $pairs] \
            vce_quad_max_v [mixmeas::vce $wave [lrange $pairs 0 3]] \
            vce_pair_max_v [mixmeas::vce $wave [lrange $pairs 4 5]] \
            vce_bias_max_v [mixmeas::vce $wave [lrange $pairs 6 end]] \
            lv_vgs_max_v $lvGs lv_vgd_max_v $lvGd lv_vds_max_v $lvDs \
            hv_vgs_max_v $hvGs hv_vgd_max_v $hvGd hv_vds_max_v $hvDs
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main startup startup::measure
}

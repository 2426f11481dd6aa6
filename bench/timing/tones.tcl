#!/usr/bin/env tclsh

namespace eval tones {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

proc tones::read_wave {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    set rows {}
    set columns 0
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # wrdata with wr_vecnames puts one name line first
        if {$columns == 0 && ![regexp $number [lindex $fields 0]]} {
            set columns [llength $fields]
            continue
        }

        foreach field $fields {
            if {![regexp $number $field] || abs(double($field)) > 1e300} {
                error "$path line $lineNumber: '$field' is not a number"
            }
        }
        if {$columns == 0} {
            set columns [llength $fields]
        }
        if {[llength $fields] != $columns} {
            error "$path line $lineNumber: [llength $fields] fields, expected $columns"
        }
        lappend rows $fields
    }

    if {[llength $rows] == 0} {
        error "$path holds no samples"
    }
    if {$columns < 3} {
        error "$path needs time, output and IF columns, found $columns"
    }
    return $rows
}

# the step is taken from the whole span, because wrdata rounds each time value
proc tones::last_period {rows ifFrequency} {
    set count [llength $rows]
    if {$count < 2} {
        error "one sample is not a window"
    }
    set start [lindex $rows 0 0]
    set stop [lindex $rows end 0]
    set step [expr {($stop - $start) / ($count - 1)}]
    if {$step <= 0} {
        error "time does not increase"
    }

    set index 0
    foreach row $rows {
        if {abs([lindex $row 0] - $start - $index * $step) > 0.01 * $step} {
            error "time grid is not uniform near [lindex $row 0] s"
        }
        incr index
    }

    set period [expr {1.0 / $ifFrequency}]
    set samples [expr {round($period / $step)}]
    if {abs($samples * $step - $period) > 0.01 * $step} {
        error "step $step s does not divide the IF period $period s"
    }
    if {$count < $samples} {
        error [format "window of %.4g s is shorter than one IF period (%.4g s)" [expr {$count * $step}] $period]
    }
    return [list [lrange $rows end-[expr {$samples - 1}] end] $step]
}

# peak amplitude at the exact tone frequency
proc tones::amplitude {rows column step frequency} {
    set real 0.0
    set imaginary 0.0
    set index 0
    foreach row $rows {
        set phase [expr {2.0 * acos(-1) * $frequency * $index * $step}]
        set value [lindex $row $column]
        set real [expr {$real + $value * cos($phase)}]
        set imaginary [expr {$imaginary - $value * sin($phase)}]
        incr index
    }
    return [expr {2.0 * hypot($real, $imaginary) / $index}]
}

proc tones::measure {path ifFrequency loFrequency} {
    lassign [last_period [read_wave $path] $ifFrequency] rows step

    set wanted [amplitude $rows 1 $step [expr {$loFrequency + $ifFrequency}]]
    set lo [amplitude $rows 1 $step $loFrequency]
    set ifTone [amplitude $rows 2 $step $ifFrequency]
    foreach {name value} [list "wanted sideband" $wanted "LO tone" $lo "IF tone" $ifTone] {
        if {$value <= 0.0} {
            error "$name is zero"
        }
    }

    set figures [list \
        conversion_gain_db [expr {20.0 * log10($wanted / $ifTone)}] \
        lo_feedthrough_dbc [expr {20.0 * log10($lo / $wanted)}] \
        if_peak_v $ifTone]
    if {[llength [lindex $rows 0]] > 3} {
        lappend figures lo_base_peak_v [amplitude $rows 3 $step $loFrequency]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tones.tcl WAVEFORM IF_HZ LO_HZ"
        exit 2
    }
    lassign $argv path ifFrequency loFrequency
    foreach value [list $ifFrequency $loFrequency] {
        if {![regexp $tones::number $value] || $value <= 0} {
            puts stderr "tones: frequency '$value' is not a positive number"
            exit 2
        }
    }

    if {[catch {tones::measure $path $ifFrequency $loFrequency} figures]} {
        puts stderr "tones: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

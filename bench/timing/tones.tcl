#!/usr/bin/env tclsh

lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] measure]
package require mixmeas

namespace eval tones {}

# the last IF period of the file, on a grid of at most 1/(40 f_LO)
proc tones::measure {path ifFrequency loFrequency} {
    foreach {name value} [list IF $ifFrequency LO $loFrequency] {
        if {![string is double -strict $value] || !($value > 0)} {
            error "$name frequency '$value' is not a positive number"
        }
    }
    set wave [mixmeas::waveform $path]
    set period [expr {1.0 / $ifFrequency}]
    set step [expr {1.0 / (40.0 * $loFrequency)}]
    set start [expr {[lindex [mixmeas::column $wave time] end] - $period}]
    set window [mixmeas::window $wave $start $period $ifFrequency $step]

    set sidebands [list [expr {$loFrequency - $ifFrequency}] $loFrequency [expr {$loFrequency + $ifFrequency}]]
    lassign [mixmeas::tones $window out $sidebands] - lo wanted
    set lo [lindex $lo 0]
    set wanted [lindex $wanted 0]
    set ifTone [lindex [mixmeas::tone $window ifd $ifFrequency] 0]
    set figures [list \
        conversion_gain_db [mixmeas::gain $wanted $ifTone] \
        lo_feedthrough_dbc [mixmeas::feedthrough $lo $wanted] \
        if_peak_v $ifTone]
    if {[dict exists $wave lobase]} {
        lappend figures lo_base_peak_v [lindex [mixmeas::tone $window lobase $loFrequency] 0]
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 3} {
        puts stderr "usage: tclsh tones.tcl WAVEFORM IF_HZ LO_HZ"
        exit 2
    }
    if {[catch {tones::measure {*}$argv} figures]} {
        puts stderr "tones: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

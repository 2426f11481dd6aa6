#!/usr/bin/env tclsh
# tclsh bench/study/offset.tcl F_IF: gain and LO feedthrough over the last IF
# period of offset.dat in $SIGNOFF_DIR, wanted output 2.485 GHz

source [file join [file dirname [file dirname [file normalize [info script]]]] mixer common.tcl]

namespace eval offset {}

proc offset::measure {folder ifFrequency} {
    if {![string is double -strict $ifFrequency] || !($ifFrequency > 0)} {
        error "IF frequency '$ifFrequency' is not a positive number"
    }
    set loFrequency [expr {2.485e9 - $ifFrequency}]
    set path [file join $folder offset.dat]
    mixbench::named $path {
        set wave [mixmeas::waveform $path]
        set window [mixbench::window $wave $ifFrequency $loFrequency]
        lassign [mixbench::sidebands $window $ifFrequency $loFrequency] lo wanted input
        list gain_db [mixmeas::gain $wanted $input] lo_feedthrough_dbc [mixmeas::feedthrough $lo $wanted]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc != 1 || ![info exists env(SIGNOFF_DIR)]} {
        puts stderr "usage: SIGNOFF_DIR=FOLDER tclsh offset.tcl F_IF"
        exit 2
    }
    if {[catch {offset::measure $env(SIGNOFF_DIR) [lindex $argv 0]} figures]} {
        puts stderr "offset: $figures"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
}

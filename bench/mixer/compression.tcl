#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval compression {
    variable ifFrequency 20e6
    variable loFrequency 2.4225e9
    variable runs 4
}

# drive, gain and largest V_CE of one run
proc compression::Run {path} {
    variable ifFrequency
    variable loFrequency
    mixbench::named $path {
        set wave [mixmeas::waveform $path]
        set window [mixbench::window $wave $ifFrequency $loFrequency]
        lassign [mixbench::sidebands $window $ifFrequency $loFrequency] - wanted input
        list $input [mixmeas::gain $wanted $input] [mixmeas::vce $wave [mixbench::pairs $wave ce]]
    }
}

proc compression::measure {folder} {
    variable runs

    set sweep {}
    set voltages {}
    for {set run 1} {$run <= $runs} {incr run} {
        lassign [Run [file join $folder compression_$run.dat]] drive gain vce
        lappend sweep [list $drive $gain]
        lappend voltages [list $drive $vce]
    }
    set fit [mixmeas::compression $sweep]

    lassign [Run [file join $folder compression_confirm.dat]] confirmed gain vce
    mixmeas::confirm $fit $confirmed $gain

    # V_CE up to the 1-dB point: the sweep's last run goes past it and is left out
    set largest $vce
    foreach run $voltages {
        lassign $run drive vce
        if {$drive <= $confirmed * (1.0 + 1e-9) && $vce > $largest} {
            set largest $vce
        }
    }

    list \
        op1db_dbm [dict get $fit output_dbm] \
        ip1db_v [dict get $fit input] \
        small_signal_db [dict get $fit small_signal_db] \
        vce_max_v $largest
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main compression compression::measure
}

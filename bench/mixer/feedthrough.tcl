#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval feedthrough {
    variable ifFrequency 20e6
    variable loFrequency 2.465e9
}

proc feedthrough::measure {folder} {
    variable ifFrequency
    variable loFrequency

    set path [file join $folder feedthrough.dat]
    mixbench::named $path {
        set wave [mixmeas::waveform $path]
        set window [mixbench::window $wave $ifFrequency $loFrequency]
        lassign [mixbench::sidebands $window $ifFrequency $loFrequency] lo wanted input

        # V_CE and V_BC over the whole run, settling included; the deck
        # lists the four quad devices first, then the two IF pair sides
        set pairs [mixbench::pairs $wave ce]
        if {[llength $pairs] < 7} {
            error "[llength $pairs] V_CE probe pairs, the quad, the IF pair and at least one bias device need 7"
        }
        list \
            lo_feedthrough_dbc [mixmeas::feedthrough $lo $wanted] \
            gain_db [mixmeas::gain $wanted $input] \
            vce_max_v [mixmeas::vce $wave $pairs] \
            vce_quad_max_v [mixmeas::vce $wave [lrange $pairs 0 3]] \
            vce_pair_max_v [mixmeas::vce $wave [lrange $pairs 4 5]] \
            vce_bias_max_v [mixmeas::vce $wave [lrange $pairs 6 end]] \
            vbc_quad_max_v [mixmeas::vbc $wave [mixbench::pairs $wave bcq]] \
            vbc_pair_max_v [mixmeas::vbc $wave [mixbench::pairs $wave bcp]]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main feedthrough feedthrough::measure
}

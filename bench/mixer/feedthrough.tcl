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

# for the study commands: the value of the study parameter NAME that
# signoff sim --at sets as SIGNOFF_<NAME>, once the header and the netlist
# are there
proc feedthrough::studyValue {name} {
    global env
    foreach variable {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($variable)] || ![file isfile $env($variable)]} {
            error "$variable does not name a file"
        }
    }
    set variable SIGNOFF_[string toupper $name]
    if {![info exists env($variable)]} {
        error "$variable is not set; run with --at $name=N"
    }
    set value $env($variable)
    expr {[string is double -strict $value] ? int($value) : $value}
}

# the feedthrough deck run on netlist TEXT, written to STEM_cells.spice in
# FOLDER, with the figures it measures
proc feedthrough::runCopy {folder stem text} {
    global env
    set netlist [file join $folder ${stem}_cells.spice]
    mixbench::writeText $netlist $text
    set deck [mixbench::readText [file join $mixbench::root bench mixer feedthrough.cir]]
    set path [file join $folder feedthrough.sp]
    mixbench::writeText $path [mixbench::deck $deck $env(SIGNOFF_HEADER) $netlist "the feedthrough deck"]
    mixbench::spice $folder $path feedthrough.log
    measure $folder
}

#!/usr/bin/env tclsh

# Mismatch of one group of devices at a time (design review F3). The
# command copies the netlist with mm_ok=0 on every kit device outside the
# group, so those devices take their mean values, and runs the feedthrough
# deck on the copy:
#   signoff sim signoff/mixer.toml mismatch_group --schematic --corner cold_high --samples 40 --at group=2
# ngspice draws no number for an agauss of zero sigma, so every device after
# a switched one takes another draw than in the full sample of the same
# seed: a group's 40 samples are 40 fresh draws of that group alone, which
# rank the groups by the spread they cause, and say nothing of which group
# led a given sample of the full run. cap_cmim sets mm_ok inside its own
# body and takes no such parameter, so the capacitors keep their mismatch
# in every group.

source [file join [file dirname [file normalize [info script]]] quad_area.tcl]

namespace eval mismatchgroups {
    # group number, name and the devices in it, as {subcircuit instance
    # pattern}; 0 is every device, 12 none, and 13 to 19 split the core
    # group 8 into its parts
    variable groups {
        0 all         {{* *}}
        1 transconductor {{hbt_pair *} {rppd_array_degen *}}
        2 quad        {{gilbert_quad *}}
        3 loads       {{rppd_array *}}
        4 regulator   {{mixer XMLN*}}
        5 lobias      {{mixer XMLB*}}
        6 dividers    {{mixer XROUT*} {mixer XRTARGET*} {mixer XRSENSE*}}
        7 replica     {{mixer XQVBE} {mixer XMVBE}}
        8 core        {{mixer XQCORE*} {mixer XRCORE} {mixer XMCORE*} {mixer XMREF} {mixer XRREF} {mixer XQREF} {mixer XMTAIL_*} {mixer XMAMP*} {mixer XMSTART*}}
        9 tail        {{nmos_mirror_tail *}}
        10 pass       {{mixer XMPASS_*}}
        11 lo_network {{rppd_array_term4 *} {rppd_array_bias *}}
        12 none       {}
        13 core_npn   {{mixer XQCORE*}}
        14 core_nmos  {{mixer XMCOREA} {mixer XMCOREB}}
        15 core_pmos  {{mixer XMCOREP*} {mixer XMREF} {mixer XMTAIL_*} {mixer XMAMP}}
        16 reference  {{mixer XRREF} {mixer XQREF}}
        17 core_resistor {{mixer XRCORE}}
        18 startup    {{mixer XMSTART*}}
        19 amplifier_bias {{mixer XMAMPN}}
    }
    variable models {npn13g2 rppd sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos}
}

proc mismatchgroups::group {number} {
    variable groups
    foreach {index name members} $groups {
        if {$index eq $number} {
            return [list $name $members]
        }
    }
    set known {}
    foreach {index name members} $groups {
        lappend known "$index $name"
    }
    error "group '$number' is not one of [join $known {, }]"
}

# the netlist with mm_ok=0 on every kit device outside group NUMBER
proc mismatchgroups::Netlist {text number} {
    variable models
    lassign [group $number] - members
    set lines {}
    set cell {}
    set switched 0
    set kept 0
    foreach line [split $text \n] {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line - name]} {
            set cell $name
        } elseif {[regexp -nocase {^\.ends} $line]} {
            set cell {}
        } elseif {$cell ne {} && [regexp {^(X\S+)\s} $line - instance]} {
            set words [regexp -all -inline {\S+} $line]
            set model [lsearch -inline -exact -nocase $models [lindex [lsearch -all -inline -not -regexp $words {=}] end]]
            if {$model ne {}} {
                set inside 0
                foreach member $members {
                    lassign $member pattern match
                    if {[string match -nocase $pattern $cell] && [string match -nocase $match $instance]} {
                        set inside 1
                    }
                }
                if {$inside} {
                    incr kept
                } else {
                    append line " mm_ok=0"
                    incr switched
                }
            }
        }
        lappend lines $line
    }
    if {$switched + $kept == 0} {
        error "no kit device in the netlist"
    }
    list [join $lines \n] $kept $switched
}

proc mismatchgroups::run {folder} {
    set number [feedthrough::studyValue group]
    lassign [Netlist [mixbench::readText $::env(SIGNOFF_NETLIST)] $number] copy kept switched
    set figures [feedthrough::runCopy $folder group $copy]
    lappend figures group_devices $kept
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main mismatch_group mismatchgroups::run
}

#!/usr/bin/env tclsh

# Sizes of the PTAT core against the V_CE spread under mismatch (design
# review F3). The group study names the core; this command copies the
# netlist with the core's devices resized as one of the fixes below and
# runs the feedthrough deck on the copy, every device keeping its mismatch:
#   signoff sim signoff/mixer.toml core_fix --schematic --corner cold_high --samples 40 --at fix=2
# A resized device takes another draw than the same device of the present
# design, so each fix's samples are a draw of their own.

source [file join [file dirname [file normalize [info script]]] quad_area.tcl]

namespace eval corefix {
    # fix number, name, the MOS resized as {instance pattern w l} in um, and
    # the factor on the unit counts of both core HBTs (2 and 16 units in the
    # design, so the ratio stays 8)
    variable fixes {
        0 present          {}                  1
        1 nmos_x4          {{XMCORE[AB] 20 2}} 1
        2 nmos_x16         {{XMCORE[AB] 40 4}} 1
        3 npn_x4           {}                  4
        4 nmos_x16_npn_x4  {{XMCORE[AB] 40 4}} 4
        5 nmos_x16_pmos_x4 {{XMCORE[AB] 40 4} {XMCOREP[AB] 10 4} {XMREF 10 4} {XMVBE 10 4} {XMTAIL_* 10 4} {XMAMP 10 4} {XMLBS_* 10 4}} 1
        6 nmos_x16_npn_x2_pmos_x4 {{XMCORE[AB] 40 4} {XMCOREP[AB] 10 4} {XMREF 10 4} {XMVBE 10 4} {XMTAIL_* 10 4} {XMAMP 10 4} {XMLBS_* 10 4}} 2
    }
}

proc corefix::fix {number} {
    variable fixes
    foreach {index name mos factor} $fixes {
        if {$index eq $number} {
            return [list $name $mos $factor]
        }
    }
    set known {}
    foreach {index name mos factor} $fixes {
        lappend known "$index $name"
    }
    error "fix '$number' is not one of [join $known {, }]"
}

# the netlist with fix NUMBER applied in the mixer subcircuit; returns the
# netlist and the number of MOS resized
proc corefix::Netlist {text number} {
    lassign [fix $number] name mos factor
    set lines [split $text \n]
    lassign [mixbench::subcircuit $lines mixer] start stop
    set resized 0
    set matched [lrepeat [llength $mos] 0]
    set found {A 0 C 0}
    set templates {}
    set kept {}
    set at -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {$index < $start || $index >= $stop || ![regexp {^(X\S+)\s} $line - instance]} {
            lappend kept $line
            continue
        }
        foreach member $mos slot [lsearch -all $mos *] {
            lassign $member pattern w l
            if {[string match $pattern $instance]} {
                lset matched $slot 1
                if {[regexp -all {\mw=\S+} $line] != 1 || [regexp -all {\ml=\S+} $line] != 1} {
                    error "MOS line '$line' has no single w and l"
                }
                regsub {\mw=\S+} $line "w=${w}u" line
                regsub {\ml=\S+} $line "l=${l}u" line
                incr resized
                break
            }
        }
        if {[regexp {^XQCORE([AB])_\d+$} $instance - side]} {
            set key [expr {$side eq "A" ? "A" : "C"}]
            if {$at < 0} {
                set at [llength $kept]
            }
            dict incr found $key
            dict set templates $key $line
            if {$factor == 1} {
                lappend kept $line
            }
            continue
        }
        lappend kept $line
    }
    if {[dict get $found A] == 0 || [dict get $found C] == 0} {
        error "the core HBTs XQCOREA_N and XQCOREB_N are not both in the mixer"
    }
    foreach member $mos hit $matched {
        if {!$hit} {
            error "fix '$name': no MOS of the mixer matches '[lindex $member 0]'"
        }
    }
    if {$factor != 1} {
        set core {}
        foreach key {A C} side {A B} {
            set line [dict get $templates $key]
            for {set unit 1} {$unit <= [dict get $found $key] * $factor} {incr unit} {
                regsub {^XQCORE[AB]_\d+} $line "XQCORE${side}_$unit" copy
                lappend core $copy
            }
        }
        # the core HBTs go back where the first of them stood
        set kept [linsert $kept $at {*}$core]
    }
    list [join $kept \n] $resized
}

proc corefix::run {folder} {
    set number [feedthrough::studyValue fix]
    lassign [Netlist [mixbench::readText $::env(SIGNOFF_NETLIST)] $number] copy resized
    set figures [feedthrough::runCopy $folder core $copy]
    lappend figures core_resized $resized
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main core_fix corefix::run
}

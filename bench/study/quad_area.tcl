#!/usr/bin/env tclsh

# LO feedthrough against the emitter area of quad transistor Q1 (design
# review R7). The command copies the netlist with the units of Q1 redrawn
# for EMITTERS emitters in all, spread as evenly as the units allow (a unit
# left with none is removed), and runs the feedthrough deck on the copy.
#   signoff sim signoff/mixer.toml quad_area --schematic --samples 0 --at emitters=1,2,3,4,5,6

source [file join [file dirname [file dirname [file normalize [info script]]]] mixer feedthrough.tcl]

namespace eval quadarea {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    variable cell gilbert_quad
    variable device Q1
}

# emitters per unit for a total over a number of units: the first units
# take one more where the total does not divide
proc quadarea::spread {emitters units} {
    if {![string is integer -strict $units] || $units < 1} {
        error "unit count '$units' is not a positive integer"
    }
    if {![string is double -strict $emitters] || $emitters != round($emitters) || $emitters < 1} {
        error "emitter count '$emitters' is not a whole number of at least 1"
    }
    set emitters [expr {int(round($emitters))}]
    set counts {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend counts [expr {$emitters / $units + ($unit < $emitters % $units ? 1 : 0)}]
    }
    return $counts
}

# the netlist with the units of DEVICE in CELL redrawn for EMITTERS emitters
# in all; returns the netlist and the emitter count of the design
proc quadarea::Netlist {text emitters} {
    variable cell
    variable device
    set lines [split $text \n]
    lassign [mixbench::subcircuit $lines $cell] start stop
    set units {}
    set designed 0
    for {set index $start} {$index < $stop} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase "^X${device}_\\d+\\s" $line]} {
            if {![regexp -nocase {\mNx=(\d+)\M} $line - count] || [regexp -nocase -all {\mNx=} $line] != 1} {
                error "unit line '$line' has no single whole Nx"
            }
            lappend units $index
            incr designed $count
        }
    }
    if {$units eq {}} {
        error "no units X${device}_N in $cell"
    }
    set counts [spread $emitters [llength $units]]
    # units are removed from the end, so earlier indices stay valid
    foreach index [lreverse $units] count [lreverse $counts] {
        if {$count == 0} {
            set lines [lreplace $lines $index $index]
        } else {
            set line [regsub -nocase {\mNx=\d+\M} [lindex $lines $index] "Nx=$count"]
            lset lines $index $line
        }
    }
    list [join $lines \n] $designed
}

proc quadarea::Deck {deck header netlist} {
    mixbench::deck $deck $header $netlist "the feedthrough deck"
}

proc quadarea::run {folder} {
    global env
    variable root
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file isfile $env($name)]} {
            error "$name does not name a file"
        }
    }
    if {![info exists env(SIGNOFF_EMITTERS)]} {
        error "SIGNOFF_EMITTERS is not set; run with --at emitters=N"
    }
    lassign [Netlist [mixbench::readText $env(SIGNOFF_NETLIST)] $env(SIGNOFF_EMITTERS)] copy designed
    set netlist [file join $folder quad_area_cells.spice]
    mixbench::writeText $netlist $copy
    set deck [mixbench::readText [file join $root bench mixer feedthrough.cir]]
    set path [file join $folder quad_area.sp]
    mixbench::writeText $path [Deck $deck $env(SIGNOFF_HEADER) $netlist]
    mixbench::spice $folder $path quad_area.log
    set figures [feedthrough::measure $folder]
    lappend figures area_ratio [expr {double($env(SIGNOFF_EMITTERS)) / $designed}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main quad_area quadarea::run
}

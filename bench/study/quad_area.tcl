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
    set start -1
    set stop -1
    set index 0
    foreach line $lines {
        if {$start < 0 && [regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} {
            set start $index
        } elseif {$start >= 0 && $stop < 0 && [regexp -nocase {^\.ends} $line]} {
            set stop $index
        }
        incr index
    }
    if {$start < 0 || $stop < 0} {
        error "no subcircuit $cell in the netlist"
    }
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

# the feedthrough deck with the corner's header and the copy of the netlist
# included after its title, and $ROOT in its paths replaced
proc quadarea::Deck {deck header netlist} {
    variable root
    set lines [split $deck \n]
    if {[llength $lines] < 2 || ![regexp -nocase {^\s*\.end\s*$} [lindex [lsearch -all -inline -not -regexp $lines {^\s*$}] end]]} {
        error "the feedthrough deck has no title line or no .end"
    }
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    return "[lindex $lines 0]\n.include $header\n.include $netlist\n$body"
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
    set channel [open $env(SIGNOFF_NETLIST) r]
    set text [chan read $channel]
    close $channel
    lassign [Netlist $text $env(SIGNOFF_EMITTERS)] copy designed
    set netlist [file join $folder quad_area_cells.spice]
    set channel [open $netlist w]
    puts -nonewline $channel $copy
    close $channel

    set channel [open [file join $root bench mixer feedthrough.cir] r]
    set deck [chan read $channel]
    close $channel
    set path [file join $folder quad_area.sp]
    set channel [open $path w]
    puts -nonewline $channel [Deck $deck $env(SIGNOFF_HEADER) $netlist]
    close $channel

    # ngspice writes feedthrough.dat in its working folder, the run folder
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $path > quad_area.log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $path: [lindex [split $message \n] 0]"
    }
    set figures [feedthrough::measure $folder]
    lappend figures area_ratio [expr {double($env(SIGNOFF_EMITTERS)) / $designed}]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main quad_area quadarea::run
}

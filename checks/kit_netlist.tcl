#!/usr/bin/env tclsh

namespace eval kit_netlist {
    # model: the element letter the deck builds it from, its node count,
    # the parameters it knows and the name it expects. The deck reads an X
    # call of any of these as an empty black box, and it ignores parameters
    # it does not know, so a misspelt one would fall back to its default.
    variable devices {
        npn13g2      {Q 4 {nx le we m} npn13G2}
        npn13g2l     {Q 4 {nx le we m} npn13G2l}
        npn13g2v     {Q 4 {nx le we m} npn13G2v}
        cap_cmim     {C 2 {w l m} cap_cmim}
        rppd         {R 3 {w l m b ps} rppd}
        sg13_lv_nmos {M 4 {w l ng m} sg13_lv_nmos}
        sg13_hv_nmos {M 4 {w l ng m} sg13_hv_nmos}
        sg13_hv_pmos {M 4 {w l ng m} sg13_hv_pmos}
    }
}

proc kit_netlist::fail {message} {
    puts stderr "kit_netlist: $message"
    exit 1
}

proc kit_netlist::read_lines {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel

    # join continuation lines, keeping the number of the first one
    set lines {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set line [string trim $line]
        if {[string index $line 0] eq "+"} {
            if {[llength $lines] == 0} {
                fail "$path:$lineNumber: continuation without a line to continue"
            }
            lassign [lindex $lines end] first previous
            lset lines end [list $first "$previous [string range $line 1 end]"]
            continue
        }
        lappend lines [list $lineNumber $line]
    }
    return $lines
}

proc kit_netlist::defined_circuits {lines} {
    set names {}
    foreach entry $lines {
        set fields [regexp -all -inline {\S+} [lindex $entry 1]]
        if {[string tolower [lindex $fields 0]] eq ".subckt" && [llength $fields] > 1} {
            lappend names [string tolower [lindex $fields 1]]
        }
    }
    return $names
}

proc kit_netlist::check_settings {where name settings known} {
    foreach setting $settings {
        if {![regexp {^([A-Za-z_][A-Za-z0-9_]*)=(\S+)$} $setting -> key value]} {
            fail "$where: cannot parse parameter '$setting' of $name"
        }
        if {[string tolower $key] ni $known} {
            fail "$where: unknown parameter '$key' of $name"
        }
    }
}

proc kit_netlist::device_line {where fields circuits} {
    variable devices

    set name [lindex $fields 0]
    set first [lsearch -glob $fields *=*]
    if {$first < 0} {
        set first [llength $fields]
    }
    if {$first < 3} {
        fail "$where: cannot parse '[join $fields]'"
    }
    set nodes [lrange $fields 1 $first-2]
    set model [lindex $fields $first-1]
    set settings [lrange $fields $first end]

    if {[string tolower $model] in $circuits} {
        return [join $fields]
    }
    if {![dict exists $devices [string tolower $model]]} {
        fail "$where: unknown device '$model' in $name"
    }
    lassign [dict get $devices [string tolower $model]] letter count known kit_name
    if {[llength $nodes] != $count} {
        fail "$where: $name has [llength $nodes] nodes, $model needs $count"
    }
    check_settings $where $name $settings $known

    # the deck purges a resistor whose ends and body share one net from
    # the layout, so a dummy tied that way leaves the schematic too
    if {$letter eq "R" && [llength [lsort -unique -nocase $nodes]] == 1} {
        return "* $name: dummy on [lindex $nodes 0] alone, left out as the deck leaves it out of the layout"
    }
    return [join [list $letter[string range $name 1 end] {*}$nodes $kit_name {*}$settings]]
}

proc kit_netlist::convert {path} {
    set lines [read_lines $path]
    set circuits [defined_circuits $lines]
    if {[llength $circuits] == 0} {
        fail "$path: no .subckt found"
    }

    set output {}
    foreach entry $lines {
        lassign $entry lineNumber line
        set where $path:$lineNumber
        set fields [regexp -all -inline {\S+} $line]
        set keyword [string tolower [lindex $fields 0]]

        if {$line eq "" || [string index $line 0] eq "*"} {
            lappend output $line
        } elseif {$keyword in {.subckt .ends .end}} {
            lappend output $line
        } elseif {[string index $keyword 0] eq "x"} {
            lappend output [device_line $where $fields $circuits]
        } else {
            fail "$where: cannot parse '$line'"
        }
    }
    return [string trimright [join $output \n]]
}

if {$argc != 2} {
    kit_netlist::fail "usage: tclsh checks/kit_netlist.tcl SCHEMATIC OUTPUT"
}
lassign $argv source target

set text [kit_netlist::convert $source]
file mkdir [file dirname $target]
set channel [open $target w]
puts $channel $text
close $channel

#!/usr/bin/env tclsh

# usage: tclsh bench/lna/feasibility.tcl [folder]

source [file join [file dirname [file dirname [file normalize [info script]]]] study mismatch.tcl]

namespace eval feasibility {
    variable kit ihp-sg13g2

    # name: mos, hbt, res and cap sections, temperature in C, supply in V
    variable corners {
        typical {mos_tt hbt_typ res_typ cap_typ 27 3.3}
        slow    {mos_ss hbt_wcs res_wcs cap_wcs 125 3.0}
    }

    variable names {
        gain_min_db gain_flatness_db s11_max_db nf_max_db isolation_min_db
        imbalance_max_db phase_error_max_deg supply_ma vce_max_v
        cb_ma ce_ma cb_r_ohm ce_r_ohm cb_gm_ms ce_gm_ms pad_ff
    }
}

# a corner of CORNERS, the table above when it is not given
proc feasibility::cornerLines {name {corners {}}} {
    if {$corners eq {}} {
        set corners $feasibility::corners
    }
    if {![dict exists $corners $name]} {
        error "unknown corner '$name', not one of [join [dict keys $corners] {, }]"
    }
    lassign [dict get $corners $name] mos hbt res cap temp vdd
    list \
        ".lib cornerMOSlv.lib $mos" \
        ".lib cornerMOShv.lib $mos" \
        ".lib cornerHBT.lib $hbt" \
        ".lib cornerRES.lib $res" \
        ".lib cornerCAP.lib $cap" \
        ".temp $temp" \
        ".param vdd=$vdd"
}

# the corner's lines go straight after the title line
proc feasibility::deck {text name {corners {}}} {
    set lines [split [string trimright $text \n] \n]
    set last [string tolower [string trim [lindex $lines end]]]
    if {[llength $lines] < 2 || [string trim [lindex $lines 0]] eq "" || $last ne ".end"} {
        error "the study deck has no title line or no .end"
    }
    join [concat [lrange $lines 0 0] [cornerLines $name $corners] [lrange $lines 1 end]] \n
}

proc feasibility::simulate {folder name template} {
    variable names
    set channel [open $template r]
    set text [chan read $channel]
    close $channel
    mismatch::figures [run $folder $name [deck $text $name]] $names
}

# runs one deck in FOLDER/NAME with the kit's .spiceinit, and gives its log
proc feasibility::run {folder name text} {
    variable kit
    set root [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set simulator [expr {[info exists ::env(NGSPICE)] ? $::env(NGSPICE) : "ngspice"}]

    set run [file join $folder $name]
    file mkdir $run
    set channel [open [file join $run deck.cir] w]
    puts $channel $text
    close $channel
    file copy -force [file join $root $kit libs.tech ngspice .spiceinit] $run

    set log [file join $run run.log]
    set ::env(PDK) $kit
    if {[catch {exec sh -c "cd [list $run] && $simulator -b deck.cir > run.log 2>&1"}]} {
        error "ngspice failed at $name, see $log"
    }
    return $log
}

proc feasibility::line {name figures} {
    set values [lmap figure $feasibility::names {format %.3f [dict get $figures $figure]}]
    format "%-8s %s" $name [join $values " "]
}

# the run folder from the command line, build/lna/NAME by default
proc feasibility::folder {arguments name} {
    if {[llength $arguments] > 1} {
        error "usage: tclsh bench/lna/$name.tcl \[folder\]"
    }
    set root [file normalize [file join [file dirname [info script]] .. ..]]
    set folder [file join $root build lna $name]
    if {[llength $arguments] == 1} {
        set folder [lindex $arguments 0]
    }
    list $root [file normalize $folder]
}

proc feasibility::main {arguments} {
    variable corners
    variable names
    lassign [folder $arguments feasibility] root folder
    set template [file join $root bench lna feasibility.cir]

    puts [format "%-8s %s" corner [join $names " "]]
    foreach name [dict keys $corners] {
        puts [line $name [simulate $folder $name $template]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {feasibility::main $::argv} message]} {
        puts stderr "feasibility: $message"
        exit 1
    }
}

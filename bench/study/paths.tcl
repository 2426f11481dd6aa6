#!/usr/bin/env tclsh

# LO feedthrough paths of the extracted mixer without mismatch (design
# review L3). The command copies the extracted netlist with the changes of
# one numbered case and runs the feedthrough deck on the copy:
#   signoff sim signoff/mixer.toml paths --corner slow --samples 0 --at case=0,1,2,3
# A case adds a capacitor from QEP or QEN to VSS, puts a DC source in
# series with the base of quad transistor Q1 (the units of collector OUTP,
# base LOBP and emitter QEP, raised by the source against LOBP), or scales
# the LO sources of the deck. The netlist must be the flat one that signoff
# extracts, with every unit on its own line.

source [file join [file dirname [file dirname [file normalize [info script]]]] mixer feedthrough.tcl]

namespace eval paths {
    # case number: capacitance added to QEP and to QEN in fF, the source in
    # series with Q1's base in mV, and the factor on the LO sources. The
    # factors 1.1822 and 1.7733 take the 0.2538 V peak of LO at the quad
    # bases, which the conversion bench of the extracted block prints at
    # slow, to 0.3 and 0.45 V
    variable cases {
        0  {0 0 0 1}
        1  {2 0 0 1}
        2  {5 0 0 1}
        3  {10 0 0 1}
        4  {0 2 0 1}
        5  {0 5 0 1}
        6  {0 10 0 1}
        7  {0 0 1 1}
        8  {0 0 2 1}
        9  {0 0 0 1.1822}
        10 {0 0 0 1.7733}
        11 {3 0 0 1}
        12 {4 0 0 1}
        13 {6 0 0 1}
        14 {7 0 0 1}
        15 {6 0 0 1.1822}
        16 {6 0 0 1.7733}
        17 {1 0 0 1.1822}
        18 {1 0 0 1.7733}
    }
}

# the changes of case NUMBER as a dict
proc paths::case {number} {
    variable cases
    # signoff passes the values of --at as numbers, 0.0 for 0
    if {[string is double -strict $number] && $number == round($number)} {
        set number [expr {int(round($number))}]
    }
    if {![dict exists $cases $number]} {
        error "case '$number' is not one of [join [dict keys $cases] {, }]"
    }
    lassign [dict get $cases $number] qep qen base lo
    dict create qep_ff $qep qen_ff $qen base_mv $base lo_scale $lo
}

# the netlist TEXT with CHANGES (a dict as paths::case gives); returns the
# copy and the number of Q1 units whose base was moved
proc paths::Netlist {text changes} {
    set lines [split $text \n]
    set start -1
    set stop -1
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^\.subckt\s+mixer\s} $line]} {
            set start $index
        } elseif {$start >= 0 && [regexp -nocase {^\.ends} $line]} {
            set stop $index
            break
        }
    }
    if {$start < 0 || $stop < 0} {
        error "the netlist holds no subcircuit mixer"
    }
    set nodes {}
    foreach line [lrange $lines $start $stop] {
        if {[regexp {^[XxCcRrVv]} $line]} {
            foreach word [lrange [regexp -all -inline {\S+} $line] 1 end] {
                if {[string first = $word] < 0} {
                    dict set nodes [string tolower $word] 1
                }
            }
        }
    }
    foreach name {qep qen lobp} {
        if {![dict exists $nodes $name]} {
            error "the mixer has no net [string toupper $name]"
        }
    }
    set added {}
    foreach {key net} {qep_ff qep qen_ff qen} {
        set value [dict get $changes $key]
        if {![string is double -strict $value] || $value < 0} {
            error "$key must be a capacitance of at least 0 fF, got '$value'"
        }
        if {$value > 0} {
            lappend added [format "Cpaths_%s %s VSS %gf" $net $net $value]
        }
    }
    set base [dict get $changes base_mv]
    if {![string is double -strict $base]} {
        error "base_mv must be a number of mV, got '$base'"
    }
    set moved 0
    if {$base != 0} {
        for {set index $start} {$index < $stop} {incr index} {
            set words [regexp -all -inline {\S+} [lindex $lines $index]]
            if {[llength $words] >= 6 && [string match -nocase npn13g2 [lindex $words 5]]
                    && [string equal -nocase [lindex $words 1] OUTP]
                    && [string equal -nocase [lindex $words 2] lobp]
                    && [string equal -nocase [lindex $words 3] qep]} {
                lset words 2 lobp_paths
                lset lines $index [join $words " "]
                incr moved
            }
        }
        if {$moved == 0} {
            error "no npn13G2 unit of collector OUTP, base LOBP and emitter QEP"
        }
        lappend added [format "Vpaths_base lobp_paths lobp DC %gm" $base]
    }
    set lines [concat [lrange $lines 0 [expr {$stop - 1}]] $added [lrange $lines $stop end]]
    list [join $lines \n] $moved
}

# the feedthrough deck TEXT with its LO sources scaled by FACTOR
proc paths::Deck {text factor} {
    if {![string is double -strict $factor] || $factor <= 0} {
        error "lo_scale must be a positive number, got '$factor'"
    }
    if {![regexp -line {^\.param vlo=(\S+)$} $text - vlo]} {
        error "the feedthrough deck has no line .param vlo=VALUE"
    }
    regsub -line {^\.param vlo=\S+$} $text [format ".param vlo=%.9g" [expr {$vlo * $factor}]] text
    return $text
}

# every NAME VALUE pair a number, or an error that names the first that
# is not
proc paths::Numbers {args} {
    foreach {name value} $args {
        if {![string is double -strict $value]} {
            error "$name must be a number, got '$value'"
        }
    }
}

# the capacitance path's hand model: the LO of the block without mismatch
# is a phasor that a capacitor from QEP to VSS moves along one line, so its
# size is proportional to the distance of the added capacitance from the
# null. From the figure REFERENCE dBc with nothing added and the null at
# NULL fF, the figure with ADDED fF on QEP (negative on QEN) is
# REFERENCE + 20 log10(|ADDED - NULL| / NULL)
proc paths::predict {reference null added} {
    Numbers reference $reference null $null added $added
    if {$null <= 0} {
        error "the null must lie above 0 fF, got $null"
    }
    if {abs($added - $null) < 1e-9} {
        error "at the null the linear model gives no figure"
    }
    expr {$reference + 20.0 * log10(abs(double($added) - $null) / double($null))}
}

# the null in fF from the figure REFERENCE with nothing added and FIGURE with
# ADDED fF on QEP, where ADDED lies past the null (the phasor changed sign)
proc paths::null {reference figure added} {
    Numbers reference $reference figure $figure added $added
    if {$added <= 0} {
        error "the added capacitance must lie above 0 fF, got $added"
    }
    set ratio [expr {pow(10.0, ($figure - $reference) / 20.0)}]
    expr {$added / (1.0 + $ratio)}
}

proc paths::run {folder} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file isfile $env($name)]} {
            error "$name does not name a file"
        }
    }
    if {![info exists env(SIGNOFF_CASE)]} {
        error "SIGNOFF_CASE is not set; run with --at case=N"
    }
    set changes [case $env(SIGNOFF_CASE)]
    lassign [Netlist [mixbench::readText $env(SIGNOFF_NETLIST)] $changes] copy moved
    set netlist [file join $folder paths_cells.spice]
    mixbench::writeText $netlist $copy
    set deck [Deck [mixbench::readText [file join $mixbench::root bench mixer feedthrough.cir]] \
        [dict get $changes lo_scale]]
    set path [file join $folder feedthrough.sp]
    mixbench::writeText $path [mixbench::deck $deck $env(SIGNOFF_HEADER) $netlist "the feedthrough deck"]
    mixbench::spice $folder $path feedthrough.log
    set figures [feedthrough::measure $folder]
    dict for {key value} $changes {
        lappend figures $key $value
    }
    lappend figures base_units $moved
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main paths paths::run
}

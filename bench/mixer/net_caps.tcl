# capacitance of net pairs in an extracted netlist, to VSS and in all, the
# difference within each pair and the coupling between its nets, and the
# cross terms between two pairs:
#   tclsh bench/mixer/net_caps.tcl NETLIST A,B ... A,B/X,Y ...
# prints caps.A_vss_ff, caps.A_total_ff, caps.A_budget_ff (in all, with the
# coupling to B counted twice, as a differential signal sees it), ...,
# caps.A_B_diff_ff (to VSS) and caps.A_B_coupling_ff; for A,B/X,Y the four
# cross terms caps.A_X_ff ... and the differences of mirrored terms,
# caps.A_X_B_Y_diff_ff and caps.A_Y_B_X_diff_ff

proc fail {message} {
    puts stderr "net_caps: $message"
    exit 1
}

proc readCaps {path} {
    if {![file readable $path]} {
        fail "cannot read $path"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set caps {}
    set number 0
    foreach line [split $text \n] {
        incr number
        if {![regexp -nocase {^c} $line]} continue
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4 || ![string is double -strict [lindex $fields 3]]} {
            fail "$path:$number: not a capacitor line: $line"
        }
        lassign $fields - a b value
        if {$value < 0} {
            fail "$path:$number: negative capacitance $value"
        }
        lappend caps [list [string toupper $a] [string toupper $b] $value]
    }
    if {$caps eq {}} {
        fail "no capacitor in $path"
    }
    return $caps
}

proc netCaps {caps net} {
    set net [string toupper $net]
    set ground 0.0
    set total 0.0
    set found 0
    foreach cap $caps {
        lassign $cap a b value
        if {$a ne $net && $b ne $net} continue
        if {$a eq $b} continue
        set found 1
        set total [expr {$total + $value}]
        if {$a eq "VSS" || $b eq "VSS"} {
            set ground [expr {$ground + $value}]
        }
    }
    if {!$found} {
        fail "no capacitor on net $net"
    }
    list [expr {$ground * 1e15}] [expr {$total * 1e15}]
}

# capacitance between two nets, in fF
proc between {caps first second} {
    set first [string toupper $first]
    set second [string toupper $second]
    set sum 0.0
    foreach cap $caps {
        lassign $cap a b value
        if {($a eq $first && $b eq $second) || ($a eq $second && $b eq $first)} {
            set sum [expr {$sum + $value}]
        }
    }
    expr {$sum * 1e15}
}

proc pairNets {pair} {
    set nets [split $pair ,]
    if {[llength $nets] != 2 || [lindex $nets 0] eq "" || [lindex $nets 1] eq ""} {
        fail "a pair is two nets joined by a comma, got '$pair'"
    }
    return $nets
}

if {[llength $argv] < 2} {
    fail "usage: tclsh bench/mixer/net_caps.tcl NETLIST A,B ..."
}
set caps [readCaps [lindex $argv 0]]
foreach argument [lrange $argv 1 end] {
    if {[string first / $argument] >= 0} {
        set halves [split $argument /]
        if {[llength $halves] != 2} {
            fail "cross terms are two pairs joined by a slash, got '$argument'"
        }
        lassign [pairNets [lindex $halves 0]] a b
        lassign [pairNets [lindex $halves 1]] x y
        foreach net [list $a $b $x $y] {
            netCaps $caps $net
        }
        foreach {one other} [list $a $x $a $y $b $x $b $y] {
            puts [format "caps.%s_%s_ff = %.3f" $one $other [between $caps $one $other]]
        }
        puts [format "caps.%s_%s_%s_%s_diff_ff = %.3f" $a $x $b $y [expr {abs([between $caps $a $x] - [between $caps $b $y])}]]
        puts [format "caps.%s_%s_%s_%s_diff_ff = %.3f" $a $y $b $x [expr {abs([between $caps $a $y] - [between $caps $b $x])}]]
        continue
    }
    set nets [pairNets $argument]
    set coupling [between $caps {*}$nets]
    set grounds {}
    foreach net $nets {
        lassign [netCaps $caps $net] ground total
        puts [format "caps.%s_vss_ff = %.3f" $net $ground]
        puts [format "caps.%s_total_ff = %.3f" $net $total]
        puts [format "caps.%s_budget_ff = %.3f" $net [expr {$total + $coupling}]]
        lappend grounds $ground
    }
    puts [format "caps.%s_%s_diff_ff = %.3f" {*}$nets [expr {abs([lindex $grounds 0] - [lindex $grounds 1])}]]
    puts [format "caps.%s_%s_coupling_ff = %.3f" {*}$nets $coupling]
}

# capacitance of net pairs in an extracted netlist, to VSS and in all, and
# the difference within each pair:
#   tclsh bench/mixer/net_caps.tcl NETLIST A,B ...
# prints caps.A_vss_ff, caps.A_total_ff, ... and caps.A_B_diff_ff (to VSS)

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

if {[llength $argv] < 2} {
    fail "usage: tclsh bench/mixer/net_caps.tcl NETLIST A,B ..."
}
set caps [readCaps [lindex $argv 0]]
foreach pair [lrange $argv 1 end] {
    set nets [split $pair ,]
    if {[llength $nets] != 2 || [lindex $nets 0] eq "" || [lindex $nets 1] eq ""} {
        fail "a pair is two nets joined by a comma, got '$pair'"
    }
    set grounds {}
    foreach net $nets {
        lassign [netCaps $caps $net] ground total
        puts [format "caps.%s_vss_ff = %.3f" $net $ground]
        puts [format "caps.%s_total_ff = %.3f" $net $total]
        lappend grounds $ground
    }
    puts [format "caps.%s_%s_diff_ff = %.3f" {*}$nets [expr {abs([lindex $grounds 0] - [lindex $grounds 1])}]]
}

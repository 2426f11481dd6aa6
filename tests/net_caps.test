package require tcltest
namespace import ::tcltest::*

# capacitance of net pairs from an extracted netlist

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases net_caps]
set tool [file join $root bench mixer net_caps.tcl]

# the output, or on a failure the tool's own message
proc caps {args} {
    set failed [catch {exec tclsh $::tool {*}$args 2>@1} output]
    if {$failed} {
        set output [lsearch -inline [split $output \n] "net_caps: *"]
    }
    list $failed $output
}

# hand values of pair.spice: OUTP 10 fF to VSS and 10 + 5 + 2 fF in all,
# OUTN 12 fF to VSS (its node written in lower case) and 12 + 2 fF in all
test sums "each net's sums against the hand values" -body {
    caps [file join $cases pair.spice] OUTP,OUTN
} -result [list 0 "caps.OUTP_vss_ff = 10.000
caps.OUTP_total_ff = 17.000
caps.OUTP_budget_ff = 19.000
caps.OUTN_vss_ff = 12.000
caps.OUTN_total_ff = 14.000
caps.OUTN_budget_ff = 16.000
caps.OUTP_OUTN_diff_ff = 2.000
caps.OUTP_OUTN_coupling_ff = 2.000"]

test order "the difference and the coupling are the same with the pair turned round" -body {
    lrange [split [lindex [caps [file join $cases pair.spice] OUTN,OUTP] 1] \n] end-1 end
} -result {{caps.OUTN_OUTP_diff_ff = 2.000} {caps.OUTN_OUTP_coupling_ff = 2.000}}

# hand values of cross.spice: LOBP to OUTP 1.5 + 0.5 fF (one written in
# lower case), LOBN to OUTN 1 fF, LOBP to OUTN 4 fF, LOBN to OUTP 1 fF
test cross "cross terms and the differences of mirrored terms" -body {
    caps [file join $cases cross.spice] LOBP,LOBN/OUTP,OUTN
} -result [list 0 "caps.LOBP_OUTP_ff = 2.000
caps.LOBP_OUTN_ff = 4.000
caps.LOBN_OUTP_ff = 1.000
caps.LOBN_OUTN_ff = 1.000
caps.LOBP_OUTP_LOBN_OUTN_diff_ff = 1.000
caps.LOBP_OUTN_LOBN_OUTP_diff_ff = 3.000"]

test cross-order "the differences are the same with both pairs turned round" -body {
    lrange [split [lindex [caps [file join $cases cross.spice] LOBN,LOBP/OUTN,OUTP] 1] \n] end-1 end
} -result {{caps.LOBN_OUTN_LOBP_OUTP_diff_ff = 1.000} {caps.LOBN_OUTP_LOBP_OUTN_diff_ff = 3.000}}

test cross-budget "the coupling within the base pair counts twice in its budget" -body {
    lrange [split [lindex [caps [file join $cases cross.spice] LOBP,LOBN] 1] \n] 1 2
} -result {{caps.LOBP_total_ff = 42.000} {caps.LOBP_budget_ff = 48.000}}

test cross-three "cross terms of three pairs fail" -body {
    caps [file join $cases cross.spice] LOBP,LOBN/OUTP,OUTN/OUTP,OUTN
} -result [list 1 "net_caps: cross terms are two pairs joined by a slash, got 'LOBP,LOBN/OUTP,OUTN/OUTP,OUTN'"]

test cross-missing "a cross term with a net that has no capacitance fails" -body {
    caps [file join $cases cross.spice] LOBP,LOBN/OUTP,QEP
} -result [list 1 "net_caps: no capacitor on net QEP"]

test lower-case "a net name in either case" -body {
    lrange [split [lindex [caps [file join $cases pair.spice] outp,outn] 1] \n] 0 0
} -result [list "caps.outp_vss_ff = 10.000"]

test missing "a missing netlist fails" -body {
    caps [file join $cases absent.spice] OUTP,OUTN
} -result [list 1 "net_caps: cannot read [file join $cases absent.spice]"]

test garbled "a capacitor without a number fails" -body {
    lindex [caps [file join $cases garbled.spice] OUTP,OUTN] 0
} -result 1

test no-caps "a netlist without capacitors fails" -body {
    caps [file join $cases nocaps.spice] OUTP,OUTN
} -result [list 1 "net_caps: no capacitor in [file join $cases nocaps.spice]"]

test negative "a negative capacitance fails" -body {
    lindex [caps [file join $cases negative.spice] OUTP,OUTN] 0
} -result 1

test unknown-net "a net without capacitance fails" -body {
    caps [file join $cases pair.spice] OUTP,LOP
} -result [list 1 "net_caps: no capacitor on net LOP"]

test bad-pair "a pair of one net fails" -body {
    caps [file join $cases pair.spice] OUTP
} -result [list 1 "net_caps: a pair is two nets joined by a comma, got 'OUTP'"]

test no-pair "no pair given fails" -body {
    lindex [caps [file join $cases pair.spice]] 0
} -result 1

cleanupTests

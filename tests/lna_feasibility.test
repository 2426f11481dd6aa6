package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases lna]
source [file join $root bench lna op.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] lna_feasibility.[pid]]
file mkdir $scratch

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [chan read $channel]
    close $channel
    return $text
}

# corners

test corner-1.typical {the typical corner's sections, temperature and supply} -body {
    feasibility::cornerLines typical
} -result {{.lib cornerMOSlv.lib mos_tt} {.lib cornerMOShv.lib mos_tt} {.lib cornerHBT.lib hbt_typ} {.lib cornerRES.lib res_typ} {.lib cornerCAP.lib cap_typ} {.temp 27} {.param vdd=3.3}}

test corner-1.slow {the slow corner's sections, temperature and supply} -body {
    feasibility::cornerLines slow
} -result {{.lib cornerMOSlv.lib mos_ss} {.lib cornerMOShv.lib mos_ss} {.lib cornerHBT.lib hbt_wcs} {.lib cornerRES.lib res_wcs} {.lib cornerCAP.lib cap_wcs} {.temp 125} {.param vdd=3.0}}

test corner-2.unknown {an unknown corner fails} -body {
    feasibility::cornerLines nokit
} -returnCodes error -result {unknown corner 'nokit', not one of typical, slow}

test corner-2.case {corner names are matched exactly} -body {
    feasibility::cornerLines Typical
} -returnCodes error -match glob -result {unknown corner 'Typical'*}

# decks

test deck-1.1 {the corner's lines straight after the title, the rest as it was} -body {
    split [feasibility::deck [read_case deck.cir] slow] \n
} -result {{study deck for the runner tests} {.lib cornerMOSlv.lib mos_ss} {.lib cornerMOShv.lib mos_ss} {.lib cornerHBT.lib hbt_wcs} {.lib cornerRES.lib res_wcs} {.lib cornerCAP.lib cap_wcs} {.temp 125} {.param vdd=3.0} {vvcc vcc 0 {vdd}} {r1 vcc 0 1k} .end}

test deck-2.no_end {a deck without .end fails} -body {
    feasibility::deck [read_case no_end.cir] typical
} -returnCodes error -result {the study deck has no title line or no .end}

test deck-2.nokit {a deck for an unknown corner fails} -body {
    feasibility::deck [read_case deck.cir] nokit
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

# figures

test figures-1.1 {figures of a run log, other lines passed over} -body {
    mismatch::figures [file join $cases typical.txt] {gain_min_db nf_max_db vce_max_v}
} -result {vce_max_v 1.60003 gain_min_db 18.985 nf_max_db 2.3299}

test figures-1.2 {every figure of the runner in the run log} -body {
    dict size [mismatch::figures [file join $cases typical.txt] $feasibility::names]
} -result [llength $feasibility::names]

foreach {name file pattern} {
    missing  missing.txt {*missing.txt: no figure nf_max_db}
    garbled  garbled.txt {*garbled.txt: s11_max_db '-20.37dB' is not a number}
    nan      nan.txt     {*nan.txt: nf_max_db 'nan' is not a number}
    twice    twice.txt   {*twice.txt: gain_min_db is given twice}
} {
    test figures-2.$name "a log with a $name figure fails" -body {
        mismatch::figures [file join $cases $file] $feasibility::names
    } -returnCodes error -match glob -result $pattern
}

test figures-2.no_file {a missing log fails} -body {
    mismatch::figures [file join $cases no_such.txt] gain_min_db
} -returnCodes error -match glob -result {cannot read *no_such.txt}

# table line

test line-1.1 {one line a corner, three decimals in the order of the names} -body {
    set figures [mismatch::figures [file join $cases typical.txt] $feasibility::names]
    lrange [feasibility::line typical $figures] 0 4
} -result {typical 18.985 0.043 -20.368 2.330}

# runs

test simulate-1.fails {a simulator that fails stops the run} -setup {
    set saved [array get env]
    set env(PDK_ROOT) [file join $cases kit]
    set env(NGSPICE) false
} -body {
    feasibility::simulate $scratch typical [file join $cases deck.cir]
} -cleanup {
    foreach name {NGSPICE PDK PDK_ROOT} { unset -nocomplain env($name) }
    array set env $saved
} -returnCodes error -result "ngspice failed at typical, see [file join $scratch typical run.log]"

test simulate-1.silent {a run that prints no figures fails} -setup {
    set saved [array get env]
    set env(PDK_ROOT) [file join $cases kit]
    set env(NGSPICE) true
} -body {
    feasibility::simulate $scratch slow [file join $cases deck.cir]
} -cleanup {
    foreach name {NGSPICE PDK PDK_ROOT} { unset -nocomplain env($name) }
    array set env $saved
} -returnCodes error -match glob -result {*slow/run.log: no figure gain_min_db}

test simulate-1.deck {the run folder holds the corner's deck and the kit's .spiceinit} -setup {
    set saved [array get env]
    set env(PDK_ROOT) [file join $cases kit]
    set env(NGSPICE) true
} -body {
    catch {feasibility::simulate $scratch slow [file join $cases deck.cir]}
    set channel [open [file join $scratch slow deck.cir] r]
    set lines [split [chan read $channel] \n]
    close $channel
    list [lindex $lines 6] [file exists [file join $scratch slow .spiceinit]]
} -cleanup {
    foreach name {NGSPICE PDK PDK_ROOT} { unset -nocomplain env($name) }
    array set env $saved
} -result {{.temp 125} 1}

test main-1.usage {more than one folder fails} -body {
    feasibility::main {a b}
} -returnCodes error -result {usage: tclsh bench/lna/feasibility.tcl [folder]}

# operating-point runner

test corner-3.table {a corner of a table that is given} -body {
    feasibility::cornerLines hot_fast $op::corners
} -result {{.lib cornerMOSlv.lib mos_ff} {.lib cornerMOShv.lib mos_ff} {.lib cornerHBT.lib hbt_bcs} {.lib cornerRES.lib res_bcs} {.lib cornerCAP.lib cap_bcs} {.temp 125} {.param vdd=3.6}}

test corner-3.nokit {an unknown corner of a given table fails} -body {
    feasibility::cornerLines nokit $op::corners
} -returnCodes error -result {unknown corner 'nokit', not one of typical, slow, fast, cold_high, hot_fast}

test devices-1.1 {the kit devices of a netlist with their nodes, other lines passed over} -body {
    op::devices [read_case op_netlist.spice]
} -result {{XQCB npn13G2 {CCB BCB IN VSS}} {XMCB_1 sg13_hv_pmos {TCB CORE_P VCC VCC}} {XMCB_2 sg13_hv_pmos {TCB CORE_P VCC VCC}}}

test devices-2.none {a netlist with no kit device fails} -body {
    op::devices [read_case op_no_kit.spice]
} -returnCodes error -result {the netlist holds no kit device}

test probes-1.1 {branch sums, port and internal nodes, and the largest of each voltage} -setup {
    set saved $op::branches
    set op::branches {cb_replica_ma {XMCB}}
} -body {
    set lines [op::probes [op::devices [read_case op_netlist.spice]]]
    list [lindex $lines 0] [lsearch -inline $lines {let vce_xqcb *}] \
        [lsearch -inline $lines {let vgs_xmcb_1 *}] [lsearch -inline $lines {echo "vds_max_v*}]
} -cleanup {
    set op::branches $saved
} -result {{let cb_replica_ma = 1e3*abs(@n.xdut.xmcb_1.nsg13_hv_pmos[ids]+@n.xdut.xmcb_2.nsg13_hv_pmos[ids])} {let vce_xqcb = v(xdut.ccb) - v(in)} {let vgs_xmcb_1 = abs(v(xdut.core_p) - v(vcc))} {echo "vds_max_v = $&vds_max_v"}}

test probes-2.branch {a branch with no device in the netlist fails} -body {
    op::probes [op::devices [read_case op_netlist.spice]]
} -returnCodes error -result {no device of XMPASS for load_ma}

test opdeck-1.1 {the corner after the title, the paths and the probes filled in} -setup {
    set saved $op::branches
    set op::branches {cb_ma {XQCB}}
} -body {
    set lines [split [op::deck [read_case op_deck.cir] [read_case op_netlist.spice] /top fast] \n]
    list [lindex $lines 6] [lindex $lines 8] [lindex $lines 11]
} -cleanup {
    set op::branches $saved
} -result {{.temp -40} {.include /top/schematic/lna.spice} {let cb_ma = 1e3*abs(@q.xdut.xqcb.qnpn13g2[ic])}}

test opdeck-2.marker {a deck with no probes line fails} -body {
    op::deck [read_case deck.cir] [read_case op_netlist.spice] /top typical
} -returnCodes error -result {the deck has no '* probes' line}

test opdeck-2.nokit {a deck for an unknown corner fails} -setup {
    set saved $op::branches
    set op::branches {cb_ma {XQCB}}
} -body {
    op::deck [read_case op_deck.cir] [read_case op_netlist.spice] /top nokit
} -cleanup {
    set op::branches $saved
} -returnCodes error -match glob -result {unknown corner 'nokit'*}

test opfigures-2.missing {a log without the operating point fails} -body {
    op::figures [file join $cases typical.txt] [op::devices [read_case op_netlist.spice]]
} -returnCodes error -match glob -result {*typical.txt: no figure load_v}

test opfigures-2.garbled {a log with a garbled figure fails} -body {
    op::figures [file join $cases op_garbled.txt] [op::devices [read_case op_netlist.spice]]
} -returnCodes error -match glob -result {*op_garbled.txt: supply_ma '3.9mA' is not a number}

test opfigures-2.no_file {a missing log fails} -body {
    op::figures [file join $cases no_such.txt] [op::devices [read_case op_netlist.spice]]
} -returnCodes error -match glob -result {cannot read *no_such.txt}

test largest-1.1 {the device that holds the largest value, the maximum itself passed over} -body {
    op::largest {vce_max_v 1.3 vce_xqcb 0.8 vce_xqcec 1.2 vgs_xmcb_1 2.0} vce
} -result xqcec

test run-1.fails {a simulator that fails stops the run} -setup {
    set saved [array get env]
    set env(PDK_ROOT) [file join $cases kit]
    set env(NGSPICE) false
} -body {
    feasibility::run $scratch cold_high "title\n.end"
} -cleanup {
    foreach name {NGSPICE PDK PDK_ROOT} { unset -nocomplain env($name) }
    array set env $saved
} -returnCodes error -result "ngspice failed at cold_high, see [file join $scratch cold_high run.log]"

test run-1.log {a run gives its log, next to the deck and the kit's .spiceinit} -setup {
    set saved [array get env]
    set env(PDK_ROOT) [file join $cases kit]
    set env(NGSPICE) true
} -body {
    set log [feasibility::run $scratch hot_fast "title\n.end"]
    list [file tail $log] [file exists [file join $scratch hot_fast deck.cir]] [file exists [file join $scratch hot_fast .spiceinit]]
} -cleanup {
    foreach name {NGSPICE PDK PDK_ROOT} { unset -nocomplain env($name) }
    array set env $saved
} -result {run.log 1 1}

test opmain-1.usage {more than one folder fails} -body {
    op::main {a b}
} -returnCodes error -result {usage: tclsh bench/lna/op.tcl [folder]}

file delete -force $scratch

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

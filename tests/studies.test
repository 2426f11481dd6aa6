package require tcltest
namespace import ::tcltest::*

# the mixer's study scripts: the quad-area sweep of design review R7 and the
# mismatch-sample predictions of R5 and R6

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases study]
source [file join $root bench study quad_area.tcl]
source [file join $root bench study mismatch.tcl]
source [file join $root bench study transconductor.tcl]
source [file join $root bench study mismatch_groups.tcl]
source [file join $root bench study core_fix.tcl]
source [file join $root bench study paths.tcl]
source [file join $root bench study mismatch_kept.tcl]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] studies.[pid]]
file mkdir $scratch

proc read_case {name} {
    set channel [open [file join $::cases $name] r]
    set text [chan read $channel]
    close $channel
    return $text
}

proc off {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "got $value, expected $expected"
    }
    return {}
}

# quad area: emitters over the units of Q1

foreach {name emitters units result} {
    even    4 2 {2 2}
    odd     3 2 {2 1}
    one     1 2 {1 0}
    fault   2 2 {1 1}
    float   6.0 2 {3 3}
    three   5 3 {2 2 1}
} {
    test quad-1.$name "$emitters emitters over $units units" -body {
        quadarea::spread $emitters $units
    } -result $result
}

foreach {name emitters units pattern} {
    zero      0   2 {emitter count '0' is not a whole number of at least 1}
    half      2.5 2 {emitter count '2.5' is not a whole number of at least 1}
    negative  -1  2 {emitter count '-1' is not a whole number of at least 1}
    text      two 2 {emitter count 'two' is not a whole number of at least 1}
    no_units  2   0 {unit count '0' is not a positive integer}
} {
    test quad-2.$name "$name fails" -body {
        quadarea::spread $emitters $units
    } -returnCodes error -result $pattern
}

test quad-3.1 {the fault: both units of Q1 at one emitter, nothing else changed} -body {
    lassign [quadarea::Netlist [read_case quad.spice] 2] text designed
    list $designed [lrange [split $text \n] 2 7]
} -result {4 {{XQ1_1 OUTP LOP EA VSS npn13G2 Nx=1 le=0.9u we=0.07u} {XQ1_2 OUTP LOP EA VSS npn13G2 Nx=1 le=0.9u we=0.07u} {XQ10_1 OUTN LON EA VSS npn13G2 nx=2 le=0.9u we=0.07u} {XQ4_1 OUTN LOP EB VSS npn13G2 nx=2 le=0.9u we=0.07u} {.ends gilbert_quad} {.subckt other A}}}

test quad-3.2 {one emitter: the second unit is removed} -body {
    lassign [quadarea::Netlist [read_case quad.spice] 1] text designed
    list $designed [lrange [split $text \n] 2 4]
} -result {4 {{XQ1_1 OUTP LOP EA VSS npn13G2 Nx=1 le=0.9u we=0.07u} {XQ10_1 OUTN LON EA VSS npn13G2 nx=2 le=0.9u we=0.07u} {XQ4_1 OUTN LOP EB VSS npn13G2 nx=2 le=0.9u we=0.07u}}}

test quad-3.3 {the design's count leaves the units as drawn, and another cell's Q1 alone} -body {
    lassign [quadarea::Netlist [read_case quad.spice] 4] text designed
    list $designed [lrange [split $text \n] 2 3] [lindex [split $text \n] 8]
} -result {4 {{XQ1_1 OUTP LOP EA VSS npn13G2 Nx=2 le=0.9u we=0.07u} {XQ1_2 OUTP LOP EA VSS npn13G2 Nx=2 le=0.9u we=0.07u}} {XQ1_1 A A A A npn13G2 nx=5}}

foreach {name text pattern} {
    no_cell {.subckt other A\n.ends} {no subcircuit gilbert_quad in the netlist}
    no_end  {.subckt gilbert_quad A\nXQ1_1 A A A A npn13G2 nx=2} {no subcircuit gilbert_quad in the netlist}
} {
    test quad-4.$name "$name fails" -body {
        quadarea::Netlist [subst -nocommands -novariables $text] 2
    } -returnCodes error -result $pattern
}

test quad-4.no_q1 {a quad without Q1 fails} -body {
    quadarea::Netlist [read_case no_q1.spice] 2
} -returnCodes error -result {no units XQ1_N in gilbert_quad}

test quad-4.no_nx {a unit without Nx fails} -body {
    quadarea::Netlist [read_case no_nx.spice] 2
} -returnCodes error -match glob -result {unit line 'XQ1_1 OUTP LOP EA VSS npn13G2 le=0.9u we=0.07u' has no single whole Nx}

test quad-5.1 {the deck: header and netlist after the title, the root in the paths} -body {
    set lines [split [quadarea::Deck [read_case deck.cir] /h/header.spice /n/cells.spice] \n]
    list [lrange $lines 0 3] [lindex $lines 6]
} -result [list [list {test deck for bench/study/quad_area.tcl} {.include /h/header.spice} {.include /n/cells.spice} ".include $root/bench/mixer/nodeset.spice"] ".include $root/bench/mixer/probes.spice"]

test quad-5.2 {a deck without .end fails} -body {
    quadarea::Deck [read_case no_end.cir] /h/header.spice /n/cells.spice
} -returnCodes error -result {the feedthrough deck has no title line or no .end}

test quad-6.1 {the command without an emitter count fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set env(SIGNOFF_HEADER) [file join $cases quad.spice]
    set env(SIGNOFF_NETLIST) [file join $cases quad.spice]
} -body {
    quadarea::run $scratch
} -cleanup {
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env $saved
} -returnCodes error -result {SIGNOFF_EMITTERS is not set; run with --at emitters=N}

test quad-6.2 {the command without a netlist fails} -setup {
    set saved [array get env SIGNOFF_*]
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    set env(SIGNOFF_HEADER) [file join $cases quad.spice]
    set env(SIGNOFF_NETLIST) [file join $cases missing.spice]
    set env(SIGNOFF_EMITTERS) 2
} -body {
    quadarea::run $scratch
} -cleanup {
    foreach name [array names env SIGNOFF_*] { unset env($name) }
    array set env $saved
} -returnCodes error -result {SIGNOFF_NETLIST does not name a file}

# mismatch: logs, samples, statistics, predictions

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# a feedthrough folder and an offset folder with samples {number ft offset imbalance}
proc sample_folders {name samples} {
    set base [file join $::scratch $name]
    file delete -force $base
    foreach sample $samples {
        lassign $sample number ft offset imbalance
        write_file [file join $base feedthrough typical_sample_$number post.log] \
            "gain_db = 9.4\nlo_feedthrough_dbc = $ft\nvce_max_v = 1.3\n"
        write_file [file join $base offset typical_sample_$number run.log] \
            "Note: a line of ngspice\npair_offset_mv = $offset\npair_gm_ms = 22.4\nquad_imbalance = $imbalance\n"
    }
    list [file join $base feedthrough] [file join $base offset]
}

test mismatch-1.1 {figures of a log, other lines passed over} -body {
    write_file [file join $scratch log1] "x = 1\nlo_feedthrough_dbc = -31.5\nvce = 2\n"
    mismatch::figures [file join $scratch log1] lo_feedthrough_dbc
} -result {lo_feedthrough_dbc -31.5}

foreach {name text pattern} {
    missing   "gain_db = 9\n"                                   {*: no figure lo_feedthrough_dbc}
    garbled   "lo_feedthrough_dbc = -31.5x\n"                   {*: lo_feedthrough_dbc '-31.5x' is not a number}
    nan       "lo_feedthrough_dbc = nan\n"                      {*: lo_feedthrough_dbc 'nan' is not a number}
    twice     "lo_feedthrough_dbc = -31\nlo_feedthrough_dbc = -32\n" {*: lo_feedthrough_dbc is given twice}
} {
    test mismatch-1.$name "a log with a $name figure fails" -body {
        write_file [file join $scratch log_$name] $text
        mismatch::figures [file join $scratch log_$name] lo_feedthrough_dbc
    } -returnCodes error -match glob -result $pattern
}

test mismatch-1.no_file {a missing log fails} -body {
    mismatch::figures [file join $scratch no_such_log] lo_feedthrough_dbc
} -returnCodes error -match glob -result {cannot read *no_such_log}

test mismatch-2.1 {samples in rising order, by number} -body {
    lassign [sample_folders order {{10 -40 0.1 0} {2 -41 0.2 0} {1 -42 0.3 0}}] feedthrough offset
    mismatch::samples $feedthrough
} -result {1 2 10}

test mismatch-2.2 {a folder without samples fails} -body {
    file mkdir [file join $scratch empty_runs]
    mismatch::samples [file join $scratch empty_runs]
} -returnCodes error -match glob -result {no typical_sample_N folders in *empty_runs}

test mismatch-2.3 {folders with different samples fail} -body {
    lassign [sample_folders unequal {{1 -40 0.1 0} {2 -41 0.2 0}}] feedthrough offset
    file delete -force [file join $offset typical_sample_2]
    mismatch::collect $feedthrough $offset
} -returnCodes error -result {the feedthrough and offset folders hold different samples}

test mismatch-2.4 {a sample without its offset figure fails} -body {
    lassign [sample_folders no_offset {{1 -40 0.1 0} {2 -41 0.2 0}}] feedthrough offset
    write_file [file join $offset typical_sample_2 run.log] "pair_gm_ms = 22\nquad_imbalance = 0\n"
    mismatch::collect $feedthrough $offset
} -returnCodes error -match glob -result {*typical_sample_2/run.log: no figure pair_offset_mv}

test mismatch-3.1 {worst, mean and sd, the worst in the middle} -body {
    set stats [mismatch::stats {1 -3.0 2 -1.0 3 -2.0}]
    list [dict get $stats worst] [dict get $stats at] [off [dict get $stats mean] -2.0 1e-12] [off [dict get $stats sd] 1.0 1e-12]
} -result {-1.0 2 {} {}}

test mismatch-3.2 {the worst first} -body {
    dict get [mismatch::stats {1 -1.0 2 -3.0}] at
} -result 1

test mismatch-3.3 {the worst last} -body {
    dict get [mismatch::stats {1 -3.0 2 -1.0}] at
} -result 2

test mismatch-3.4 {one value fails} -body {
    mismatch::stats {1 -3.0}
} -returnCodes error -result {statistics need at least 2 values, got 1}

# 1.6 mV at 100 mV: 20 log10(0.032) = -29.8970 dBc
test mismatch-4.1 {the prediction from the offset, by hand} -body {
    set p [mismatch::predict 1.6 0 0.5 -45.0 0.25]
    list [off [dict get $p pair] [expr {-29.8970 - 0.5}] 1e-3] [dict get $p quad] [dict get $p lead]
} -result {{} -300.0 pair}

test mismatch-4.2 {the sign of the offset does not matter} -body {
    expr {[mismatch::fromOffset -1.6 0] == [mismatch::fromOffset 1.6 0]}
} -result 1

test mismatch-4.3 {the prediction from the quad: half the reference imbalance is 6.02 dB down} -body {
    off [dict get [mismatch::predict 0 -0.125 0 -45.0 0.25] quad] [expr {-45.0 - 20.0 * log10(2.0)}] 1e-9
} -result {}

# with the quad's imbalance at the reference its prediction is the reference
foreach {name offset reference lead} {
    pair_just_leads     1.6 -43.906 pair
    pair_just_short     1.6 -43.886 mixed
    quad_just_leads     0.1 -39.969 quad
    quad_just_short     0.1 -39.989 mixed
} {
    test mismatch-4.$name "$name" -body {
        dict get [mismatch::predict $offset 0.25 0 $reference 0.25] lead
    } -result $lead
}

foreach {name arguments pattern} {
    offset      {1.6x 0 0 -45 0.25}   {offset '1.6x' is not a number}
    imbalance   {1.6 nan 0 -45 0.25}  {imbalance 'nan' is not a number}
    reference   {1.6 0 0 -45 0}       {reference imbalance '0' is not positive}
} {
    test mismatch-4.garbled_$name "a garbled $name fails" -body {
        mismatch::predict {*}$arguments
    } -returnCodes error -result $pattern
}

# a sweep and a conversion run: LO tones of -40 and -46.0206 dBc (0.01 and
# 0.005) at ratios 0.75 and 1.25 give 0.0075, -42.4988 dBc, at 0.25
proc reference_folders {name {ratio3 0.75}} {
    set base [file join $::scratch $name]
    file delete -force $base
    foreach {emitters ft gain ratio} [list 3 -40.0 9.40 $ratio3 4 -72.0 9.43 1 5 -46.0206 9.41 1.25] {
        write_file [file join $base quad_area typical_emitters_$emitters.0 command.log] \
            "lo_feedthrough_dbc = $ft\ngain_db = $gain\narea_ratio = $ratio\n"
    }
    write_file [file join $base conversion typical post.log] "gain_2400_db = 10.1\ngain_2485_db = 9.93\n"
    list [file join $base quad_area] [file join $base conversion]
}

test mismatch-4.references {the quad reference and the compression from their runs} -body {
    set refs [mismatch::references {*}[reference_folders refs]]
    list [off [dict get $refs quad_dbc] -42.4988 1e-3] [dict get $refs quad_imbalance] \
        [off [dict get $refs compression_db] 0.5 1e-9]
} -result {{} 0.25 {}}

test mismatch-4.wrong_ratio {a sweep folder of another ratio fails} -body {
    mismatch::references {*}[reference_folders refs_ratio 0.5]
} -returnCodes error -result {the sweep at 3 emitters has area ratio 0.5, not 0.75}

test mismatch-4.no_sweep {a missing sweep run fails} -body {
    lassign [reference_folders refs_missing] quad conversion
    file delete -force [file join $quad typical_emitters_5.0]
    mismatch::references $quad $conversion
} -returnCodes error -match glob -result {cannot read *typical_emitters_5.0/command.log}

test mismatch-5.1 {histogram bins from the least value} -body {
    mismatch::histogram {0.1 0.3 0.35 1.0} 0.2
} -result {0.1 1 0.30000000000000004 2 0.5 0 0.7000000000000001 0 0.9 0 1.1 1}

test mismatch-5.2 {a zero bin width fails} -body {
    mismatch::histogram {0.1} 0
} -returnCodes error -result {bin width '0' is not a positive number}

# sample 1: the pair leads and its prediction holds; 2: the pair leads and
# the figure is 2.5 dB over it; 3: the quad leads
set refs {quad_dbc -45.0 quad_imbalance 0.25 compression_db 0}
test mismatch-6.1 {the report names the miss and the sample the pair does not lead} -body {
    lassign [sample_folders report {{1 -29.9 1.6 0.0} {2 -33.4 0.8 0.0} {3 -45.0 0.01 0.2}}] feedthrough offset
    lassign [mismatch::report [mismatch::collect $feedthrough $offset] $refs] lines summary misses
    list $misses [lindex $summary 2] [lindex $summary 3] [lindex $summary 4]
} -result {2 {led by the IF pair: 2 samples, 1 within 2 dB of the prediction from the offset} {not led by the IF pair: 3 (quad)} {led by the IF pair and missed by more than 2 dB: 2}}

test mismatch-6.2 {the worst of the report} -body {
    lassign [sample_folders report2 {{1 -40 0.1 0} {2 -35 0.2 0} {3 -38 0.3 0}}] feedthrough offset
    lindex [lindex [mismatch::report [mismatch::collect $feedthrough $offset] $refs] 1] 0
} -result {LO feedthrough: worst -35.00 dBc (sample 2), mean -37.67 dBc, sd 2.52 dB over 3 samples}

test mismatch-7.1 {the script fails on a wrong command line} -body {
    mismatch::main {a b c}
} -returnCodes error -match glob -result {usage: *}

# the hand check of R5: 1.6 mV at 100 mV is -29.897 dBc, and 0.5 dB of
# compression lowers it to -30.397 dBc
source [file join $root bench study offset_hand.tcl]

proc hand_folders {name measured} {
    set base [file join $::scratch $name]
    file delete -force $base
    write_file [file join $base short post.log] "gain_db = 9.5\nlo_feedthrough_dbc = $measured\n"
    write_file [file join $base conversion post.log] "gain_2400_db = 10.2\ngain_2485_db = 10.0\nsupply_ma = 3.6\n"
    list [file join $base short] [file join $base conversion]
}

foreach {name measured within} {
    over_inside   -29.398 1
    over_past     -29.396 0
    under_inside  -31.396 1
    under_past    -31.398 0
} {
    test hand-1.$name "R5 hand check, $name the 1 dB" -body {
        lassign [hand_folders hand_$name $measured] short conversion
        set result [offsethand::check $short $conversion 1.6]
        list [off [dict get $result hand] -30.397 1e-3] [off [dict get $result compression] 0.5 1e-9] [dict get $result within]
    } -result [list {} {} $within]
}

test hand-2.1 {a short form without its gain fails} -body {
    lassign [hand_folders hand_gain -29.4] short conversion
    write_file [file join $short post.log] "lo_feedthrough_dbc = -29.4\n"
    offsethand::check $short $conversion 1.6
} -returnCodes error -match glob -result {*short/post.log: no figure gain_db}

test hand-2.2 {a missing conversion run fails} -body {
    lassign [hand_folders hand_conversion -29.4] short conversion
    offsethand::check $short [file join $scratch no_conversion] 1.6
} -returnCodes error -match glob -result {cannot read *no_conversion/post.log}

test hand-2.3 {a garbled offset fails} -body {
    lassign [hand_folders hand_offset -29.4] short conversion
    offsethand::check $short $conversion 1,6
} -returnCodes error -result {offset '1,6' is not a number}

# the sign-off's own feedthrough folder, for the histogram after extraction

test mismatch-8.1 {feedthrough of every sample in sample order} -body {
    mismatch::feedthroughs [file join $cases ft]
} -result {-33.5 -41.25 -38}

test mismatch-8.2 {a missing folder fails} -body {
    mismatch::feedthroughs [file join $cases absent]
} -returnCodes error -match glob -result "no run folder *absent"

test mismatch-8.3 {a garbled figure fails} -body {
    mismatch::feedthroughs [file join $cases ft_garbled]
} -returnCodes error -match glob -result "*lo_feedthrough_dbc 'loud' is not a number"

test mismatch-8.4 {the histogram form takes exactly a folder and a file} -body {
    mismatch::main [list histogram [file join $cases ft]]
} -returnCodes error -result "usage: tclsh bench/study/mismatch.tcl histogram FEEDTHROUGH PNG"

# transconductor candidates

proc lines_of {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

test candidate-1.1 {an npn13G2 candidate: its units a side behind the sense sources} -body {
    set text [transconductor::Netlist [read_case candidate.spice] npn128]
    list [llength [lines_of $text {^XQA_\d+ CAI BA EA VSS npn13G2 Nx=1 }]] \
        [llength [lines_of $text {^XQB_\d+ CBI BB EB VSS npn13G2 Nx=1 }]] \
        [lines_of $text {^VSENSE}] [llength [lines_of $text {^XR1_\d+ A1 B1 VSS rppd w=2u l=4u$}]] \
        [llength [lines_of $text {^XD\d }]] [lines_of $text {^XPAIR }]
} -result {128 128 {{VSENSEA CA CAI 0} {VSENSEB CB CBI 0}} 20 2 {{XPAIR QEP QEN IFP IFN EP EN VSS hbt_pair}}}

test candidate-1.2 {an NMOS candidate: one device a side and its own degeneration} -body {
    set text [transconductor::Netlist [read_case candidate.spice] nmos400]
    list [lines_of $text {^XM[AB] }] [llength [lines_of $text {^XQ}]] \
        [llength [lines_of $text {^XR1_\d+ }]] [llength [lines_of $text {^XR2_\d+ A2 B2 VSS rppd w=2u l=4u$}]]
} -result {{{XMA CAI BA EA VSS sg13_lv_nmos w=1330u l=0.3u ng=133} {XMB CBI BB EB VSS sg13_lv_nmos w=1330u l=0.3u ng=133}} 0 35 35}

test candidate-1.7 {a cascode candidate: pair and cascode a side, the CASC port and its bias} -body {
    set text [transconductor::Netlist [read_case candidate.spice] cascode100]
    list [lines_of $text {^XMC?[AB] }] [lines_of $text {^\.subckt hbt_pair}] [lines_of $text {^XPAIR }] \
        [lines_of $text {^X[MRQC]CASC }] [llength [lines_of $text {^XR1_\d+ }]]
} -result {{{XMA DA BA EA VSS sg13_lv_nmos w=1330u l=0.3u ng=133} {XMCA CAI CASC DA VSS sg13_lv_nmos w=330u l=0.3u ng=33} {XMB DB BB EB VSS sg13_lv_nmos w=1330u l=0.3u ng=133} {XMCB CBI CASC DB VSS sg13_lv_nmos w=330u l=0.3u ng=33}} {{.subckt hbt_pair CA CB BA BB EA EB VSS CASC}} {{XPAIR QEP QEN IFP IFN EP EN VSS CASC hbt_pair}} {{XMCASC CASC CORE_P VCC VCC sg13_hv_pmos w=10u l=4u} {XRCASC CASC CASC_D VSS rppd w=1u l=100u b=0} {XQCASC CASC_D CASC_D VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u} {XCCASC CASC VSS cap_cmim w=20u l=20u}} 35}

test candidate-1.8 {a cascode candidate without the pair's instance fails} -body {
    transconductor::Netlist [read_case candidate_no_pair.spice] cascode100
} -returnCodes error -result {the subcircuit mixer holds no hbt_pair instance}

test candidate-1.9 {a cascode of zero length is no candidate} -body {
    transconductor::Netlist [read_case candidate.spice] cascode0
} -returnCodes error -match glob -result {unknown candidate 'cascode0' *}

test candidate-1.10 {the decks of a cascode candidate} -body {
    set offset [transconductor::CascodeDeck "t\nop\n.endc\n.end" candidate_offset]
    set caps [transconductor::CascodeDeck "t\nxpair qea qeb ba bb ea eb 0 hbt_pair\n.end" candidate_caps]
    list [llength [lines_of $offset {^(let|echo) }]] [lindex [split $offset \n] end-1] [lines_of $caps {casc}]
} -result {6 .endc {{xpair qea qeb ba bb ea eb 0 casc hbt_pair} {vcasc casc 0 1.33}}}

foreach {name deck} {offset candidate_offset caps candidate_caps} {
    test candidate-1.11.$name "a $name deck without the place for the cascode fails" -body {
        transconductor::CascodeDeck "t\nop\n.end" $deck
    } -returnCodes error -result "$deck: no place for the cascode's lines"
}

test candidate-1.3 {an unknown candidate fails} -body {
    transconductor::Netlist [read_case candidate.spice] nokit64
} -returnCodes error -match glob -result {unknown candidate 'nokit64' (known: npn64, *)}

test candidate-1.4 {a pair without its VSS port fails} -body {
    transconductor::Netlist [read_case candidate_ports.spice] npn64
} -returnCodes error -result {hbt_pair has ports 'CA CB BA BB EA EB', not CA CB BA BB EA EB VSS}

test candidate-1.5 {a degeneration line that is neither unit nor dummy fails} -body {
    transconductor::Netlist [read_case candidate_garbled.spice] npn64
} -returnCodes error -result {rppd_array_degen line 'RX A2 B2 27' is neither a unit nor a dummy}

test candidate-1.6 {a degeneration of one resistor fails} -body {
    transconductor::Netlist [read_case candidate_one.spice] npn64
} -returnCodes error -result {rppd_array_degen has no units of two resistors}

foreach {name settings result code} {
    units   {SIGNOFF_UNITS 128}         npn128 0
    area    {SIGNOFF_AREA 400.0}        nmos400 0
    cascode {SIGNOFF_CASCODE 100.0}     cascode100 0
    both    {SIGNOFF_UNITS 64 SIGNOFF_AREA 200} {run with one of --at units=N, --at area=A or --at cascode=L} 1
    none    {}                          {run with one of --at units=N, --at area=A or --at cascode=L} 1
    word    {SIGNOFF_UNITS many}        {SIGNOFF_UNITS 'many' is not a positive whole number} 1
    zero    {SIGNOFF_AREA 0}            {SIGNOFF_AREA '0' is not a positive whole number} 1
    part    {SIGNOFF_UNITS 63.5}        {SIGNOFF_UNITS '63.5' is not a positive whole number} 1
} {
    test candidate-2.$name "the candidate from --at: $name" -setup {
        set saved [array get env SIGNOFF_*]
        foreach variable [array names env SIGNOFF_*] { unset env($variable) }
        array set env $settings
    } -body {
        transconductor::candidate
    } -cleanup {
        foreach variable [array names env SIGNOFF_*] { unset env($variable) }
        array set env $saved
    } -returnCodes $code -result $result
}

# 1.6 mV of offset at the rated 100 mV is -29.90 dBc before the 0.454 dB of
# compression, the hand value of design review R5 (doc/mixer.rst, Hand checks)
test candidate-3 {the LO that the study predicts from 1.6 mV} -body {
    off [mismatch::fromOffset 1.6 $transconductor::compression_db] -30.351 0.001
} -result {}

test candidate-4.1 {analysis times add up} -body {
    transconductor::Analysis [file join $cases candidate.log]
} -result 19.75

test candidate-4.2 {a log without an analysis time fails} -body {
    transconductor::Analysis [file join $cases candidate.spice]
} -returnCodes error -result {candidate.spice: no analysis time}

test candidate-4.3 {an echoed figure is read} -body {
    transconductor::Echoed [file join $cases candidate.log] pair_offset_mv
} -result {pair_offset_mv -0.5}

test candidate-4.4 {a figure that is nan fails} -body {
    transconductor::Echoed [file join $cases candidate.log] {pair_offset_mv pair_gm_ms}
} -returnCodes error -result {candidate.log: pair_gm_ms 'nan' is not a number}

test candidate-4.5 {a missing figure fails} -body {
    transconductor::Echoed [file join $cases candidate.log] pair_current_ma
} -returnCodes error -result {candidate.log: no figure pair_current_ma}

# hand values: 10 % of area a unit at 25.87 mV, with 1.65 mA through
# 27.6 ohm at 0.181 %; 3.9 mV um over the root of 399 um2, with 1.9 mA
# through 27.6 x 20 / 35 ohm at 0.181 % x sqrt(20 / 35)
foreach {name candidate temperature current expected} {
    npn  npn64   27  3.3e-3 0.46460
    nmos nmos400 -40 3.8e-3 0.27914
} {
    test candidate-6.$name "offset sigma of $candidate by hand" -body {
        off [transconductor::hand $candidate $temperature $current] $expected 0.0001
    } -result {}
}

test candidate-6.unknown {no hand value for an unknown candidate} -body {
    transconductor::hand nokit64 27 3e-3
} -returnCodes error -result {unknown candidate 'nokit64'}

test candidate-6.garbled {no hand value for a garbled current} -body {
    transconductor::hand npn64 27 3mA
} -returnCodes error -result {current '3mA' is not a number}

test candidate-7.1 {the summary of two candidates at two corners} -body {
    set lines [transconductor::summary [list [file join $cases candidates]] {typical 27 cold_high -40}]
    set results {}
    foreach line [lsort -index 0 $lines] {
        lassign $line name corner count sigma byHand ratio largest at worst mean missing
        lappend results [list $name $corner $count [off $sigma [expr {$name eq "npn64" ? 0.81445 : 0.42426}] 1e-4] \
            [off $byHand [expr {$name eq "npn64" ? 0.46460 : 0.27914}] 1e-4] $largest $at $worst \
            [off $mean [expr {$name eq "npn64" ? -39.9333 : -45.4}] 1e-3] $missing]
    }
    set results
} -result {{nmos400 cold_high 2 {} {} 0.4 2 -42.4 {} {}} {npn64 typical 3 {} {} 1.0 2 -34.4 {} {}}}

test candidate-7.2 {a run folder of another name fails} -body {
    transconductor::summary [list [file join $cases candidates_badname]] {typical 27}
} -returnCodes error -result {run folder typical_units_64_sample_x is not CORNER_sample_K, CORNER_units_N_sample_K, CORNER_area_A_sample_K, CORNER_group_G_sample_K, CORNER_fix_F_sample_K or CORNER_cascode_L_sample_K}

test candidate-7.3 {a candidate whose only run has no current fails} -body {
    transconductor::summary [list [file join $cases candidates_missing]] {typical 27}
} -returnCodes error -result {fewer than 2 samples of npn64 at typical have figures}

test candidate-7.6 {a run without figures is named, and left out of the figures} -body {
    set lines [transconductor::summary [list [file join $cases candidates] [file join $cases candidates_missing]] {typical 27 cold_high -40}]
    set line [lsearch -inline -index 0 $lines npn64]
    list [lindex $line 2] [off [lindex $line 3] 0.81445 1e-4] [lindex $line end]
} -result {3 {} 4}

test candidate-7.4 {a folder without offset runs fails} -body {
    transconductor::summary [list $cases] {typical 27}
} -returnCodes error -result "no candidate_offset runs in $cases"

test candidate-7.5 {a corner without its temperature fails} -body {
    transconductor::summary [list [file join $cases candidates]] {typical 27}
} -returnCodes error -result {no temperature for corner cold_high}

# the 20 % of the hand check, just inside and just past on both sides, at
# the corners it holds and at one it does not
test candidate-8 {the hand check's limit} -body {
    list [transconductor::judged {{a typical 40 1 1 1.199} {a slow 40 1 1 0.801}}] \
        [transconductor::judged {{a typical 40 1 1 1.201}}] \
        [transconductor::judged {{a slow 40 1 1 0.799}}] \
        [transconductor::judged {{a cold_high 40 1 1 1.5}}]
} -result {{2 0} {0 1} {0 1} {0 0}}

# mismatch groups: mm_ok=0 on every kit device outside the group

test group-1.1 {the transconductor group keeps the pair and the degeneration} -body {
    lassign [mismatchgroups::Netlist [read_case candidate.spice] 1] text kept switched
    list $kept $switched [llength [lsearch -all -regexp [split $text \n] {mm_ok=0$}]]
} -result {10 0 0}

test group-1.2 {the quad group switches off every device of a netlist without a quad} -body {
    lassign [mismatchgroups::Netlist [read_case candidate.spice] 2] text kept switched
    list $kept $switched [lsearch -inline -regexp [split $text \n] {^XQA_1 }] [lsearch -inline -regexp [split $text \n] {^XPAIR }]
} -result {0 10 {XQA_1 CA BA EA VSS npn13G2 Nx=1 le=0.9u we=0.07u mm_ok=0} {XPAIR QEP QEN IFP IFN EP EN VSS hbt_pair}}

test group-1.3 {every device keeps its draw in group 0 and none in the last} -body {
    list [lrange [mismatchgroups::Netlist [read_case candidate.spice] 0] 1 2] \
        [lrange [mismatchgroups::Netlist [read_case candidate.spice] 12] 1 2]
} -result {{10 0} {0 10}}

test group-1.4 {an unknown group fails} -body {
    mismatchgroups::Netlist [read_case candidate.spice] 20
} -returnCodes error -match glob -result {group '20' is not one of 0 all, 1 transconductor, *, 19 amplifier_bias}

test group-1.5 {a netlist without kit devices fails} -body {
    mismatchgroups::Netlist [read_case no_kit.spice] 1
} -returnCodes error -result {no kit device in the netlist}

# feedthrough runs: the worst LO in the first sample and the largest V_CE
# in the second, the run without mismatch passed over, a run without figures named
test candidate-9.1 {the feedthrough summary of one corner} -body {
    set lines [transconductor::feedthroughs [list [file join $cases feedthroughs]] feedthrough]
    lassign [lindex $lines 0] name corner count worst at mean sigma over vce vceAt quad pair missing vceMean vceSigma
    list [llength $lines] $name $corner $count $worst $at [off $mean -32.5 1e-9] [off $sigma 4.24264 1e-5] $over $vce $vceAt $quad $pair $missing \
        [off $vceMean 1.34 1e-9] [off $vceSigma 0.0565685 1e-6]
} -result {1 present slow 2 -29.5 1 {} {} 1 1.38 2 0.25 0.31 3 {} {}}

test candidate-9.2 {a corner with fewer than two samples with figures fails} -body {
    transconductor::feedthroughs [list [file join $cases candidates_missing]] candidate_offset
} -returnCodes error -result {fewer than 2 samples of npn64 at typical have figures}

test candidate-9.3 {runs of one mismatch group are read as candidate groupN} -body {
    lassign [lindex [transconductor::feedthroughs [list [file join $cases groups]] mismatch_group] 0] name corner count worst at - - over vce vceAt
    list $name $corner $count $worst $at $over $vce $vceAt
} -result {group2 cold_high 2 -40.0 1 0 1.41 2}

# core fixes: the PTAT core's devices resized in the mixer only

test fix-1.1 {fix 2 gives the two core NMOS 40/4 um and nothing else} -body {
    lassign [corefix::Netlist [read_case core/core.spice] 2] text resized
    set lines [split $text \n]
    list $resized [lsearch -all -inline -regexp $lines {w=40u l=4u}] \
        [lsearch -inline -regexp $lines {^XMCOREA A }] [llength [lsearch -all -regexp $lines {^XQCORE}]]
} -result {2 {{XMCOREA CORE_N CORE_N CORE_A VSS sg13_hv_nmos w=40u l=4u} {XMCOREB CORE_P CORE_N CORE_B VSS sg13_hv_nmos w=40u l=4u}} {XMCOREA A A B B sg13_hv_nmos w=10u l=1u} 5}

test fix-1.2 {fix 3 draws four times the core units where the first stood} -body {
    lassign [corefix::Netlist [read_case core/core.spice] 3] text resized
    set lines [split $text \n]
    set first [lsearch -regexp $lines {^XQCORE}]
    list $resized [llength [lsearch -all -regexp $lines {^XQCOREA_}]] [llength [lsearch -all -regexp $lines {^XQCOREB_}]] \
        [lindex $lines $first] [lindex $lines [expr {$first + 8}]] [lindex $lines [expr {$first + 20}]] \
        [llength [lsort -unique [lsearch -all -inline -regexp $lines {^XQCORE}]]]
} -result {0 8 12 {XQCOREA_1 CORE_A CORE_A VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u} {XQCOREB_1 CORE_C CORE_C VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u} {XRCORE CORE_B CORE_C VSS rppd w=1u l=8.8u b=0} 20}

test fix-1.3 {fix 5 resizes every PMOS on CORE_P and leaves the amplifier-bias NMOS} -body {
    lassign [corefix::Netlist [read_case core/core.spice] 5] text resized
    set lines [split $text \n]
    list $resized [llength [lsearch -all -regexp $lines {sg13_hv_pmos w=10u l=4u$}]] [lsearch -inline -regexp $lines {^XMAMPN }]
} -result {10 8 {XMAMPN AMP_BIAS AMP_BIAS VSS VSS sg13_lv_nmos w=8u l=2u}}

test fix-1.4 {fix 0 leaves the netlist as it is} -body {
    lassign [corefix::Netlist [read_case core/core.spice] 0] text resized
    list $resized [expr {$text eq [read_case core/core.spice]}]
} -result {0 1}

test fix-1.5 {an unknown fix fails} -body {
    corefix::Netlist [read_case core/core.spice] 7
} -returnCodes error -match glob -result {fix '7' is not one of 0 present, 1 nmos_x4, *, 6 nmos_x16_npn_x2_pmos_x4}

test fix-1.6 {a mixer without its core HBTs fails} -body {
    corefix::Netlist [read_case core/no_hbt.spice] 0
} -returnCodes error -result {the core HBTs XQCOREA_N and XQCOREB_N are not both in the mixer}

test fix-1.7 {a fix whose MOS are not in the mixer fails} -body {
    corefix::Netlist [read_case core/no_nmos.spice] 1
} -returnCodes error -result {fix 'nmos_x4': no MOS of the mixer matches 'XMCORE[AB]'}

test fix-1.8 {a core MOS line with two widths fails} -body {
    corefix::Netlist [read_case core/garbled.spice] 1
} -returnCodes error -result {MOS line 'XMCOREB CORE_P CORE_N CORE_B VSS sg13_hv_nmos w=10u l=1u w=2u' has no single w and l}

test fix-1.9 {a netlist without the mixer fails} -body {
    corefix::Netlist [read_case core/no_mixer.spice] 0
} -returnCodes error -result {no subcircuit mixer in the netlist}

test fix-2 {runs of one core fix are read as candidate fixN, the worst LO and the largest V_CE from different samples} -body {
    lassign [lindex [transconductor::feedthroughs [list [file join $cases fixes]] core_fix] 0] name corner count worst at - - over vce vceAt
    list $name $corner $count $worst $at $over $vce $vceAt
} -result {fix2 cold_high 2 -41.0 2 0 1.38 1}

# the study parameter that signoff sim --at sets

test study-value-1 {a study parameter of 2.0 is read as 2} -setup {
    set saved [array get env SIGNOFF_*]
    set env(SIGNOFF_HEADER) [file join $cases core core.spice]
    set env(SIGNOFF_NETLIST) [file join $cases core core.spice]
    set env(SIGNOFF_FIX) 2.0
} -body {
    feedthrough::studyValue fix
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -result 2

test study-value-2 {a study parameter that is not set fails} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_HEADER) [file join $cases core core.spice]
    set env(SIGNOFF_NETLIST) [file join $cases core core.spice]
} -body {
    feedthrough::studyValue fix
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -result {SIGNOFF_FIX is not set; run with --at fix=N}

test study-value-3 {a missing netlist fails before the parameter is read} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_HEADER) [file join $cases core core.spice]
    set env(SIGNOFF_NETLIST) [file join $cases core missing.spice]
    set env(SIGNOFF_FIX) 1
} -body {
    feedthrough::studyValue fix
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -result {SIGNOFF_NETLIST does not name a file}

test candidate-5 {an unknown mode fails} -body {
    transconductor::run noise $scratch
} -returnCodes error -result {mode 'noise' is not one of offset, feedthrough, conversion, compression}

# LO feedthrough paths: cases, netlist copies and the deck

test paths-1.1 {a case as signoff passes it, 2.0 for 2} -body {
    paths::case 2.0
} -result {qep_ff 5 qen_ff 0 base_mv 0 lo_scale 1}

test paths-1.2 {a case that is not listed fails} -body {
    paths::case 99
} -returnCodes error -result {case '99' is not one of 0, 1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18}

test paths-1.3 {a garbled case fails} -body {
    paths::case two
} -returnCodes error -match glob -result {case 'two' is not one of 0, 1, *}

proc paths_lines {text} {
    lmap line [split $text \n] {
        if {[regexp {^(Cpaths|Vpaths|X44)} $line]} { set line } else { continue }
    }
}

test paths-2.1 {5 fF on QEP, before the end of the mixer, and nothing else} -body {
    lassign [paths::Netlist [read_case paths/mixer.spice] {qep_ff 5 qen_ff 0 base_mv 0 lo_scale 1}] copy moved
    list [paths_lines $copy] $moved [lindex [split [string trim $copy] \n] end-1]
} -result {{{X440 OUTP lobp qep VSS npn13g2 nx=2} {X441 OUTP lobp qep VSS npn13g2 nx=2} {X448 OUTN lobp qen VSS npn13g2 nx=2} {X449 OUTN lobp qen VSS npn13g2 nx=2} {Cpaths_qep qep VSS 5f}} 0 {Cpaths_qep qep VSS 5f}}

test paths-2.2 {2.5 fF on QEN, QEP untouched} -body {
    lassign [paths::Netlist [read_case paths/mixer.spice] {qep_ff 0 qen_ff 2.5 base_mv 0 lo_scale 1}] copy
    lsearch -all -inline -regexp [split $copy \n] {^Cpaths}
} -result {{Cpaths_qen qen VSS 2.5f}}

test paths-2.3 {1 mV moves both units of Q1 and no unit of Q4 or the pair} -body {
    lassign [paths::Netlist [read_case paths/mixer.spice] {qep_ff 0 qen_ff 0 base_mv 1 lo_scale 1}] copy moved
    list [paths_lines $copy] $moved [llength [lsearch -all [split $copy \n] {X28*}]]
} -result {{{X440 OUTP lobp_paths qep VSS npn13g2 nx=2} {X441 OUTP lobp_paths qep VSS npn13g2 nx=2} {X448 OUTN lobp qen VSS npn13g2 nx=2} {X449 OUTN lobp qen VSS npn13g2 nx=2} {Vpaths_base lobp_paths lobp DC 1m}} 2 2}

test paths-2.4 {a negative source moves Q1 the other way} -body {
    lassign [paths::Netlist [read_case paths/mixer.spice] {qep_ff 0 qen_ff 0 base_mv -2 lo_scale 1}] copy
    lsearch -all -inline -regexp [split $copy \n] {^Vpaths}
} -result {{Vpaths_base lobp_paths lobp DC -2m}}

foreach {name file changes message} {
    no_q1      no_q1.spice  {qep_ff 0 qen_ff 0 base_mv 1 lo_scale 1}    {no npn13G2 unit of collector OUTP, base LOBP and emitter QEP}
    no_qen     no_qen.spice {qep_ff 0 qen_ff 0 base_mv 0 lo_scale 1}    {the mixer has no net QEN}
    negative   mixer.spice  {qep_ff -1 qen_ff 0 base_mv 0 lo_scale 1}   {qep_ff must be a capacitance of at least 0 fF, got '-1'}
    garbled    mixer.spice  {qep_ff 0 qen_ff 5ff base_mv 0 lo_scale 1}  {qen_ff must be a capacitance of at least 0 fF, got '5ff'}
    base_text  mixer.spice  {qep_ff 0 qen_ff 0 base_mv one lo_scale 1}  {base_mv must be a number of mV, got 'one'}
    no_mixer   deck.cir     {qep_ff 0 qen_ff 0 base_mv 0 lo_scale 1}    {the netlist holds no subcircuit mixer}
} {
    test paths-3.$name "$name fails" -body {
        paths::Netlist [read_case paths/$file] $changes
    } -returnCodes error -result $message
}

test paths-4.1 {the LO sources scaled, the rest of the deck as it was} -body {
    set deck [paths::Deck [read_case paths/deck.cir] 1.7733]
    list [lsearch -all -inline [split $deck \n] {.param*}] [llength [split $deck \n]]
} -result {{{.param fif=20meg flo=2.465g} {.param vlo=1.5860874}} 6}

test paths-4.2 {factor 1 leaves the amplitude} -body {
    lsearch -inline [split [paths::Deck [read_case paths/deck.cir] 1] \n] {.param vlo*}
} -result {.param vlo=0.894427}

foreach {name text factor message} {
    zero     deck.cir    0     {lo_scale must be a positive number, got '0'}
    garbled  deck.cir    x2    {lo_scale must be a positive number, got 'x2'}
    no_vlo   mixer.spice 1     {the feedthrough deck has no line .param vlo=VALUE}
} {
    test paths-4.$name "$name fails" -body {
        paths::Deck [read_case paths/$text] $factor
    } -returnCodes error -result $message
}

test paths-5.1 {the command without a case fails} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_HEADER) [file join $cases paths mixer.spice]
    set env(SIGNOFF_NETLIST) [file join $cases paths mixer.spice]
} -body {
    paths::run $scratch
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -result {SIGNOFF_CASE is not set; run with --at case=N}

test paths-5.2 {the command without a netlist fails} -setup {
    set saved [array get env SIGNOFF_*]
    array unset env SIGNOFF_*
    set env(SIGNOFF_HEADER) [file join $cases paths mixer.spice]
    set env(SIGNOFF_NETLIST) [file join $cases paths missing.spice]
    set env(SIGNOFF_CASE) 1
} -body {
    paths::run $scratch
} -cleanup {
    array unset env SIGNOFF_*
    array set env $saved
} -returnCodes error -result {SIGNOFF_NETLIST does not name a file}

# the capacitance path's hand model, against hand values

foreach {name reference null added expected} {
    past_null    -50 5 10 -50.0
    nothing      -50 5 0  -50.0
    half_below   -50 4 2  -56.0206
    half_above   -50 4 6  -56.0206
    on_qen       -50 4 -4 -43.9794
} {
    test paths-6.$name "the model at $added fF with the null at $null fF" -body {
        off [paths::predict $reference $null $added] $expected 1e-4
    } -result {}
}

foreach {name arguments message} {
    at_null   {-50 5 5}     {at the null the linear model gives no figure}
    zero_null {-50 0 2}     {the null must lie above 0 fF, got 0}
    garbled   {-50 5 2fF}   {added must be a number, got '2fF'}
    missing   {{} 5 2}      {reference must be a number, got ''}
} {
    test paths-6.$name "$name fails" -body {
        paths::predict {*}$arguments
    } -returnCodes error -result $message
}

foreach {name figure added expected} {
    equal  -50      10 5.0
    half   -56.0206 6  4.0
    double -43.9794 12 4.0
} {
    test paths-7.$name "the null from a run past it, $name" -body {
        off [paths::null -50 $figure $added] $expected 1e-4
    } -result {}
}

foreach {name arguments message} {
    zero_added {-50 -50 0}   {the added capacitance must lie above 0 fF, got 0}
    garbled    {-50 x 10}    {figure must be a number, got 'x'}
} {
    test paths-7.$name "$name fails" -body {
        paths::null {*}$arguments
    } -returnCodes error -result $message
}

# mismatch of one group with every draw kept: each switched device behind
# a twin on VSS

proc kept_lines {text pattern} {
    lsearch -all -inline -regexp [split $text \n] $pattern
}

test kept-1.1 {the pair group: both units kept, every other kit device behind its twin} -body {
    lassign [mismatchkept::Netlist [read_case kept/mixer.spice] 1] text kept switched pair
    list $kept $switched $pair [kept_lines $text {^XTWIN_X[02] }] [kept_lines $text {^X[02] }] \
        [llength [kept_lines $text {mm_ok=0$}]] [kept_lines $text {^X1[01] }]
} -result {2 9 {{X1 ifp} {X3 ifn}} {{XTWIN_X0 VSS VSS VSS VSS sg13_hv_pmos w=10u l=4u pre_layout=0} {XTWIN_X2 VSS VSS VSS rppd l=3.8u w=2u}} {{X0 VCC core_p tail_ref VCC sg13_hv_pmos w=10u l=4u pre_layout=0 mm_ok=0} {X2 en tail VSS rppd l=3.8u w=2u mm_ok=0}} 9 {{X10 VSS amp_bias ln_tail VSS sg13_lv_nmos w=2u l=2u mm_ok=0} {X11 lobp LOP cap_cmim w=18u l=18u}}}

test kept-1.2 {each twin stands just before its device} -body {
    lassign [mismatchkept::Netlist [read_case kept/mixer.spice] 3] text
    set lines [split $text \n]
    set order {}
    foreach line $lines {
        if {[regexp {^(X\S+)} $line - name]} {
            lappend order $name
        }
    }
    lrange $order 0 9
} -result {XTWIN_X0 X0 XTWIN_X1 X1 XTWIN_X2 X2 XTWIN_X3 X3 X4 XTWIN_X5}

foreach {number name count} {
    2 degeneration 1  3 quad 1  4 loads 1  5 termination 1  6 tail 1
    7 bias_npn 1  8 bias_hv_mos 1  9 bias_rppd 1  10 bias_lv_nmos 1
} {
    test kept-2.$name "group $number keeps its $count device" -body {
        lrange [mismatchkept::Netlist [read_case kept/mixer.spice] $number] 1 2
    } -result [list $count [expr {11 - $count}]]
}

test kept-2.all_none {group 0 keeps every device and leaves the text, group 11 none} -body {
    set all [mismatchkept::Netlist [read_case kept/mixer.spice] 0]
    list [lrange $all 1 2] [expr {[lindex $all 0] eq [read_case kept/mixer.spice]}] \
        [lrange [mismatchkept::Netlist [read_case kept/mixer.spice] 11] 1 2]
} -result {{11 0} 1 {0 11}}

test kept-2.unknown {an unknown group fails} -body {
    mismatchkept::Netlist [read_case kept/mixer.spice] 12
} -returnCodes error -match glob -result {group '12' is not one of 0 all, 1 pair, *, 11 none}

test kept-2.no_pair {a netlist without the IF pair fails} -body {
    mismatchkept::Netlist [read_case kept/no_pair.spice] 0
} -returnCodes error -result {no IF pair unit (npn13G2 with its base on IFP or IFN) in the subcircuit mixer}

test kept-2.no_mixer {a netlist without the subcircuit mixer fails} -body {
    mismatchkept::Netlist [read_case quad.spice] 0
} -returnCodes error -result {no subcircuit mixer in the netlist}

test kept-3.1 {the sample's header: the mismatch sections and its seed} -body {
    expr {[mismatchkept::Header [read_case kept/header.spice] 33] eq [string map {seed=1 seed=33} [read_case kept/header_mismatch.spice]]}
} -result 1

foreach {name file sample message} {
    zero      header.spice           0  {sample '0' is not a whole number from 1}
    garbled   header.spice           3x {sample '3x' is not a whole number from 1}
    mismatch  header_mismatch.spice  5  {the header holds mismatch libraries already; run with --samples 0}
    two_seeds header_two_seeds.spice 5  {the header sets the seed on 2 lines, not on one}
    four_libs header_four_libs.spice 5  {the header names 4 of the five corner libraries with mismatch sections}
} {
    test kept-3.$name "$name fails" -body {
        mismatchkept::Header [read_case kept/$file] $sample
    } -returnCodes error -result $message
}

# V_T at 125 C is 34.310 mV; ln(1.1 / 0.9) = 0.20067; one unit's collector
# capacitance 0.59 + 0.3825 + 4.56 x 0.25^0.8 = 2.4767 fF, times 0.2
foreach {name pair offset capacitance} {
    ifp_larger {{X1 ifp} {X3 ifn}} 6.8850 0.49535
    ifn_larger {{X1 ifn} {X3 ifp}} -6.8850 -0.49535
} {
    test kept-4.$name "offset and capacitance difference from the areas, $name" -body {
        lassign [mismatchkept::Pair [read_case kept/areas.log] $pair 125] mv ff
        list [off $mv $offset 1e-3] [off $ff $capacitance 1e-4]
    } -result {{} {}}
}

foreach {name file message} {
    garbled areas_garbled.log {area '0.9x' of q.xdut.x1.qnpn13g2 is not a positive number}
    short   areas_short.log   {the areas deck shows no area for q.xdut.x3.qnpn13g2}
} {
    test kept-4.$name "a $name areas log fails" -body {
        mismatchkept::Pair [read_case kept/$file] {{X1 ifp} {X3 ifn}} 125
    } -returnCodes error -result $message
}

test kept-4.one_side {a pair with units on one side only fails} -body {
    mismatchkept::Pair [read_case kept/areas.log] {{X1 ifp} {X3 ifp}} 125
} -returnCodes error -result {the IF pair has no unit on one side}

# hand values of both paths: 2 x 1 mV over 100 mV is -33.98 dB, less the
# 0.454 dB of compression; 3.2659e-3 of the wanted sideband over 5.85 fF is
# 5.5828e-4 a fF, -65.063 dBc, and 8 fF add 18.062 dB
foreach {name arguments offset capacitance} {
    one_each  {1.0 1.0}   -34.433 -65.063
    signs     {-1.0 -8.0} -34.433 -47.001
    zero      {0 0}       -300.0  -300.0
} {
    test kept-5.$name "both paths by hand, $name" -body {
        lassign [mismatchkept::predict {*}$arguments] a b
        list [off $a $offset 2e-3] [off $b $capacitance 2e-3]
    } -result {{} {}}
}

test kept-5.garbled {a garbled capacitance fails} -body {
    mismatchkept::predict 1.0 8x
} -returnCodes error -result {capacitance '8x' is not a number}

test kept-6.1 {samples of the runs in sample order, with both hand values} -body {
    lmap line [mismatchkept::Samples [file join $cases kept runs]] {
        lmap value [lrange $line 0 6] {format %.2f $value}
    }
} -result {{3.00 1.00 0.50 -34.43 -71.08 -34.00 -34.20} {12.00 0.01 -8.00 -74.43 -47.00 -46.00 -46.50}}

test kept-6.missing {a run without one group's figure fails} -body {
    mismatchkept::Samples [file join $cases kept runs_missing]
} -returnCodes error -match glob -result {*lo_quad_dbc*}

test kept-6.none {a folder without runs fails} -body {
    mismatchkept::Samples [file join $cases kept]
} -returnCodes error -result "no mismatch_kept runs in [file join $cases kept]"

# each path is judged where it leads the other by the most, whichever
# order the samples come in
foreach {name order} {rising {0 1} falling {1 0}} {
    test kept-7.$name "the sample where each path leads most, $name" -body {
        set lines [mismatchkept::Samples [file join $cases kept runs]]
        set model [mismatchkept::model [lmap index $order {lindex $lines $index}]]
        lmap entry $model {lassign $entry path sample lead hand run difference; list $path $sample [format %.2f $lead] [format %.2f $difference]}
    } -result {{offset 3 36.65 0.23} {capacitance 12 27.43 0.50}}
}

test kept-7.no_lead {a path that leads no sample has a negative lead} -body {
    set lines [lrange [mismatchkept::Samples [file join $cases kept runs]] 0 0]
    lappend lines [lreplace [lindex $lines 0] 0 0 4]
    lmap entry [mismatchkept::model $lines] {format %.2f [lindex $entry 2]}
} -result {36.65 -36.65}

test kept-7.limit {3 dB either way is within, 3.01 dB outside} -body {
    lmap difference {3.0 -3.0 3.01 -3.01} {mismatchkept::verdict $difference}
} -result {within within outside outside}

test kept-7.garbled {a garbled difference fails} -body {
    mismatchkept::verdict 3dB
} -returnCodes error -result {difference '3dB' is not a number}

test kept-7.one {one sample fails} -body {
    mismatchkept::model [lrange [mismatchkept::Samples [file join $cases kept runs]] 0 0]
} -returnCodes error -result {the hand model needs at least 2 samples}

file delete -force $scratch

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

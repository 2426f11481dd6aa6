#!/usr/bin/env tclsh

# IF transconductor candidates (design review F1). The command copies the
# netlist with the IF pair and its degeneration redrawn for one candidate
# and runs one deck on the copy:
#   signoff sim signoff/mixer.toml candidate_offset --schematic --corner slow --samples 40 --at units=128
#   signoff sim signoff/mixer.toml candidate_offset --schematic --corner slow --samples 40 --at area=400
# The benches candidate_offset, candidate_feedthrough, candidate_conversion
# and candidate_compression run this script with offset, feedthrough,
# conversion or compression.

set here [file dirname [file normalize [info script]]]
source [file join $here quad_area.tcl]
source [file join $here mismatch.tcl]
source [file join [file dirname $here] mixer conversion.tcl]
source [file join [file dirname $here] mixer compression.tcl]

namespace eval transconductor {
    variable root [file dirname [file dirname $here]]

    # compression of the wanted sideband at the rated drive, which lowers
    # the LO against it (design review R5)
    variable compression_db 0.454

    # npn13G2: units a side. sg13_lv_nmos: one device a side, w and l in um
    # and 10 um fingers. The last field is the degeneration, rppd units of
    # 2 x 4 um in parallel a side: 20 as drawn for every npn13G2 pair, whose
    # gm follows its current alone. Each NMOS pair takes as many as bring its
    # G_m to the npn13G2 pair's 23 mS at typical, from its own gm of 30.1,
    # 35.9 and 41.1 mS at 1.63 mA (one device, V_DS 0.4 V, typical).
    variable candidates {
        npn64   {npn 64 20}
        npn128  {npn 128 20}
        npn192  {npn 192 20}
        npn256  {npn 256 20}
        nmos200 {nmos {670 0.3 67} 54}
        nmos400 {nmos {1330 0.3 133} 35}
        nmos800 {nmos {2670 0.3 267} 29}
    }
    variable modes {offset feedthrough conversion compression}

    # sg13_lv_nmos pair of nmos400 with an sg13_lv_nmos cascode on each
    # drain, w l and fingers of pair and cascode, and the degeneration of
    # nmos400. The cascode gates sit on CASC, one core current through an
    # rppd of w=1u and the length that the candidate names (cascodeL, L in
    # um) above a diode-connected npn13G2, decoupled by a cap_cmim
    variable cascode {cascode {1330 0.3 133 330 0.3 33} 35}
}

# kind, size and degeneration of candidate NAME
proc transconductor::Lookup {name} {
    variable candidates
    variable cascode
    if {[regexp {^cascode([0-9]+)$} $name - length] && $length > 0} {
        return [linsert $cascode end $length]
    }
    if {![dict exists $candidates $name]} {
        error "unknown candidate '$name' (known: [join [dict keys $candidates] {, }], cascodeL)"
    }
    dict get $candidates $name
}

# the netlist with the pair and the degeneration of candidate NAME
proc transconductor::Netlist {text name} {
    lassign [Lookup $name] kind size degeneration length
    set lines [split $text \n]

    # pair: sense sources in series with both collectors or drains
    lassign [mixbench::subcircuit $lines hbt_pair] start stop
    set ports [lrange [regexp -all -inline {\S+} [lindex $lines $start]] 2 end]
    if {[string toupper $ports] ne "CA CB BA BB EA EB VSS"} {
        error "hbt_pair has ports '$ports', not CA CB BA BB EA EB VSS"
    }
    set body [list "VSENSEA CA CAI 0" "VSENSEB CB CBI 0"]
    if {$kind eq "npn"} {
        foreach side {A B} {
            for {set unit 1} {$unit <= $size} {incr unit} {
                lappend body "XQ${side}_$unit C${side}I B$side E$side VSS npn13G2 Nx=1 le=0.9u we=0.07u"
            }
        }
    } elseif {$kind eq "nmos"} {
        lassign $size width length fingers
        foreach side {A B} {
            lappend body "XM$side C${side}I B$side E$side VSS sg13_lv_nmos w=${width}u l=${length}u ng=$fingers"
        }
    } else {
        lassign $size width channel fingers cascodeWidth cascodeChannel cascodeFingers
        foreach side {A B} {
            lappend body "XM$side D$side B$side E$side VSS sg13_lv_nmos w=${width}u l=${channel}u ng=$fingers" \
                "XMC$side C${side}I CASC D$side VSS sg13_lv_nmos w=${cascodeWidth}u l=${cascodeChannel}u ng=$cascodeFingers"
        }
    }
    set lines [lreplace $lines [expr {$start + 1}] [expr {$stop - 1}] {*}$body]
    if {$kind eq "cascode"} {
        set lines [Cascode $lines $start $length]
    }

    # degeneration: the drawn unit, as many in parallel as the candidate takes
    lassign [mixbench::subcircuit $lines rppd_array_degen] start stop
    set units {}
    set dummies {}
    for {set index [expr {$start + 1}]} {$index < $stop} {incr index} {
        set line [lindex $lines $index]
        if {[regexp -nocase {^XR([12])_\d+\s+(\S+)\s+(\S+)\s+(\S+)\s+rppd\s+(.*)$} $line - number a b bulk sizes]} {
            dict set units $number [list $a $b $bulk $sizes]
        } elseif {[regexp -nocase {^XD\d+\s} $line]} {
            lappend dummies $line
        } else {
            error "rppd_array_degen line '$line' is neither a unit nor a dummy"
        }
    }
    if {[lsort [dict keys $units]] ne {1 2}} {
        error "rppd_array_degen has no units of two resistors"
    }
    set body {}
    foreach number {1 2} {
        lassign [dict get $units $number] a b bulk sizes
        for {set unit 1} {$unit <= $degeneration} {incr unit} {
            lappend body "XR${number}_$unit $a $b $bulk rppd $sizes"
        }
    }
    set lines [lreplace $lines [expr {$start + 1}] [expr {$stop - 1}] {*}$body {*}$dummies]
    return [join $lines \n]
}

# the cascode gate port on the pair and its bias in the mixer: a core
# current through an rppd of LENGTH um above a diode-connected npn13G2
proc transconductor::Cascode {lines start length} {
    lset lines $start "[lindex $lines $start] CASC"
    lassign [mixbench::subcircuit $lines mixer] first last
    set found 0
    for {set index [expr {$first + 1}]} {$index < $last} {incr index} {
        set words [regexp -all -inline {\S+} [lindex $lines $index]]
        if {[string tolower [lindex $words end]] eq "hbt_pair"} {
            lset lines $index [join [linsert $words end-1 CASC] " "]
            set lines [linsert $lines [expr {$index + 1}] \
                "XMCASC CASC CORE_P VCC VCC sg13_hv_pmos w=10u l=4u" \
                "XRCASC CASC CASC_D VSS rppd w=1u l=${length}u b=0" \
                "XQCASC CASC_D CASC_D VSS VSS npn13G2 Nx=1 le=0.9u we=0.07u" \
                "XCCASC CASC VSS cap_cmim w=20u l=20u"]
            incr found
            break
        }
    }
    if {!$found} {
        error "the subcircuit mixer holds no hbt_pair instance"
    }
    return $lines
}

# the candidate that --at names: units=N for an npn13G2 pair of N units a
# side, area=A for an sg13_lv_nmos pair of A um2 a side
proc transconductor::candidate {} {
    global env
    set given {}
    foreach {parameter kind} {SIGNOFF_UNITS npn SIGNOFF_AREA nmos SIGNOFF_CASCODE cascode} {
        if {[info exists env($parameter)]} {
            set value $env($parameter)
            if {![string is double -strict $value] || $value != round($value) || $value <= 0} {
                error "$parameter '$value' is not a positive whole number"
            }
            lappend given $kind[expr {int(round($value))}]
        }
    }
    if {[llength $given] != 1} {
        error "run with one of --at units=N, --at area=A or --at cascode=L"
    }
    return [lindex $given 0]
}

# a study deck for a cascode candidate: the offset deck also echoes the
# rest V_DS of pair and cascode (side A) and CASC, and the capacitance deck
# holds the cascode gates at 1.33 V, CASC at typical
proc transconductor::CascodeDeck {text deck} {
    if {$deck eq "candidate_offset"} {
        set lines {
            "let pair_vds_v = v(xdut.xpair.da)[0] - v(xdut.ep)[0]"
            "let cascode_vds_v = v(xdut.qep)[0] - v(xdut.xpair.da)[0]"
            "let casc_v = v(xdut.casc)[0]"
            {echo "pair_vds_v = $&pair_vds_v"}
            {echo "cascode_vds_v = $&cascode_vds_v"}
            {echo "casc_v = $&casc_v"}
        }
        set at [string first "\n.endc" $text]
        set count [expr {$at >= 0}]
        set copy [string replace $text $at $at "\n[join $lines \n]\n"]
    } else {
        set count [regsub {\nxpair qea qeb ba bb ea eb 0 hbt_pair} $text "\nxpair qea qeb ba bb ea eb 0 casc hbt_pair\nvcasc casc 0 1.33" copy]
    }
    if {$count != 1} {
        error "$deck: no place for the cascode's lines"
    }
    return $copy
}

# the figures that a deck echoes as "name = number"
proc transconductor::Echoed {path names} {
    set text [mixbench::readText $path]
    set figures {}
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\$" $text - value]} {
            error "[file tail $path]: no figure $name"
        }
        # nan and inf pass as doubles; a figure must be a finite number
        if {![string is double -strict $value] || [catch {expr {abs($value) > 1e300}} large] || $large} {
            error "[file tail $path]: $name '$value' is not a number"
        }
        lappend figures $name $value
    }
    return $figures
}

# ngspice's analysis time of every analysis in a log, added up
proc transconductor::Analysis {path} {
    set total 0.0
    set found 0
    foreach {- seconds} [regexp -all -inline -line {^Total analysis time \(seconds\) = (\S+)$} [mixbench::readText $path]] {
        set total [expr {$total + $seconds}]
        incr found
    }
    if {!$found} {
        error "[file tail $path]: no analysis time"
    }
    return $total
}

# input-referred offset sigma in mV by hand, from the kit's mismatch
# parameters: 10 % of area for each npn13G2 unit, 3.9 mV um over the root
# of the gate area for sg13_lv_nmos; the degeneration adds I R_E times the
# resistors' 0.181 % at 20 units a side (library reference, rppd_array),
# which falls with the root of the unit count
proc transconductor::hand {name temperature current} {
    if {[catch {Lookup $name} found]} {
        error "unknown candidate '$name'"
    }
    foreach {label value} [list temperature $temperature current $current] {
        if {![string is double -strict $value] || [catch {expr {abs($value) > 1e300}} large] || $large} {
            error "$label '$value' is not a number"
        }
    }
    lassign $found kind size degeneration
    if {$kind eq "npn"} {
        set thermal [expr {8.617333e-5 * ($temperature + 273.15)}]
        set device [expr {$thermal * 0.1 * sqrt(2.0 / $size)}]
    } else {
        lassign $size width length
        set device [expr {3.9e-3 * sqrt(2.0 / ($width * $length))}]
    }
    set resistance [expr {27.6 * 20.0 / $degeneration}]
    set resistor [expr {$current / 2.0 * $resistance * 0.00181 * sqrt(20.0 / $degeneration)}]
    expr {1e3 * hypot($device, $resistor)}
}

# the runs of BENCH under the copies of signoff sim's spec folders given: a
# dict of {candidate corner} and sample figures NAMES. A run of the block as
# drawn, with no --at, is the candidate "present". A sample whose operating
# point was not found has no figures and is kept empty, so that the
# summaries name it.
proc transconductor::Samples {folders {bench candidate_offset} {names {pair_offset_mv pair_current_ma lo_predicted_dbc}}} {
    set runs {}
    foreach folder $folders {
        set path [file join $folder $bench]
        if {![file isdirectory $path]} {
            error "no $bench runs in $folder"
        }
        foreach run [lsort [glob -nocomplain -directory $path -types d *]] {
            # the run without mismatch sits beside the samples
            if {[regexp {^[a-z]+(?:_[a-z]+)*(?:_(?:units|area|group|fix|cascode)_[0-9]+(?:\.0)?)?$} [file tail $run]]} {
                continue
            }
            if {![regexp {^(\w+?)(?:_(units|area|group|fix|cascode)_([0-9]+)(?:\.0)?)?_sample_([0-9]+)$} [file tail $run] - corner parameter value sample]} {
                error "run folder [file tail $run] is not CORNER_sample_K, CORNER_units_N_sample_K, CORNER_area_A_sample_K, CORNER_group_G_sample_K, CORNER_fix_F_sample_K or CORNER_cascode_L_sample_K"
            }
            if {$parameter eq ""} {
                set name present
            } else {
                set name [dict get {units npn area nmos group group fix fix cascode cascode} $parameter]$value
            }
            set log [file join $run command.log]
            if {![file exists $log]} {
                set log [file join $run post.log]
            }
            if {[catch {mismatch::figures $log $names} figures]} {
                set figures {}
            }
            dict set runs [list $name $corner] [scan $sample %d] $figures
        }
    }
    if {![dict size $runs]} {
        error "no $bench runs in [join $folders {, }]"
    }
    return $runs
}

# one line a candidate and corner of feedthrough runs: samples with
# figures, the worst LO feedthrough and its sample, its mean and sigma, the
# samples over -30 dBc, the largest V_CE and its sample, the largest V_BC of
# the quad and of the pair, the samples that have no figures, and the mean
# and sigma of the samples' largest V_CE
proc transconductor::feedthroughs {folders bench} {
    set lines {}
    dict for {key samples} [Samples $folders $bench {lo_feedthrough_dbc vce_max_v vbc_quad_max_v vbc_pair_max_v}] {
        set figures {}
        set failed {}
        dict for {sample values} $samples {
            if {$values eq {}} {
                lappend failed $sample
                continue
            }
            dict for {name value} $values {
                dict set figures $name $sample $value
            }
        }
        if {[llength [dict keys $samples]] - [llength $failed] < 2} {
            error "fewer than 2 samples of [join $key { at }] have figures"
        }
        set lo [mismatch::stats [dict get $figures lo_feedthrough_dbc]]
        set over 0
        foreach value [dict values [dict get $figures lo_feedthrough_dbc]] {
            if {$value > -30.0} { incr over }
        }
        set vce [mismatch::stats [dict get $figures vce_max_v]]
        set quad [mismatch::stats [dict get $figures vbc_quad_max_v]]
        set pair [mismatch::stats [dict get $figures vbc_pair_max_v]]
        lappend lines [list {*}$key [expr {[dict size $samples] - [llength $failed]}] \
            [dict get $lo worst] [dict get $lo at] [dict get $lo mean] [dict get $lo sd] $over \
            [dict get $vce worst] [dict get $vce at] [dict get $quad worst] [dict get $pair worst] [lsort -integer $failed] \
            [dict get $vce mean] [dict get $vce sd]]
    }
    return $lines
}

# one line a candidate and corner: samples with figures, offset sigma
# simulated and by hand, their ratio, the largest offset and the worst and
# mean predicted LO, and the samples that have no figures
proc transconductor::summary {folders temperatures} {
    set lines {}
    dict for {key samples} [Samples $folders] {
        lassign $key name corner
        if {![dict exists $temperatures $corner]} {
            error "no temperature for corner $corner"
        }
        set offsets {}
        set magnitudes {}
        set feedthroughs {}
        set failed {}
        set current 0.0
        dict for {sample figures} $samples {
            if {$figures eq {}} {
                lappend failed $sample
                continue
            }
            dict set offsets $sample [dict get $figures pair_offset_mv]
            dict set magnitudes $sample [expr {abs([dict get $figures pair_offset_mv])}]
            dict set feedthroughs $sample [dict get $figures lo_predicted_dbc]
            set current [expr {$current + 1e-3 * [dict get $figures pair_current_ma]}]
        }
        set count [dict size $offsets]
        if {$count < 2} {
            error "fewer than 2 samples of $name at $corner have figures"
        }
        set spread [mismatch::stats $offsets]
        set largest [mismatch::stats $magnitudes]
        set lo [mismatch::stats $feedthroughs]
        set byHand [hand $name [dict get $temperatures $corner] [expr {$current / $count}]]
        lappend lines [list $name $corner $count [dict get $spread sd] $byHand \
            [expr {[dict get $spread sd] / $byHand}] [dict get $largest worst] [dict get $largest at] \
            [dict get $lo worst] [dict get $lo mean] [lsort -integer $failed]]
    }
    return $lines
}

# the hand check of the summary: at typical and slow the simulated sigma
# lies within 20 % of the hand value; passed and failed lines
proc transconductor::judged {lines} {
    set passed 0
    set failed 0
    foreach line $lines {
        lassign $line - corner - - - ratio
        if {$corner ni {typical slow}} continue
        if {abs($ratio - 1.0) > 0.2} {
            incr failed
        } else {
            incr passed
        }
    }
    list $passed $failed
}

proc transconductor::run {mode folder} {
    global env
    variable root
    variable modes
    variable compression_db
    if {$mode ni $modes} {
        error "mode '$mode' is not one of [join $modes {, }]"
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file isfile $env($name)]} {
            error "$name does not name a file"
        }
    }
    set name [candidate]
    set netlist [file join $folder candidate_cells.spice]
    mixbench::writeText $netlist [Netlist [mixbench::readText $env(SIGNOFF_NETLIST)] $name]

    if {$mode eq "offset"} {
        set figures {}
        set retried 0
        set offsetNames {pair_offset_mv pair_gm_ms pair_current_ma}
        if {[string match cascode* $name]} {
            lappend offsetNames pair_vds_v cascode_vds_v casc_v
        }
        foreach {deck names} [list candidate_offset $offsetNames candidate_caps {pair_input_ff pair_output_ff}] {
            set text [mixbench::readText [file join $root bench study $deck.cir]]
            if {[string match cascode* $name]} {
                set text [CascodeDeck $text $deck]
            }
            set path [file join $folder $deck.sp]
            mixbench::writeText $path [mixbench::deck $text $env(SIGNOFF_HEADER) $netlist $deck]
            # with KLU some samples at slow find no operating point, which
            # ngspice's own sparse solver finds; it is tried second because
            # it took minutes for an operating point at typical
            if {[catch {
                mixbench::spice $folder $path $deck.log
                Echoed [file join $folder $deck.log] $names
            } read]} {
                set sparse [file join $folder $deck.sparse.sp]
                mixbench::writeText $sparse [string map [list "\n.include $netlist\n" "\n.include $netlist\n.options sparse\n"] [mixbench::readText $path]]
                mixbench::spice $folder $sparse $deck.log
                set read [Echoed [file join $folder $deck.log] $names]
                incr retried
            }
            lappend figures {*}$read
        }
        lappend figures lo_predicted_dbc [mismatch::fromOffset [dict get $figures pair_offset_mv] $compression_db] \
            sparse_retries $retried
        return $figures
    }

    set text [mixbench::readText [file join $root bench mixer $mode.cir]]
    set path [file join $folder $mode.sp]
    mixbench::writeText $path [mixbench::deck $text $env(SIGNOFF_HEADER) $netlist "the $mode deck"]
    mixbench::spice $folder $path $mode.log
    set figures [${mode}::measure $folder]
    lappend figures analysis_s [Analysis [file join $folder $mode.log]]
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "feedthroughs" && $argc > 2} {
        if {[catch {transconductor::feedthroughs [lrange $argv 2 end] [lindex $argv 1]} lines]} {
            puts stderr "transconductor: $lines"
            exit 1
        }
        puts "candidate corner samples worst_lo_dbc at mean_lo_dbc sigma_db over_30 vce_max_v at vbc_quad_max_v vbc_pair_max_v no_operating_point vce_mean_v vce_sigma_mv"
        set unsolved 0
        foreach line $lines {
            lassign $line name corner count worst at mean sigma over vce vceAt quad pair missing vceMean vceSigma
            puts [format "%s %s %d %.2f %d %.2f %.2f %d %.4f %d %.4f %.4f %s %.4f %.1f" $name $corner $count $worst $at $mean $sigma \
                $over $vce $vceAt $quad $pair [expr {$missing eq {} ? "-" : [join $missing ,]}] $vceMean [expr {1e3 * $vceSigma}]]
            incr unsolved [llength $missing]
        }
        puts "samples without an operating point: $unsolved"
        exit [expr {$unsolved > 0}]
    }
    if {[lindex $argv 0] eq "summary" && $argc > 1} {
        # the locked corners' temperatures
        set temperatures {typical 27 slow 125 fast -40 cold_high -40}
        if {[catch {transconductor::summary [lrange $argv 1 end] $temperatures} lines]} {
            puts stderr "transconductor: $lines"
            exit 1
        }
        puts "candidate corner samples sigma_mv hand_mv ratio largest_mv at worst_lo_dbc mean_lo_dbc no_operating_point"
        set unsolved 0
        foreach line $lines {
            lassign $line name corner count sigma byHand ratio largest at worst mean missing
            puts [format "%s %s %d %.4f %.4f %.3f %.4f %d %.2f %.2f %s" $name $corner $count $sigma $byHand $ratio \
                $largest $at $worst $mean [expr {$missing eq {} ? "-" : [join $missing ,]}]]
            incr unsolved [llength $missing]
        }
        lassign [transconductor::judged $lines] passed failed
        puts "hand check: $passed passed, $failed failed (typical and slow within 20 %)"
        puts "samples without an operating point: $unsolved"
        exit [expr {$failed > 0 || $unsolved > 0}]
    }
    if {$argc != 1} {
        puts stderr "usage: tclsh bench/study/transconductor.tcl offset|feedthrough|conversion|compression"
        puts stderr "       tclsh bench/study/transconductor.tcl summary FOLDER..."
        puts stderr "       tclsh bench/study/transconductor.tcl feedthroughs BENCH FOLDER..."
        exit 2
    }
    mixbench::main candidate_[lindex $argv 0] [list transconductor::run [lindex $argv 0]]
}

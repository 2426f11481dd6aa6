#!/usr/bin/env tclsh

# Mismatch of one group of devices at a time on the extracted mixer, with
# every device keeping the draw that it takes in the full sample (design
# review L3). For one sample, the command runs the feedthrough deck on a
# copy of the extracted netlist for each group in turn, with the mismatch
# of every kit device outside the group switched off:
#   signoff sim signoff/mixer.toml mismatch_kept --corner slow --samples 0 --at sample=17,33
# The kit's agauss takes (mm_ok != 1 ? 0 : 1) as its third argument, so a
# device can switch its mismatch off but not scale it, and ngspice then
# draws no number for it. Each switched device is therefore preceded by a
# twin with every terminal on VSS, which draws the numbers that the device
# drew in the full sample, so every later device keeps its own. signoff sim
# takes one --at parameter and no single sample, so the command is run
# without mismatch and makes the sample's header itself: the kit's
# mismatch sections of the MOS, resistor, capacitor and HBT libraries and
# the seed, which signoff sets to N for sample N. cap_cmim sets mm_ok inside
# its own body and keeps its mismatch in every group.

source [file join [file dirname [file dirname [file normalize [info script]]]] mixer feedthrough.tcl]
source [file join [file dirname [file normalize [info script]]] mismatch.tcl]

namespace eval mismatchkept {
    # group number and name; 0 keeps every device's mismatch and 11 none
    variable groups {
        0 all
        1 pair
        2 degeneration
        3 quad
        4 loads
        5 termination
        6 tail
        7 bias_npn
        8 bias_hv_mos
        9 bias_rppd
        10 bias_lv_nmos
        11 none
    }
    variable models {npn13g2 rppd sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos}

    # collector capacitance of one npn13G2 unit (Nx=1) on its collector:
    # the kit's cbco, cjc and cjcp at zero bias for Nx=1, each scaled by
    # the unit's area factor
    variable collector_ff [expr {2.36 * 0.25 + 1.53 * 0.25 + 4.56 * pow(0.25, 0.8)}]

    # LO of the capacitance path a femtofarad of QEP against QEN, as a
    # fraction of the wanted sideband: -49.72 dBc over the 5.85 fF null of
    # the paths study at slow (doc/mixer.rst, LO feedthrough paths)
    variable sensitivity [expr {pow(10.0, -49.72 / 20.0) / 5.85}]

    # compression of the wanted sideband at the rated drive (design review R5)
    variable compression_db 0.454
}

proc mismatchkept::name {number} {
    variable groups
    if {[string is double -strict $number] && $number == round($number)} {
        set number [expr {int(round($number))}]
    }
    if {![dict exists $groups $number]} {
        set known {}
        foreach {index name} $groups {
            lappend known "$index $name"
        }
        error "group '$number' is not one of [join $known {, }]"
    }
    dict get $groups $number
}

# the group of a kit device from its model and its nodes, lower case
proc mismatchkept::Group {model nodes} {
    lassign $nodes first second third
    switch -- $model {
        npn13g2 {
            if {$second in {ifp ifn}} {
                return pair
            }
            if {$third in {qep qen} && $first in {outp outn}} {
                return quad
            }
            return bias_npn
        }
        rppd {
            if {$first in {ep en} || $second in {ep en}} {
                return degeneration
            }
            if {"load" in [list $first $second] && ($first in {outp outn} || $second in {outp outn})} {
                return loads
            }
            if {$first in {lop lon} || $second in {lop lon}} {
                return termination
            }
            return bias_rppd
        }
        sg13_lv_nmos {
            if {$second eq "tail_ref"} {
                return tail
            }
            return bias_lv_nmos
        }
        default {
            return bias_hv_mos
        }
    }
}

# the netlist TEXT with every kit device outside group NUMBER switched off
# behind a twin; returns the copy, the devices kept and switched, and the
# pair units of each side as lists of {instance side}
proc mismatchkept::Netlist {text number} {
    variable models
    set group [name $number]
    lassign [mixbench::subcircuit [split $text \n] mixer] start stop
    set lines {}
    set kept 0
    set switched 0
    set pair {}
    set index 0
    foreach line [split $text \n] {
        if {$index > $start && $index < $stop && [regexp {^([Xx]\S+)\s} $line - instance]} {
            set words [regexp -all -inline {\S+} $line]
            set positional [lsearch -all -inline -not -regexp [lrange $words 1 end] {=}]
            set model [string tolower [lindex $positional end]]
            if {$model in $models} {
                set nodes [string tolower [lrange $positional 0 end-1]]
                set member [Group $model $nodes]
                if {$member eq "pair"} {
                    lappend pair [list $instance [lindex $nodes 1]]
                }
                if {$group eq "all" || $member eq $group} {
                    incr kept
                } else {
                    set twin [list XTWIN_$instance]
                    foreach node [lrange $positional 0 end-1] {
                        lappend twin VSS
                    }
                    lappend twin {*}[lrange $words [expr {[llength $positional] + 1}] end]
                    set twin [linsert $twin [llength $positional] [lindex $positional end]]
                    lappend lines [join $twin " "]
                    append line " mm_ok=0"
                    incr switched
                }
            }
        }
        lappend lines $line
        incr index
    }
    if {$kept + $switched == 0} {
        error "no kit device in the subcircuit mixer"
    }
    if {[llength $pair] == 0} {
        error "no IF pair unit (npn13G2 with its base on IFP or IFN) in the subcircuit mixer"
    }
    list [join $lines \n] $kept $switched $pair
}

# the header TEXT of a run without mismatch, made the header of SAMPLE
proc mismatchkept::Header {text sample} {
    if {![string is integer -strict $sample] || $sample < 1} {
        error "sample '$sample' is not a whole number from 1"
    }
    if {[regexp -line {^\.lib\s.*_mismatch\s*$} $text]} {
        error "the header holds mismatch libraries already; run with --samples 0"
    }
    set lines {}
    set sections 0
    set seeds 0
    foreach line [split $text \n] {
        if {[regexp {^(\.lib\s+\S*corner(?:MOSlv|MOShv|RES|CAP|HBT)\.lib\s+)(\S+)\s*$} $line - head section]} {
            set line "$head${section}_mismatch"
            incr sections
        } elseif {[regexp {^(\.option\s+.*\mseed=)\d+(.*)$} $line - head tail]} {
            set line "$head$sample$tail"
            incr seeds
        }
        lappend lines $line
    }
    if {$sections != 5} {
        error "the header names $sections of the five corner libraries with mismatch sections"
    }
    if {$seeds != 1} {
        error "the header sets the seed on $seeds lines, not on one"
    }
    join $lines \n
}

# offset and collector capacitance difference of the IF pair from the area
# factors that the log of the areas deck shows, for units PAIR; the offset
# is V_T ln of the IFP side's area over the IFN side's
proc mismatchkept::Pair {log pair temperature} {
    variable collector_ff
    set areas {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*device\s+(\S+)} $line - device]} {
            set current [string tolower $device]
        } elseif {[regexp -nocase {^\s*area\s+(\S+)} $line - value] && [info exists current]} {
            dict set areas $current $value
        }
    }
    set sums {ifp 0.0 ifn 0.0}
    foreach unit $pair {
        lassign $unit instance side
        set key [string tolower "q.xdut.$instance.qnpn13g2"]
        if {![dict exists $areas $key]} {
            error "the areas deck shows no area for $key"
        }
        set value [dict get $areas $key]
        if {![string is double -strict $value] || $value <= 0} {
            error "area '$value' of $key is not a positive number"
        }
        dict set sums $side [expr {[dict get $sums $side] + $value}]
    }
    set thermal [expr {1.380649e-23 * ($temperature + 273.15) / 1.602176634e-19}]
    set ifp [dict get $sums ifp]
    set ifn [dict get $sums ifn]
    if {$ifp <= 0 || $ifn <= 0} {
        error "the IF pair has no unit on one side"
    }
    list [expr {1e3 * $thermal * log($ifp / $ifn)}] [expr {$collector_ff * ($ifp - $ifn)}]
}

# the feedthrough deck on the copy of group NUMBER in its own folder, with
# the pair's offset and capacitance difference from its area factors
proc mismatchkept::RunGroup {folder header text number temperature} {
    set folder [file join $folder group_$number]
    file mkdir $folder
    lassign [Netlist [mixbench::readText $::env(SIGNOFF_NETLIST)] $number] copy kept switched pair

    # a sample whose operating point KLU does not find is run again with
    # ngspice's own sparse solver before it counts as failed
    set retried 0
    set ::env(SIGNOFF_HEADER) $header
    if {[catch {feedthrough::runCopy $folder kept $copy} figures]} {
        set sparse [file join $folder sparse.spice]
        mixbench::writeText $sparse "$text\n.options sparse\n"
        set ::env(SIGNOFF_HEADER) $sparse
        set figures [feedthrough::runCopy $folder kept $copy]
        set retried 1
    }

    set ports [lrange [regexp -all -inline {\S+} [lindex [split $copy \n] [lindex [mixbench::subcircuit [split $copy \n] mixer] 0]]] 2 end]
    set deck [list "areas of the IF pair units" ".include $header" ".include [file join $folder kept_cells.spice]" \
        "xdut [string map {vss 0} [string tolower $ports]] mixer" ".control"]
    foreach unit $pair {
        lappend deck "show q.xdut.[string tolower [lindex $unit 0]].qnpn13g2 : area"
    }
    # quit ends the batch run before ngspice looks for an analysis
    lappend deck quit ".endc" ".end"
    mixbench::writeText [file join $folder areas.sp] [join $deck \n]
    mixbench::spice $folder areas.sp areas.log
    lassign [Pair [mixbench::readText [file join $folder areas.log]] $pair $temperature] offset capacitance
    list [dict get $figures lo_feedthrough_dbc] [dict get $figures gain_db] $offset $capacitance $retried $kept
}

proc mismatchkept::run {folder} {
    global env
    variable groups
    set sample [feedthrough::studyValue sample]
    set text [Header [mixbench::readText $env(SIGNOFF_HEADER)] $sample]
    set header [file join $folder header.spice]
    mixbench::writeText $header $text

    set figures {}
    set retries 0
    foreach {number name} $groups {
        lassign [RunGroup $folder $header $text $number $env(SIGNOFF_TEMP)] lo gain offset capacitance retried kept
        lappend figures lo_${name}_dbc $lo gain_${name}_db $gain
        dict set offsets $name $offset
        dict set capacitances $name $capacitance
        incr retries $retried
    }

    # the pair alone must show the draws of the full sample: the twins kept
    # the sequence of numbers in front of every pair unit
    if {[dict get $offsets pair] != [dict get $offsets all] || [dict get $capacitances pair] != [dict get $capacitances all]} {
        error [format "the pair's area factors differ between the full sample (%.6g mV) and the pair alone (%.6g mV)" \
            [dict get $offsets all] [dict get $offsets pair]]
    }
    lappend figures pair_offset_mv [dict get $offsets all] pair_delta_c_ff [dict get $capacitances all] sparse_retries $retries
    return $figures
}

# the hand values of both paths in dBc for an offset in mV and a
# capacitance difference in fF: the offset path 2 V_os / V_IF less the
# compression, the capacitance path the sensitivity times the difference
proc mismatchkept::predict {offsetMv capacitanceFf} {
    variable sensitivity
    variable compression_db
    if {![string is double -strict $capacitanceFf] || [catch {expr {abs($capacitanceFf) > 1e300}} large] || $large} {
        error "capacitance '$capacitanceFf' is not a number"
    }
    set offset [mismatch::fromOffset $offsetMv $compression_db]
    set capacitance [expr {abs($capacitanceFf) > 0 ? 20.0 * log10($sensitivity * abs($capacitanceFf)) : -300.0}]
    list $offset $capacitance
}

# one line a sample of the runs under FOLDER (a copy of signoff sim's spec
# folder): sample, offset, capacitance difference, both hand values, and
# the LO of every group
proc mismatchkept::Samples {folder} {
    variable groups
    set path [file join $folder mismatch_kept]
    set runs [lsort [glob -nocomplain -directory $path -types d *_sample_*]]
    if {![llength $runs]} {
        error "no mismatch_kept runs in $folder"
    }
    set names {pair_offset_mv pair_delta_c_ff}
    foreach {number name} $groups {
        lappend names lo_${name}_dbc
    }
    set lines {}
    foreach run $runs {
        if {![regexp {_sample_([0-9]+)(?:\.0)?$} [file tail $run] - sample]} {
            error "run folder [file tail $run] is not CORNER_sample_K"
        }
        set figures [mismatch::figures [file join $run command.log] $names]
        set line [list [scan $sample %d] [dict get $figures pair_offset_mv] [dict get $figures pair_delta_c_ff] \
            {*}[predict [dict get $figures pair_offset_mv] [dict get $figures pair_delta_c_ff]]]
        foreach {number name} $groups {
            lappend line [dict get $figures lo_${name}_dbc]
        }
        lappend lines $line
    }
    lsort -integer -index 0 $lines
}

# the hand model against the runs of the pair alone, at the sample where
# each path leads the other by the most: {path sample lead hand run
# difference} with the lead in dB. A path whose lead is never positive
# leads no sample, so it has no sample to be compared at, and the table
# prints that in place of a verdict
proc mismatchkept::model {lines} {
    if {[llength $lines] < 2} {
        error "the hand model needs at least 2 samples"
    }
    set result {}
    foreach {path sign} {offset 1 capacitance -1} {
        set best {}
        foreach line $lines {
            lassign $line sample - - offset capacitance - pair
            set lead [expr {$sign * ($offset - $capacitance)}]
            if {$best eq {} || $lead > [lindex $best 0]} {
                set hand [expr {$path eq "offset" ? $offset : $capacitance}]
                set best [list $lead $sample $hand $pair]
            }
        }
        lassign $best lead sample hand run
        lappend result [list $path $sample $lead $hand $run [expr {$run - $hand}]]
    }
    return $result
}

# within the 3 dB that the hand model is held to, or outside
proc mismatchkept::verdict {difference} {
    if {![string is double -strict $difference]} {
        error "difference '$difference' is not a number"
    }
    expr {abs($difference) <= 3.0 ? "within" : "outside"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[lindex $argv 0] eq "table" && $argc == 2} {
        if {[catch {
            set lines [mismatchkept::Samples [lindex $argv 1]]
            set model [mismatchkept::model $lines]
        } message]} {
            puts stderr "mismatch_kept: $message"
            exit 1
        }
        set header {sample offset_mv delta_c_ff hand_offset_dbc hand_capacitance_dbc}
        foreach {number name} $mismatchkept::groups {
            lappend header lo_$name
        }
        puts [join $header " "]
        foreach line $lines {
            set values [lassign $line sample]
            puts "$sample [join [lmap value $values {format %.2f $value}] { }]"
        }
        set failed 0
        foreach entry $model {
            lassign $entry path sample lead hand run difference
            if {$lead <= 0} {
                puts [format "hand model, %s path leads no sample: at best %.2f dB under the other path (sample %d), not judged" \
                    $path [expr {-$lead}] $sample]
                continue
            }
            set verdict [mismatchkept::verdict $difference]
            if {$verdict eq "outside"} {
                incr failed
            }
            puts [format "hand model, %s path leads most at sample %d, by %.2f dB: hand %.2f dBc, pair alone %.2f dBc, %+.2f dB, %s 3 dB" \
                $path $sample $lead $hand $run $difference $verdict]
        }
        exit [expr {$failed > 0}]
    }
    if {$argc != 0} {
        puts stderr "usage: tclsh bench/study/mismatch_kept.tcl (under signoff sim)"
        puts stderr "       tclsh bench/study/mismatch_kept.tcl table FOLDER"
        exit 2
    }
    mixbench::main mismatch_kept mismatchkept::run
}

#!/usr/bin/env tclsh

# usage: tclsh bench/study/mismatch.tcl FEEDTHROUGH OFFSET QUAD_AREA CONVERSION [DOC]
#        tclsh bench/study/mismatch.tcl histogram FEEDTHROUGH PNG
# (bench folders of signoff sim at typical: the feedthrough and pair_offset
# benches over the same mismatch samples, the quad_area sweep and the
# conversion bench with no mismatch)
#
# Each sample's LO feedthrough is predicted from the IF pair's
# input-referred offset (fromOffset) and from the quad's area imbalance d,
# as k |d| with k taken from the sweep at area ratios 0.75 and 1.25. The
# sweep is far from linear at larger errors, so only the small ones set k.
# One part leads a sample where its prediction is at least 14 dB over the
# other's, so that the other cannot move the figure by 2 dB in any phase.
# With DOC the table and the two histograms are written there; the
# histogram form draws the LO feedthrough of one folder alone, for the
# sign-off's own run of the feedthrough row. The exit
# code is 1 when a sample that the IF pair leads misses its prediction by
# more than 2 dB.

namespace eval mismatch {
    # rated IF drive, peak differential, in V
    variable drive 0.1
    variable lead_db 14.0
    variable within_db 2.0
}

# the figures NAMES of a log of "name = number" lines; each must be there
# once and be a number
proc mismatch::figures {path names} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read $path"
    }
    set channel [open $path r]
    set text [chan read $channel]
    close $channel
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(\S.*?)\s*$} $line - name value]} {
            continue
        }
        if {$name ni $names} {
            continue
        }
        if {[dict exists $found $name]} {
            error "$path: $name is given twice"
        }
        # nan and inf read as doubles; a figure must be a finite number
        if {![string is double -strict $value] || [catch {expr {abs($value) > 1e300}} large] || $large} {
            error "$path: $name '$value' is not a number"
        }
        dict set found $name $value
    }
    foreach name $names {
        if {![dict exists $found $name]} {
            error "$path: no figure $name"
        }
    }
    return $found
}

# the sample numbers of a bench folder, rising
proc mismatch::samples {folder} {
    if {![file isdirectory $folder]} {
        error "no run folder $folder"
    }
    set numbers {}
    foreach path [glob -nocomplain -directory $folder -types d typical_sample_*] {
        if {[regexp {^typical_sample_([0-9]+)$} [file tail $path] - number]} {
            lappend numbers [scan $number %d]
        }
    }
    if {$numbers eq {}} {
        error "no typical_sample_N folders in $folder"
    }
    lsort -integer $numbers
}

# greatest value and its key, mean and standard deviation (n - 1) of a dict
proc mismatch::stats {values} {
    set count [dict size $values]
    if {$count < 2} {
        error "statistics need at least 2 values, got $count"
    }
    set worst {}
    set worstKey {}
    set sum 0.0
    dict for {key value} $values {
        if {$worst eq {} || $value > $worst} {
            set worst $value
            set worstKey $key
        }
        set sum [expr {$sum + $value}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    dict for {key value} $values {
        set squares [expr {$squares + ($value - $mean) ** 2}]
    }
    list worst $worst at $worstKey mean $mean sd [expr {sqrt($squares / ($count - 1))}]
}

# the LO tone against the wanted sideband from an input-referred offset in
# mV at the rated IF drive. A DC offset reaches the LO frequency as the IF
# reaches each sideband but with twice the weight (the switching wave's
# fundamental against half of it in each sideband), so with no compression
# the ratio is 2 V_os / V_IF. Under the rated drive the sideband is
# compressed by compressionDb, the fundamental's gain, while the offset sees
# the mean incremental gain over the IF swing; for a third-order
# compression x - a x^3 the fundamental's gain falls by 3/4 a A^2 and the
# mean incremental gain by 3/2 a A^2, twice as much, so the ratio falls by
# compressionDb. No offset at all gives -300 dBc.
proc mismatch::fromOffset {offsetMv compressionDb} {
    variable drive
    foreach {name value} [list offset $offsetMv compression $compressionDb] {
        if {![string is double -strict $value] || [catch {expr {abs($value) > 1e300}} large] || $large} {
            error "$name '$value' is not a number"
        }
    }
    expr {abs($offsetMv) > 0 ? 20.0 * log10(2.0 * abs($offsetMv) * 1e-3 / $drive) - $compressionDb : -300.0}
}

# the two predictions of one sample and the part that leads; the quad's
# is a straight line through the LO tone quadRefDbc at imbalance quadRefImbalance
proc mismatch::predict {offsetMv imbalance compressionDb quadRefDbc quadRefImbalance} {
    variable lead_db
    foreach {name value} [list offset $offsetMv imbalance $imbalance compression $compressionDb \
                              reference $quadRefDbc {reference imbalance} $quadRefImbalance] {
        if {![string is double -strict $value] || [catch {expr {abs($value) > 1e300}} large] || $large} {
            error "$name '$value' is not a number"
        }
    }
    if {!($quadRefImbalance > 0)} {
        error "reference imbalance '$quadRefImbalance' is not positive"
    }
    set pair [fromOffset $offsetMv $compressionDb]
    # no imbalance at all predicts nothing: -300 dBc
    set quad [expr {abs($imbalance) > 0
        ? $quadRefDbc + 20.0 * log10(abs($imbalance) / $quadRefImbalance) : -300.0}]
    if {$pair - $quad >= $lead_db} {
        set lead pair
    } elseif {$quad - $pair >= $lead_db} {
        set lead quad
    } else {
        set lead mixed
    }
    list pair $pair quad $quad lead $lead
}

# the references of the predictions from the sweep and conversion folders:
# the quad's LO tone at imbalance 0.25 and the compression at rated drive
proc mismatch::references {quadArea conversion} {
    set tones {}
    foreach {emitters ratio} {3 0.75 5 1.25} {
        set figures [figures [file join $quadArea typical_emitters_$emitters.0 command.log] {lo_feedthrough_dbc area_ratio}]
        if {abs([dict get $figures area_ratio] - $ratio) > 1e-9} {
            error "the sweep at $emitters emitters has area ratio [dict get $figures area_ratio], not $ratio"
        }
        lappend tones [expr {10.0 ** ([dict get $figures lo_feedthrough_dbc] / 20.0)}]
    }
    set nominal [figures [file join $quadArea typical_emitters_4.0 command.log] {gain_db area_ratio}]
    if {[dict get $nominal area_ratio] != 1} {
        error "the sweep at 4 emitters has area ratio [dict get $nominal area_ratio], not 1"
    }
    set small [figures [file join $conversion typical post.log] gain_2485_db]
    list quad_dbc [expr {20.0 * log10(([lindex $tones 0] + [lindex $tones 1]) / 2.0)}] \
        quad_imbalance 0.25 \
        compression_db [expr {[dict get $small gain_2485_db] - [dict get $nominal gain_db]}]
}

# counts of VALUES in bins of WIDTH from the bin holding the least value
proc mismatch::histogram {values width} {
    if {![string is double -strict $width] || !($width > 0)} {
        error "bin width '$width' is not a positive number"
    }
    if {$values eq {}} {
        error "no values to count"
    }
    set low [expr {floor([tcl::mathfunc::min {*}$values] / $width) * $width}]
    set counts [dict create]
    foreach value $values {
        set bin [expr {int(floor(($value - $low) / $width))}]
        dict incr counts $bin
    }
    set rows {}
    set last [tcl::mathfunc::max {*}[dict keys $counts]]
    for {set bin 0} {$bin <= $last} {incr bin} {
        lappend rows [expr {$low + ($bin + 0.5) * $width}] \
            [expr {[dict exists $counts $bin] ? [dict get $counts $bin] : 0}]
    }
    return $rows
}

# LO feedthrough of every sample of a feedthrough folder, in sample order
proc mismatch::feedthroughs {folder} {
    set values {}
    foreach number [samples $folder] {
        lappend values [dict get [figures [file join $folder typical_sample_$number post.log] lo_feedthrough_dbc] lo_feedthrough_dbc]
    }
    return $values
}

# every sample of both folders: a dict of sample number to its figures
proc mismatch::collect {feedthrough offset} {
    set numbers [samples $feedthrough]
    if {[samples $offset] ne $numbers} {
        error "the feedthrough and offset folders hold different samples"
    }
    set rows [dict create]
    foreach number $numbers {
        set ft [figures [file join $feedthrough typical_sample_$number post.log] lo_feedthrough_dbc]
        set op [figures [file join $offset typical_sample_$number run.log] {pair_offset_mv quad_imbalance}]
        dict set rows $number [dict merge $ft $op]
    }
    return $rows
}

# the table and summary of all samples; returns the lines and the samples
# that the IF pair leads but does not predict
proc mismatch::report {rows references} {
    variable within_db
    set lines {}
    set feedthroughs [dict create]
    set offsets [dict create]
    set misses {}
    set others {}
    set within 0
    set led 0
    dict for {number row} $rows {
        set measured [dict get $row lo_feedthrough_dbc]
        set prediction [predict [dict get $row pair_offset_mv] [dict get $row quad_imbalance] \
            [dict get $references compression_db] [dict get $references quad_dbc] [dict get $references quad_imbalance]]
        set error [expr {$measured - [dict get $prediction pair]}]
        set lead [dict get $prediction lead]
        if {$lead eq "pair"} {
            incr led
            if {abs($error) <= $within_db} {
                incr within
            } else {
                lappend misses $number
            }
        } else {
            lappend others "$number ($lead)"
        }
        dict set feedthroughs $number $measured
        dict set offsets $number [dict get $row pair_offset_mv]
        lappend lines [list $number [dict get $row pair_offset_mv] [dict get $row quad_imbalance] \
            $measured [dict get $prediction pair] [dict get $prediction quad] $error $lead]
    }
    set ft [stats $feedthroughs]
    set os [stats $offsets]
    set summary [list \
        [format "LO feedthrough: worst %.2f dBc (sample %s), mean %.2f dBc, sd %.2f dB over %d samples" \
            [dict get $ft worst] [dict get $ft at] [dict get $ft mean] [dict get $ft sd] [dict size $rows]] \
        [format "input-referred offset: mean %.3f mV, sd %.3f mV" [dict get $os mean] [dict get $os sd]] \
        [format "led by the IF pair: %d samples, %d within %.0f dB of the prediction from the offset" $led $within $within_db] \
        "not led by the IF pair: [expr {$others eq {} ? {none} : [join $others {, }]}]" \
        "led by the IF pair and missed by more than [format %.0f $within_db] dB: [expr {$misses eq {} ? {none} : [join $misses {, }]}]"]
    list $lines $summary $misses
}

proc mismatch::RstTable {lines summary command} {
    set out [list \
        ".. This file is generated by bench/study/mismatch.tcl; do not edit it." \
        ".. Command: $command" \
        "" \
        ".. list-table:: LO feedthrough and offsets of the mismatch samples at typical" \
        "   :header-rows: 1" \
        "" \
        "   * - Sample" \
        "     - IF offset (mV)" \
        "     - Quad area imbalance" \
        "     - LO feedthrough (dBc)" \
        "     - From the offset (dBc)" \
        "     - From the quad (dBc)" \
        "     - Measured less offset's (dB)" \
        "     - Led by"]
    foreach line $lines {
        lassign $line number offset imbalance measured pair quad error lead
        lappend out "   * - $number" \
            [format "     - %.3f" $offset] [format "     - %.4f" $imbalance] \
            [format "     - %.2f" $measured] [format "     - %.2f" $pair] [format "     - %.2f" $quad] \
            [format "     - %+.2f" $error] "     - $lead"
    }
    lappend out ""
    foreach line $summary {
        lappend out "- $line"
    }
    join $out \n
}

proc mismatch::Plot {values width label title path} {
    set data $path.txt
    set channel [open $data w]
    foreach {center count} [histogram $values $width] {
        puts $channel "$center $count"
    }
    close $channel
    set script [join [list \
        "set terminal pngcairo size 640,400" \
        "set output '$path'" \
        "set title '$title'" \
        "set xlabel '$label'" \
        "set ylabel 'samples'" \
        "set style fill solid 0.5" \
        "set boxwidth [expr {0.9 * $width}]" \
        "unset key" \
        "plot '$data' using 1:2 with boxes"] \n]
    set failed [catch {exec gnuplot << $script} message]
    file delete $data
    if {$failed} {
        error "gnuplot failed on $path: $message"
    }
}

proc mismatch::main {argv} {
    if {[lindex $argv 0] eq "histogram"} {
        if {[llength $argv] != 3} {
            error "usage: tclsh bench/study/mismatch.tcl histogram FEEDTHROUGH PNG"
        }
        lassign $argv - feedthrough path
        set values [feedthroughs $feedthrough]
        if {[auto_execok gnuplot] eq ""} {
            error "gnuplot is not on PATH"
        }
        Plot $values 2.0 {LO feedthrough (dBc)} "LO feedthrough, [llength $values] samples at typical" $path
        return 0
    }
    if {[llength $argv] < 4 || [llength $argv] > 5} {
        error "usage: tclsh bench/study/mismatch.tcl FEEDTHROUGH OFFSET QUAD_AREA CONVERSION \[DOC\]"
    }
    lassign $argv feedthrough offset quadArea conversion doc
    set references [references $quadArea $conversion]
    set rows [collect $feedthrough $offset]
    lassign [report $rows $references] lines summary misses
    set summary [linsert $summary 0 [format "references: compression %.3f dB, quad LO tone %.2f dBc at imbalance %.2f" \
        [dict get $references compression_db] [dict get $references quad_dbc] [dict get $references quad_imbalance]]]
    foreach line $lines {
        puts [format "%3d  %8.3f mV  %8.4f  %8.2f  %8.2f  %8.2f  %+6.2f  %s" {*}$line]
    }
    puts [join $summary \n]
    if {$doc ne {}} {
        if {[auto_execok gnuplot] eq ""} {
            error "gnuplot is not on PATH"
        }
        set channel [open [file join $doc mixer_mismatch_samples.rst] w]
        puts $channel [RstTable $lines $summary "tclsh bench/study/mismatch.tcl [join $argv]"]
        close $channel
        set ft {}
        set os {}
        foreach line $lines {
            lappend os [lindex $line 1]
            lappend ft [lindex $line 3]
        }
        Plot $os 0.2 {input-referred IF offset (mV)} "IF pair offset, [llength $lines] samples at typical" \
            [file join $doc mixer_offset_hist.png]
        Plot $ft 2.0 {LO feedthrough (dBc)} "LO feedthrough, [llength $lines] samples at typical" \
            [file join $doc mixer_feedthrough_hist.png]
    }
    return [expr {$misses eq {} ? 0 : 1}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {mismatch::main $argv} code]} {
        puts stderr "mismatch: $code"
        exit 2
    }
    exit $code
}

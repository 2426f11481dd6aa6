package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set benches [file join $root bench mixer]
set cases [file join $root tests cases mixer]
foreach bench {conversion feedthrough compression startup stability} {
    source [file join $benches $bench.tcl]
}

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mixer_benches.[pid]]
file mkdir $scratch

set pi [expr {acos(-1)}]
set ifFrequency 20e6

# synthetic waveforms

# a term is {frequency amplitude phase}, frequency 0 for DC, or
# {pulse time width height}, a triangle that peaks on a sample
proc signal {terms time} {
    set value 0.0
    foreach term $terms {
        if {[lindex $term 0] eq "pulse"} {
            lassign $term - center width height
            set value [expr {$value + $height * max(0.0, 1.0 - abs($time - $center) / $width)}]
        } else {
            lassign $term frequency amplitude phase
            set value [expr {$value + $amplitude * cos(2.0 * $::pi * $frequency * $time + $phase)}]
        }
    }
    return $value
}

# 0 to 70 ns on 10 ps as the decks write it, with columns a dict of name and terms
proc write_wave {path columns {count 7001}} {
    set channel [open $path w]
    puts $channel " time [join [dict keys $columns]]"
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$point * 10e-12}]
        set row [format " %.10e" $time]
        dict for {column terms} $columns {
            append row [format " %.10e" [signal $terms $time]]
        }
        puts $channel $row
    }
    close $channel
    return $path
}

proc folder {name} {
    set path [file join $::scratch $name]
    file delete -force $path
    file mkdir $path
    return $path
}

# copy of a folder with one file replaced by a case file, or left out
proc variant {name from file {replacement {}}} {
    set path [folder $name]
    foreach source [glob -directory $from *.dat] {
        file copy $source $path
    }
    file delete [file join $path $file]
    if {$replacement ne ""} {
        file copy $replacement [file join $path $file]
    }
    return $path
}

# a run that ends one 10 ps step before a whole IF period after settling
proc truncated {source target} {
    set channel [open $source r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    set channel [open $target w]
    puts $channel [join [lrange $lines 0 end-1] \n]
    close $channel
}

# post step from the command line, as signoff runs it
proc run_post {bench folder} {
    global env
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    if {$folder ne ""} {
        set env(SIGNOFF_DIR) $folder
    }
    set status 0
    if {[catch {exec [info nameofexecutable] [file join $::benches $bench.tcl] 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    unset -nocomplain env(SIGNOFF_DIR)
    array set env $saved
    return [list $status $output]
}

# the figures of an output in which every line is one, else the offending line
proc figures {output} {
    set figures {}
    foreach line [split $output \n] {
        if {![regexp {^([a-z_0-9]+) = ([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)$} $line -> name value]} {
            return [list not_a_figure $line]
        }
        dict set figures $name $value
    }
    return $figures
}

proc has_figure {output} {
    regexp -line {^\S+ = \S+$} $output
}

# empty when value lies within tolerance of expected
proc off {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "got $value, expected $expected"
    }
    return {}
}

proc db {ratio} {
    expr {20.0 * log10($ratio)}
}

# conversion

set bands {2400 2.38e9 2442 2.4225e9 2485 2.465e9}

# supply and LO drive differ from band to band, and only the middle band's count
# one thin-oxide MOS triple (drain, gate, source) as DC levels in each band:
# the largest V_GS is in the first band, V_GD in the middle one, V_DS in the
# last; two thick-oxide triples, the largest V_GS a 0.6 V dip of a gate in
# the last band only
set lvLevels {{0.4 0.6 0} {0.0 0.55 0.1} {0.7 0.2 0}}
set hvDip {{{} {} {}} {{} {} {}} {{} {pulse 50e-9 1e-9 -0.6} {}}}

proc write_conversion {folder gains {middleSupply 4.4e-3}} {
    set supplies [list 4.0e-3 $middleSupply 4.8e-3]
    set loBases {0.28 0.29 0.30}
    foreach {band lo} $::bands gain $gains supply $supplies loBase $loBases lv $::lvLevels dip $::hvDip {
        set mos {}
        foreach column {mlv0 mlv1 mlv2} level $lv {
            dict set mos $column [list [list 0 $level 0]]
        }
        foreach column {mhv0 mhv1 mhv2 mhv3 mhv4 mhv5} level {2.0 1.0 3.3 0.4 2.1 3.3} extra [concat $dip {{} {} {}}] {
            set terms [list [list 0 $level 0]]
            if {$extra ne ""} {
                lappend terms $extra
            }
            dict set mos $column $terms
        }
        set ripple [expr {$supply == 0 ? 0.0 : 1.0}]
        set wanted [expr {0.010 * 10 ** ($gain / 20.0)}]
        write_wave [file join $folder conversion_$band.dat] [dict create \
            out [list {0 0.004 0} [list [expr {$lo - $::ifFrequency}] 0.028 1.1] [list $lo 0.0015 2.0] \
                [list [expr {$lo + $::ifFrequency}] $wanted 0.3] [list [expr {2 * $lo}] 0.001 0.7]] \
            ifd [list {0 0.0005 0} [list $::ifFrequency 0.010 0.4]] \
            lobase [list [list $lo $loBase -1.5] [list [expr {2 * $lo}] 0.01 0.3]] \
            supply [list [list 0 $supply 0] [list $::ifFrequency [expr {$ripple * 1e-3}] 0.5] \
                [list $lo [expr {$ripple * 0.5e-3}] 0.1]] {*}$mos]
    }
    return $folder
}

set conversionGood [write_conversion [folder conversion_good] {9.2 10.1 8.7}]

test conversion-1.1 {figures of known tones} -body {
    lassign [run_post conversion $conversionGood] status output
    set figures [figures $output]
    list $status [dict keys $figures] \
        [off [dict get $figures gain_2400_db] 9.2 0.002] \
        [off [dict get $figures gain_2442_db] 10.1 0.002] \
        [off [dict get $figures gain_2485_db] 8.7 0.002] \
        [off [dict get $figures gain_min_db] 8.7 0.002] \
        [off [dict get $figures gain_flatness_db] 1.4 0.004] \
        [off [dict get $figures supply_ma] 4.4 0.001] \
        [off [dict get $figures lo_base_peak_v] 0.29 0.0003]
} -result {0 {gain_2400_db gain_2442_db gain_2485_db gain_min_db gain_flatness_db supply_ma lo_base_peak_v lv_vgs_max_v lv_vgd_max_v lv_vds_max_v hv_vgs_max_v hv_vgd_max_v hv_vds_max_v} {} {} {} {} {} {} {}}

test conversion-1.2 {largest MOS terminal voltages over the three runs} -body {
    set figures [conversion::measure $conversionGood]
    lmap name {lv_vgs_max_v lv_vgd_max_v lv_vds_max_v hv_vgs_max_v hv_vgd_max_v hv_vds_max_v} \
        expected {0.6 0.55 0.7 2.9 1.7 2.9} {off [dict get $figures $name] $expected 1e-9}
} -result {{} {} {} {} {} {}}

test conversion-1.3 {a run without its thick-oxide probe columns fails without a figure} -body {
    set folder [folder conversion_no_mos]
    foreach {band lo} $bands {
        set channel [open [file join $conversionGood conversion_$band.dat] r]
        set lines [split [string trimright [read $channel] \n] \n]
        close $channel
        set width [llength [regexp -all -inline {\S+} [lindex $lines 0]]]
        set channel [open [file join $folder conversion_$band.dat] w]
        foreach line $lines {
            puts $channel " [join [lrange [regexp -all -inline {\S+} $line] 0 [expr {$width - 7}]]]"
        }
        close $channel
    }
    lassign [run_post conversion $folder] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*conversion_2400.dat: no mhv probe columns*" $output]
} -result {1 0 1}

# least and flatness with the three gains in every order
foreach gains {{9.2 8.7 10.1} {10.1 9.2 8.7} {10.1 8.7 9.2} {8.7 9.2 10.1} {8.7 10.1 9.2}} {
    test conversion-2.[join $gains _] "least and flatness of $gains" -body {
        set figures [conversion::measure [write_conversion [folder conversion_order] $gains]]
        list [off [dict get $figures gain_min_db] 8.7 0.002] [off [dict get $figures gain_flatness_db] 1.4 0.004]
    } -result {{} {}}
}

# a cell that draws nothing from VCC, and one that returns 1 uA to it under the ripple
foreach {name supply} {none 0.0 reverse -1e-6} {
    test conversion-3.$name "mean VCC current of $supply A fails without a figure" -body {
        lassign [run_post conversion [write_conversion [folder conversion_no_supply] {9.2 10.1 8.7} $supply]] status output
        list [expr {$status != 0}] [has_figure $output] [string match "*conversion_2442.dat: *draws no current from VCC*" $output]
    } -result {1 0 1}
}

# feedthrough

set feedLo 2.465e9

# the LO sits at -30 dBc, and 2f_LO is kept small because it leaks 0.13 % of
# itself into the LO reading
# each probe pair is {high low}, and the largest of each kind is placed first or last
proc write_feedthrough {path largest {ordinary 6}} {
    set lo $::feedLo
    set vce {}
    for {set pair 0} {$pair < $ordinary} {incr pair} {
        lappend vce [list [list {0 2.0 0} [list $lo 0.05 [expr {0.3 * $pair}]]] {{0 0.9 0}}]
    }
    set vceLargest {{{0 2.0 0} {pulse 5e-9 1e-9 0.501}} {{0 1.1 0}}}
    set quad {}
    for {set pair 0} {$pair < 3} {incr pair} {
        lappend quad [list [list {0 1.85 0} [list $lo 0.15 0]] [list {0 2.0 0} [list $lo 0.1 $::pi]]]
    }
    set quadLargest {{{0 1.85 0} {pulse 8e-9 1e-9 0.101}} {{0 1.65 0}}}
    set ifPair [list [list [list {0 1.2 0} [list $::ifFrequency 0.05 0]] {{0 1.05 0}}]]
    set ifLargest {{{0 1.2 0} {pulse 3e-9 1e-9 0.051}} {{0 1.0 0}}}
    if {$largest eq "first"} {
        set vce [linsert $vce 0 $vceLargest]
        set quad [linsert $quad 0 $quadLargest]
        set ifPair [linsert $ifPair 0 $ifLargest]
    } else {
        lappend vce $vceLargest
        lappend quad $quadLargest
        lappend ifPair $ifLargest
    }

    set columns [dict create \
        out [list {0 0.003 0} [list [expr {$lo - $::ifFrequency}] 0.03 1.1] [list $lo 0.0009 2.0] \
            [list [expr {$lo + $::ifFrequency}] 0.03 0.3] [list [expr {2 * $lo}] 0.0003 0.7]] \
        ifd [list [list $::ifFrequency 0.1 0.4]]]
    foreach prefix {ce bcq bcp} pairs [list $vce $quad $ifPair] {
        set index 0
        foreach pair $pairs {
            foreach terms $pair {
                dict set columns $prefix$index $terms
                incr index
            }
        }
    }
    write_wave $path $columns
}

set feedFirst [folder feedthrough_first]
write_feedthrough [file join $feedFirst feedthrough.dat] first
set feedLast [folder feedthrough_last]
write_feedthrough [file join $feedLast feedthrough.dat] last

# the largest V_CE, 1 mV past 1.4 V, and each largest V_BC fall in the settling time
test feedthrough-1.1 {figures of known tones and probe voltages} -body {
    lassign [run_post feedthrough $feedFirst] status output
    set figures [figures $output]
    list $status [dict keys $figures] \
        [off [dict get $figures lo_feedthrough_dbc] [db [expr {0.0009 / 0.03}]] 0.005] \
        [off [dict get $figures gain_db] [db 0.3] 0.002] \
        [off [dict get $figures vce_max_v] 1.401 1e-6] \
        [expr {[dict get $figures vce_max_v] > 1.4}] \
        [off [dict get $figures vbc_quad_max_v] 0.301 1e-6] \
        [off [dict get $figures vbc_pair_max_v] 0.251 1e-6] \
        [off [dict get $figures vce_quad_max_v] 1.401 1e-6] \
        [off [dict get $figures vce_pair_max_v] 1.15 1e-6] \
        [off [dict get $figures vce_bias_max_v] 1.15 1e-6]
} -result {0 {lo_feedthrough_dbc gain_db vce_max_v vce_quad_max_v vce_pair_max_v vce_bias_max_v vbc_quad_max_v vbc_pair_max_v} {} {} {} 1 {} {} {} {} {}}

test feedthrough-1.2 {the largest probe pair last, among the bias devices} -body {
    set figures [feedthrough::measure $feedLast]
    list \
        [off [dict get $figures vce_max_v] 1.401 1e-6] \
        [off [dict get $figures vbc_quad_max_v] 0.301 1e-6] \
        [off [dict get $figures vbc_pair_max_v] 0.251 1e-6] \
        [off [dict get $figures vce_quad_max_v] 1.15 1e-6] \
        [off [dict get $figures vce_pair_max_v] 1.15 1e-6] \
        [off [dict get $figures vce_bias_max_v] 1.401 1e-6]
} -result {{} {} {} {} {} {}}

test feedthrough-1.3 {six probe pairs leave no bias device and fail without a figure} -body {
    set path [folder feedthrough_six]
    write_feedthrough [file join $path feedthrough.dat] first 5
    lassign [run_post feedthrough $path] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*6 V_CE probe pairs*" $output]
} -result {1 0 1}

test feedthrough-2 {probe columns that are not whole pairs fail without a figure} -body {
    set path [folder feedthrough_odd]
    set channel [open [file join $feedFirst feedthrough.dat] r]
    set text [read $channel]
    close $channel
    set channel [open [file join $path feedthrough.dat] w]
    puts -nonewline $channel [regsub -line -all {^([ \t]*\S+[ \t]+\S+[ \t]+\S+[ \t]+\S+)[ \t]+\S+} $text {\1}]
    close $channel
    lassign [run_post feedthrough $path] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*ce probe columns are not whole pairs*" $output]
} -result {1 0 1}

# the 40 MHz study form of the feedthrough bench, on a 40 MHz run
proc run_study {script folder} {
    global env
    set env(SIGNOFF_DIR) $folder
    set status [catch {exec [info nameofexecutable] [file join $::root bench study $script] 2>@1} output]
    unset env(SIGNOFF_DIR)
    list $status $output
}

set feed40 [folder feedthrough_40m]
lassign [list $ifFrequency $feedLo] savedIf savedLo
lassign {40e6 2.445e9} ifFrequency feedLo
write_feedthrough [file join $feed40 feedthrough.dat] first
lassign [list $savedIf $savedLo] ifFrequency feedLo

test feedthrough-40m-1 {the 40 MHz study form reads its own tones} -body {
    lassign [run_study feedthrough_40m.tcl $feed40] status output
    set figures [figures $output]
    list $status \
        [off [dict get $figures lo_feedthrough_dbc] [db [expr {0.0009 / 0.03}]] 0.005] \
        [off [dict get $figures gain_db] [db 0.3] 0.002] \
        [off [dict get $figures vce_max_v] 1.401 1e-6]
} -result {0 {} {} {}}

test feedthrough-40m-2 {the 40 MHz study form without its run fails without a figure} -body {
    lassign [run_study feedthrough_40m.tcl [folder feedthrough_40m_missing]] status output
    list [expr {$status != 0}] [has_figure $output] [string match "feedthrough_40m: *feedthrough.dat*" $output]
} -result {1 0 1}

# compression of a tanh pair, gain ratio 1 + 4 / X^2 sum (1 - c / sqrt(c^2 + X^2)
# - X^2 / 2c^2) over c = (k - 1/2) pi, as in the measurement package's tests
proc tanh_gain {x} {
    set sum 0.0
    for {set k 4000} {$k >= 1} {incr k -1} {
        set c [expr {($k - 0.5) * $::pi}]
        set sum [expr {$sum + (1.0 - $c / sqrt($c * $c + $x * $x) - $x * $x / (2.0 * $c * $c))}]
    }
    expr {1.0 + 4.0 * $sum / ($x * $x)}
}

set low 0.1
set high 3.0
for {set step 0} {$step < 60} {incr step} {
    set middle [expr {0.5 * ($low + $high)}]
    if {[db [tanh_gain $middle]] > -1.0} {
        set low $middle
    } else {
        set high $middle
    }
}
set onset $low
set compressed 0.14
set smallSignal 10.4
set compressedOutput [mixmeas::dbm [expr {$compressed * 10 ** (($smallSignal - 1) / 20.0)}]]
set compLo 2.4225e9

proc tanh_run {drive} {
    expr {$::smallSignal + [db [tanh_gain [expr {$::onset * $drive / $::compressed}]]]}
}

# two probe pairs, the second with a peak of vce volts at 5 ns
proc write_compression {path drive vce} {
    set lo $::compLo
    set wanted [expr {$drive * 10 ** ([tanh_run $drive] / 20.0)}]
    write_wave $path [dict create \
        out [list {0 0.003 0} [list [expr {$lo - $::ifFrequency}] $wanted 1.1] [list $lo 0.002 2.0] \
            [list [expr {$lo + $::ifFrequency}] $wanted 0.3] [list [expr {2 * $lo}] 0.001 0.7]] \
        ifd [list [list $::ifFrequency $drive 0.4]] \
        ce0 [list {0 2.0 0} [list $lo 0.05 0.2]] \
        ce1 {{0 0.9 0}} \
        ce2 [list {0 2.0 0} [list pulse 5e-9 1e-9 [expr {$vce - 0.9}]]] \
        ce3 {{0 1.1 0}}]
}

set offsets {-6 -4 -2 1}
set sweep {}
foreach offset $offsets {
    set drive [expr {$compressed * 10 ** ($offset / 20.0)}]
    lappend sweep [list $drive [tanh_run $drive]]
}
set fit [mixmeas::compression $sweep]
set fitted [dict get $fit input]

# the sweep's largest V_CE in its first run, or in the confirming run
proc write_sweep {folder {confirmOffset 0} {vce {1.46 1.3 1.3 1.3 1.2}}} {
    set index 0
    foreach run {1 2 3 4} {
        write_compression [file join $folder compression_$run.dat] [lindex $::sweep $index 0] [lindex $vce $index]
        incr index
    }
    write_compression [file join $folder compression_confirm.dat] \
        [expr {$::fitted * 10 ** ($confirmOffset / 20.0)}] [lindex $vce end]
    return $folder
}

set compressionGood [write_sweep [folder compression_good]]

test compression-1.1 {figures of a tanh pair} -body {
    lassign [run_post compression $compressionGood] status output
    set figures [figures $output]
    list $status [dict keys $figures] \
        [off [db [expr {[dict get $figures ip1db_v] / $fitted}]] 0.0 0.002] \
        [off [dict get $figures op1db_dbm] [dict get $fit output_dbm] 0.002] \
        [off [dict get $figures small_signal_db] [dict get $fit small_signal_db] 0.002] \
        [off [dict get $figures vce_max_v] 1.46 1e-6]
} -result {0 {op1db_dbm ip1db_v small_signal_db vce_max_v} {} {} {} {}}

test compression-1.2 {the fit against the exact 1-dB point of the pair} -body {
    set figures [compression::measure $compressionGood]
    list \
        [off [db [expr {[dict get $figures ip1db_v] / $compressed}]] 0.0 0.1] \
        [off [dict get $figures op1db_dbm] $compressedOutput 0.1] \
        [off [dict get $figures small_signal_db] $smallSignal 0.05]
} -result {{} {} {}}

test compression-2.1 {the largest V_CE in the confirming run} -body {
    set folder [write_sweep [folder compression_last] 0 {1.2 1.3 1.3 1.3 1.46}]
    off [dict get [compression::measure $folder] vce_max_v] 1.46 1e-6
} -result {}

test compression-2.2 {the run past the 1-dB point is left out of V_CE} -body {
    set folder [write_sweep [folder compression_past] 0 {1.2 1.3 1.35 1.5 1.25}]
    off [dict get [compression::measure $folder] vce_max_v] 1.35 1e-6
} -result {}

test compression-3.1 {a confirming run 0.08 dB from the fitted input} -body {
    set folder [write_sweep [folder compression_near] 0.08]
    off [dict get [compression::measure $folder] ip1db_v] $fitted [expr {0.002 * $fitted}]
} -result {}

test compression-3.2 {a confirming run 0.12 dB from the fitted input fails without a figure} -body {
    lassign [run_post compression [write_sweep [folder compression_far] 0.12]] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*from the fitted 1-dB input*" $output]
} -result {1 0 1}

test compression-4 {a sweep that never reaches 1 dB fails without a figure} -body {
    set folder [folder compression_mild]
    foreach run {1 2 3 4} offset {-14 -12 -10 -8} {
        write_compression [file join $folder compression_$run.dat] [expr {$compressed * 10 ** ($offset / 20.0)}] 1.2
    }
    write_compression [file join $folder compression_confirm.dat] $compressed 1.2
    lassign [run_post compression $folder] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*never reaches 1 dB*" $output]
} -result {1 0 1}

# inputs that cannot be read
set short [file join $scratch short_run.dat]
truncated [file join $conversionGood conversion_2400.dat] $short
foreach {bench good file} [list \
        conversion $conversionGood conversion_2400.dat \
        feedthrough $feedFirst feedthrough.dat \
        compression $compressionGood compression_1.dat] {
    foreach {name replacement} [list \
            missing {} \
            empty [file join $cases empty.dat] \
            garbled [file join $cases garbled.dat] \
            short [file join $cases short.dat] \
            one_step_short $short] {
        test $bench-bad-$name "$name $file fails without a figure" -body {
            lassign [run_post $bench [variant bad $good $file $replacement]] status output
            list [expr {$status != 0}] [has_figure $output] [string match "$bench: *$file*" $output]
        } -result {1 0 1}
    }
    test $bench-bad-no_folder "SIGNOFF_DIR unset fails without a figure" -body {
        lassign [run_post $bench {}] status output
        list [expr {$status != 0}] [has_figure $output] [string match "*SIGNOFF_DIR is not set*" $output]
    } -result {1 0 1}
}

# start-up

# the operating point of the same corner, as the deck's op writes it: the
# first column is the plot's scale
proc write_startup_op {path {values {}}} {
    set row [dict create qe_op 1.06 load_op 2.45 lobias_op 1.88 drop_op 0.09 supply_op 3.6e-3 re_op 27.5]
    dict for {name value} $values {
        if {$value eq "drop"} {
            dict unset row $name
        } else {
            dict set row $name $value
        }
    }
    set channel [open $path w]
    puts $channel " xdut.qep [join [dict keys $row]]"
    puts $channel " 1.06 [join [dict values $row]]"
    close $channel
    return $path
}

# a ramp from 0 to 30 us on 20 ns: each level rises over the first 10 us to
# its end value; pulses (one list a column) ride on the probe columns, and
# ends (a dict) moves end values away from the operating point
proc write_startup {folder {ends {}} {pulses {}} {stop 30e-6} {first 0.0}} {
    write_startup_op [file join $folder startup_op.dat]
    set levels [dict create qe 1.06 load 2.45 lobias 1.88 drop 0.09 supply 3.6e-3 re 27.5]
    dict for {name value} $ends {
        dict set levels $name [expr {[dict get $levels $name] + $value}]
    }
    # seven V_CE pairs (quad 4, IF pair 2, one bias unit), one triple of each oxide
    set probes [dict create \
        ce0 1.9 ce1 1.0 ce2 1.9 ce3 1.0 ce4 1.9 ce5 1.0 ce6 1.9 ce7 1.0 \
        ce8 1.0 ce9 0.2 ce10 1.0 ce11 0.2 ce12 0.7 ce13 0.0 \
        mlv0 0.4 mlv1 0.5 mlv2 0.0 mhv0 2.4 mhv1 2.3 mhv2 3.3]
    set count [expr {int(round($stop / 20e-9)) + 1}]
    set channel [open [file join $folder startup.dat] w]
    puts $channel " time [join [dict keys $levels]] [join [dict keys $probes]]"
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$point * 20e-9}]
        set share [expr {min(1.0, $time / 10e-6)}]
        set row [format " %.10e" $time]
        dict for {name level} $levels {
            set value [expr {$level * $share}]
            if {$point == 0 && $name eq "load"} {
                set value $first
            }
            append row [format " %.10e" $value]
        }
        dict for {name level} $probes {
            set value [expr {$level * $share}]
            if {[dict exists $pulses $name]} {
                set value [expr {$value + [signal [list [dict get $pulses $name]] $time]}]
            }
            append row [format " %.10e" $value]
        }
        puts $channel $row
    }
    close $channel
    return $folder
}

test startup-1 {figures of a known ramp} -body {
    lassign [run_post startup [write_startup [folder startup_good]]] status output
    set figures [figures $output]
    list $status [dict keys $figures] \
        [off [dict get $figures tail_ma] [expr {1e3 * 0.09 / 27.5}] 1e-5] \
        [off [dict get $figures tail_op_ma] [expr {1e3 * 0.09 / 27.5}] 1e-5] \
        [off [dict get $figures load_v] 2.45 1e-6] \
        [off [dict get $figures lobias_v] 1.88 1e-6] \
        [off [dict get $figures supply_ma] 3.6 1e-6] \
        [off [dict get $figures settle_error_v] 0 1e-6] \
        [off [dict get $figures vce_max_v] 0.9 1e-6] \
        [off [dict get $figures vce_bias_max_v] 0.7 1e-6] \
        [off [dict get $figures lv_vgs_max_v] 0.5 1e-6] \
        [off [dict get $figures hv_vds_max_v] 0.9 1e-6]
} -result {0 {tail_ma tail_op_ma load_v lobias_v qe_v supply_ma settle_error_v vce_max_v vce_quad_max_v vce_pair_max_v vce_bias_max_v lv_vgs_max_v lv_vgd_max_v lv_vds_max_v hv_vgs_max_v hv_vgd_max_v hv_vds_max_v} {} {} {} {} {} {} {} {} {} {}}

# the ramp's end against the operating point, the largest difference in
# either of two levels
foreach {name ends expected} {
    qe_first  {qe 0.03 lobias -0.02}  0.03
    lob_first {qe 0.02 lobias -0.03}  0.03
} {
    test startup-2.$name "settling error, the larger of $ends" -body {
        set figures [startup::measure [write_startup [folder startup_settle] $ends]]
        off [dict get $figures settle_error_v] $expected 1e-6
    } -result {}
}

# a V_CE pulse on the first quad pair, then on the bias pair, during the ramp
foreach {name pulses quad bias} {
    quad {ce0 {pulse 15e-6 20e-9 0.5}} 1.4   0.7
    bias {ce12 {pulse 15e-6 20e-9 0.5}} 0.9   1.2
} {
    test startup-3.$name "largest V_CE during the ramp, pulse on the $name" -body {
        set figures [startup::measure [write_startup [folder startup_vce] {} $pulses]]
        list [off [dict get $figures vce_quad_max_v] $quad 1e-6] [off [dict get $figures vce_bias_max_v] $bias 1e-6] \
            [off [dict get $figures vce_max_v] [expr {max($quad, $bias)}] 1e-6]
    } -result {{} {} {}}
}

# the end window must start 10 us after the ramp: a run to 21 us just does,
# one to 20.98 us does not
test startup-4.1 {a run to 21 us gives figures} -body {
    dict exists [startup::measure [write_startup [folder startup_short] {} {} 21e-6]] tail_ma
} -result 1
test startup-4.2 {a run to 20.98 us fails without a figure} -body {
    lassign [run_post startup [write_startup [folder startup_short] {} {} 20.98e-6]] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*startup.dat: the run ends at*" $output]
} -result {1 0 1}

# every node discharged at the first point: 0.9 mV passes, 1.1 mV fails
test startup-5.1 {a load node of 0.9 mV at the first point gives figures} -body {
    dict exists [startup::measure [write_startup [folder startup_first] {} {} 30e-6 0.9e-3]] tail_ma
} -result 1
test startup-5.2 {a load node of 1.1 mV at the first point fails without a figure} -body {
    lassign [run_post startup [write_startup [folder startup_first] {} {} 30e-6 1.1e-3]] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*load is 0.0011 V at the first time point*" $output]
} -result {1 0 1}

# a missing, short or garbled operating point, and a replica of no resistance
foreach {name values pattern} {
    no_re       {re_op drop}    {*startup_op.dat holds no re_op*}
    word        {load_op high}  {*'high' for load_op is not a number*}
    zero_re     {re_op 0}       {*degeneration replica of 0 ohm (re_op)*}
} {
    test startup-6.$name "operating point with $values fails without a figure" -body {
        set folder [write_startup [folder startup_op_bad]]
        write_startup_op [file join $folder startup_op.dat] $values
        lassign [run_post startup $folder] status output
        list [expr {$status != 0}] [has_figure $output] [string match $pattern $output]
    } -result {1 0 1}
}
test startup-6.missing {no operating point fails without a figure} -body {
    set folder [write_startup [folder startup_op_missing]]
    file delete [file join $folder startup_op.dat]
    lassign [run_post startup $folder] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*cannot read operating point*" $output]
} -result {1 0 1}
test startup-6.rows {an operating point of two rows fails without a figure} -body {
    set folder [write_startup [folder startup_op_rows]]
    set channel [open [file join $folder startup_op.dat] a]
    puts $channel " 1.0 1.0 2.4 1.9 0.09 0.0036 27.5"
    close $channel
    lassign [run_post startup $folder] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*holds 3 lines, a header and one row are needed*" $output]
} -result {1 0 1}

# a missing or garbled ramp waveform
test startup-7.missing {no ramp waveform fails without a figure} -body {
    set folder [write_startup [folder startup_wave_missing]]
    file delete [file join $folder startup.dat]
    lassign [run_post startup $folder] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*cannot read waveform*startup.dat*" $output]
} -result {1 0 1}
test startup-7.garbled {a word in the ramp waveform fails without a figure} -body {
    set folder [write_startup [folder startup_wave_garbled]]
    set path [file join $folder startup.dat]
    set channel [open $path r]
    set lines [split [string trimright [read $channel] \n] \n]
    close $channel
    lset lines 700 [regsub {^ (\S+) (\S+)} [lindex $lines 700] { \1 high}]
    set channel [open $path w]
    puts $channel [join $lines \n]
    close $channel
    lassign [run_post startup $folder] status output
    list [expr {$status != 0}] [has_figure $output] [string match "*startup.dat line 701: 'high' is not a number*" $output]
} -result {1 0 1}

# regulator loop gain

# a two-pole loop A / ((1 + s/p1) (1 + s/p2)) on 40 points a decade
proc two_pole {gain first second} {
    set frequencies {}
    set gains {}
    set phases {}
    for {set point 0} {$point <= 280} {incr point} {
        set frequency [expr {1e3 * 10 ** ($point / 40.0)}]
        set magnitude [expr {$gain / sqrt((1 + ($frequency / $first) ** 2) * (1 + ($frequency / $second) ** 2))}]
        lappend frequencies $frequency
        lappend gains [expr {20 * log10($magnitude)}]
        lappend phases [expr {-180 / $::pi * (atan($frequency / $first) + atan($frequency / $second))}]
    }
    list $frequencies $gains $phases
}

# its unity-gain frequency and phase margin, solved exactly
proc two_pole_margin {gain first second} {
    set low 1e3
    set high 1e10
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {sqrt($low * $high)}]
        if {$gain / sqrt((1 + ($middle / $first) ** 2) * (1 + ($middle / $second) ** 2)) > 1} {
            set low $middle
        } else {
            set high $middle
        }
    }
    list $low [expr {180 - 180 / $::pi * (atan($low / $first) + atan($low / $second))}]
}

test stability-1 {a two-pole loop against its exact margin} -body {
    lassign [two_pole 3000 500 20e6] frequencies gains phases
    set figures [stability::margin $frequencies $gains $phases]
    lassign [two_pole_margin 3000 500 20e6] unity margin
    list [off [dict get $figures loop_gain_1k_db] [lindex $gains 0] 1e-9] \
        [off [dict get $figures unity_mhz] [expr {$unity / 1e6}] [expr {0.01 * $unity / 1e6}]] \
        [off [dict get $figures phase_margin_deg] $margin 0.3] [dict get $figures crossings]
} -result {{} {} {} 1}

# three crossings, the least margin at the first or at the last
foreach {name phases least} {
    first {-150 -170 -160 -100 -60 -60 -120 -120} 15.0
    last  {-60 -60 -100 -100 -120 -150 -170 -170} 20.0
} {
    test stability-2.$name "least margin of three crossings, at the $name" -body {
        set figures [stability::margin {1e3 2e3 3e3 4e3 5e3 6e3 7e3 8e3} {10 10 -10 -10 10 10 -10 -10} $phases]
        list [dict get $figures crossings] [off [dict get $figures phase_margin_deg] $least 1e-9]
    } -result {3 {}}
}

foreach {name frequencies gains phases pattern} {
    never_below {1e3 1e4 1e5} {40 20 1} {-90 -90 -95}   {the loop gain stays above 0 dB up to 100000 Hz}
    starts_low  {1e3 1e4 1e5} {-1 -20 -40} {-90 -90 -95} {loop gain of -1 dB at 1000 Hz: no crossing to measure a margin at}
    word        {1e3 1e4 1e5} {40 high -40} {-90 -90 -95} {gain 'high' is not a number}
    falling     {1e3 1e4 1e3} {40 0 -40} {-90 -90 -95}   {frequency 1000 Hz does not rise from 10000 Hz}
    short       {1e3} {40} {-90}                         {loop gain needs at least 2 points with a gain and a phase each, got 1 frequencies, 1 gains and 1 phases}
} {
    test stability-3.$name "$name fails" -body {
        stability::margin $frequencies $gains $phases
    } -returnCodes error -result $pattern
}

test stability-4 {a missing loop gain file fails} -body {
    stability::measure [folder stability_missing]
} -returnCodes error -match glob -result "*cannot read loop gain*"

# the copy of the block: one gate on the sense net moves to the new port
set loopNetlist [join {
    {.subckt other A B}
    {XM1 A OUT_SENSE B B sg13_hv_nmos w=1u l=1u}
    {.ends other}
    {.subckt mixer VCC VSS OUT}
    {XMLNX LN_X OUT_SENSE LN_TAIL VSS sg13_hv_nmos w=20u l=1u}
    {XROUTB OUT_SENSE VSS VSS rppd w=0.5u l=72.5u b=0}
    {.ends mixer}
} \n]

test stability-5.1 {the loop copy of the block} -body {
    set copy [lrange [split [stability::LoopNetlist $loopNetlist] \n] 7 end-1]
} -result {{.subckt mixer_loop VCC VSS OUT OUT_SENSE OUT_SENSE_LOOP} {XMLNX LN_X OUT_SENSE_LOOP LN_TAIL VSS sg13_hv_nmos w=20u l=1u} {XROUTB OUT_SENSE VSS VSS rppd w=0.5u l=72.5u b=0} {.ends mixer}}

foreach {name netlist pattern} {
    two_gates {.subckt mixer A\nXM1 A OUT_SENSE B B sg13_hv_nmos\nXM2 B OUT_SENSE A A sg13_hv_pmos\n.ends}  {2 MOS gates on OUT_SENSE in mixer, the break needs exactly one}
    no_gate   {.subckt mixer A\nXM1 A B OUT_SENSE OUT_SENSE sg13_hv_nmos\n.ends}                            {0 MOS gates on OUT_SENSE in mixer, the break needs exactly one}
    no_block  {.subckt other A\n.ends}                                                                    {no subcircuit mixer in the netlist}
} {
    test stability-5.$name "$name fails" -body {
        stability::LoopNetlist [subst -nocommands -novariables $netlist]
    } -returnCodes error -result $pattern
}

file delete -force $scratch

# long and short forms with a known offset

source [file join $root bench study offset.tcl]

# 20 MHz IF: window 20 to 70 ns, LO at 2.465 GHz, wanted at 2.485 GHz
set offsetFolder [folder offset]
write_wave [file join $offsetFolder offset.dat] [dict create \
    out [list {0 0.002 0} [list 2.445e9 0.2 0.4] [list 2.465e9 0.00632 1.0] [list 2.485e9 0.2 2.1]] \
    ifd [list [list 20e6 0.1 0.3]]] 7001

test offset-1 {gain and LO feedthrough of the 20 MHz short form} -body {
    set figures [offset::measure $offsetFolder 20e6]
    list [off [dict get $figures gain_db] [db 2.0] 0.002] \
        [off [dict get $figures lo_feedthrough_dbc] [db [expr {0.00632 / 0.2}]] 0.01]
} -result {{} {}}

test offset-2 {a wrong IF frequency fails} -body {
    offset::measure $offsetFolder 0
} -returnCodes error -result "IF frequency '0' is not a positive number"

test offset-3 {a missing waveform fails} -body {
    offset::measure [folder offset_missing] 20e6
} -returnCodes error -match glob -result "*cannot read waveform*"

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

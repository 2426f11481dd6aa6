package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root bench timing tones.tcl]
set cases [file join $root tests cases timing]
source $script

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] timing_tones.[pid]]
file mkdir $scratch

# tone is {column frequency amplitude phase}, frequency 0 for DC
proc write_wave {name step count tones} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " time out ifd"
    for {set k 0} {$k < $count} {incr k} {
        set time [expr {20e-9 + $k * $step}]
        set values {0.0 0.0}
        foreach tone $tones {
            lassign $tone column frequency amplitude phase
            set value [expr {$amplitude * cos(2 * acos(-1) * $frequency * $time + $phase)}]
            lset values [expr {$column - 1}] [expr {[lindex $values [expr {$column - 1}]] + $value}]
        }
        puts $channel [format " %.12e %.12e %.12e" $time {*}$values]
    }
    close $channel
    return $path
}

proc run_tones {path ifFrequency loFrequency} {
    set status 0
    if {[catch {exec [info nameofexecutable] $::script $path $ifFrequency $loFrequency 2>@1} output options]} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    return [list $status $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return ""
    }
    return $value
}

proc has_figure {output} {
    regexp -line {^\S+ = \S+$} $output
}

proc close_to {value expected tolerance} {
    expr {$value ne "" && abs($value - $expected) <= $tolerance}
}

# off-bin tones, DC and 2f_LO
# the LO makes 247.5 cycles in the window, and 2f_LO leaks 0.13 % of its own
# amplitude into the LO reading, so it is kept small
set ifFrequency 10e6
set loFrequency 2.475e9
set offBin [write_wave off_bin.dat 10e-12 12001 [list \
    {1 0 0.0012 0} \
    [list 1 [expr {$loFrequency + $ifFrequency}] 0.040 0.3] \
    [list 1 [expr {$loFrequency - $ifFrequency}] 0.040 1.1] \
    [list 1 $loFrequency 0.012 2.0] \
    [list 1 [expr {2 * $loFrequency}] 0.003 0.7] \
    {2 0 0.0016 0} \
    [list 2 $ifFrequency 0.010 0.4]]]

test tones-1.1 {off-bin tones read within 0.1 %} -body {
    set wave [mixmeas::waveform $offBin]
    set start [expr {[lindex [mixmeas::column $wave time] end] - 1.0 / $ifFrequency}]
    set window [mixmeas::window $wave $start [expr {1.0 / $ifFrequency}] $ifFrequency \
        [expr {1.0 / (40.0 * $loFrequency)}]]
    set errors {}
    foreach {column frequency amplitude} [list \
            out [expr {$loFrequency + $ifFrequency}] 0.040 \
            out $loFrequency 0.012 \
            ifd $ifFrequency 0.010] {
        set reading [lindex [mixmeas::tone $window $column $frequency] 0]
        if {abs($reading / $amplitude - 1) > 1e-3} {
            lappend errors "$frequency Hz: $reading, expected $amplitude"
        }
    }
    list [dict get $window count] $errors
} -result {10000 {}}

test tones-1.2 {figures from the off-bin waveform} -body {
    lassign [run_tones $offBin $ifFrequency $loFrequency] status output
    list $status \
        [close_to [figure $output conversion_gain_db] [expr {20 * log10(4.0)}] 0.01] \
        [close_to [figure $output lo_feedthrough_dbc] [expr {20 * log10(0.3)}] 0.01]
} -result {0 1 1}

# unequal tones, both orders
set wantedLarger [write_wave wanted_larger.dat 10e-12 10001 \
    {{1 2.485e9 0.030 0.5} {1 2.475e9 0.003 1.5} {2 10e6 0.010 0}}]
set loLarger [write_wave lo_larger.dat 10e-12 10001 \
    {{1 2.485e9 0.003 0.5} {1 2.475e9 0.030 1.5} {2 10e6 0.010 0}}]

test tones-2.1 {wanted sideband above the LO tone} -body {
    lassign [run_tones $wantedLarger 10e6 2.475e9] status output
    list $status \
        [close_to [figure $output conversion_gain_db] [expr {20 * log10(3.0)}] 0.01] \
        [close_to [figure $output lo_feedthrough_dbc] -20.0 0.01]
} -result {0 1 1}

test tones-2.2 {LO tone above the wanted sideband} -body {
    lassign [run_tones $loLarger 10e6 2.475e9] status output
    list $status \
        [close_to [figure $output conversion_gain_db] [expr {20 * log10(0.3)}] 0.01] \
        [close_to [figure $output lo_feedthrough_dbc] 20.0 0.01]
} -result {0 1 1}

# bad inputs
foreach {name path} [list \
        missing [file join $scratch no_such.dat] \
        empty [file join $cases empty.dat] \
        garbled [file join $cases garbled.dat] \
        short_window [file join $cases short.dat]] {
    test tones-3.$name "$name input fails without a figure" -body {
        lassign [run_tones $path 10e6 2.475e9] status output
        list [expr {$status != 0}] [has_figure $output]
    } -result {1 0}
}

file delete -force $scratch

set passed $::tcltest::numTests(Passed)
set failed $::tcltest::numTests(Failed)
cleanupTests
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

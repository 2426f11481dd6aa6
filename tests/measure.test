package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
lappend auto_path [file join $root bench measure]
package require mixmeas
set cases [file join $root tests cases measure]

set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure.[pid]]
file mkdir $scratch

set pi [expr {acos(-1)}]

# empty when value lies within tolerance of expected
proc off {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "got $value, expected $expected"
    }
    return {}
}

proc off_relative {value expected tolerance} {
    if {![string is double -strict $value] || abs($value / $expected - 1.0) > $tolerance} {
        return "got $value, expected $expected"
    }
    return {}
}

# synthetic waveforms

# a tone is {frequency amplitude phase}, frequency 0 for DC
proc signal {tones time} {
    set value 0.0
    foreach tone $tones {
        lassign $tone frequency amplitude phase
        set value [expr {$value + $amplitude * cos(2.0 * $::pi * $frequency * $time + $phase)}]
    }
    return $value
}

proc uniform {start step count} {
    set times {}
    for {set point 0} {$point < $count} {incr point} {
        lappend times [expr {$start + $point * $step}]
    }
    return $times
}

# spacing drawn between least and most from a fixed linear congruential
# sequence, so every run writes the same points
proc jittered {start stop least most} {
    set state 12345
    set times {}
    set time $start
    while {$time <= $stop} {
        lappend times $time
        set state [expr {(1103515245 * $state + 12345) % 2147483648}]
        set time [expr {$time + $least + ($most - $least) * $state / 2147483648.0}]
    }
    return $times
}

# columns is a dict of column name and tone list
proc write_wave {name times columns} {
    set path [file join $::scratch $name]
    set channel [open $path w]
    puts $channel " time [join [dict keys $columns]]"
    foreach time $times {
        set row [format " %.12e" $time]
        dict for {column tones} $columns {
            append row [format " %.12e" [signal $tones $time]]
        }
        puts $channel $row
    }
    close $channel
    return $path
}

# every listed tone within tolerance of its amplitude and 1 mrad of its phase
proc misreads {readings tones tolerance} {
    set errors {}
    foreach reading $readings tone $tones {
        lassign $reading amplitude phase
        lassign $tone frequency expected expectedPhase
        set angle [expr {atan2(sin($phase - $expectedPhase), cos($phase - $expectedPhase))}]
        if {abs($amplitude / $expected - 1.0) > $tolerance || abs($angle) > 1e-3} {
            lappend errors [format "%.6g Hz: %.6g at %.4f rad, expected %.6g at %.4f rad" \
                $frequency $amplitude $phase $expected $expectedPhase]
        }
    }
    return $errors
}

# reading

test read-1 {columns by name} -body {
    set wave [mixmeas::waveform [file join $cases good.dat]]
    list [dict keys $wave] [mixmeas::column $wave out] [llength [mixmeas::column $wave time]]
} -result {{time out ifd} {0.0012 -0.0035 0.04 0.0} 4}

test read-2 {a column that is not in the file} -body {
    mixmeas::column [mixmeas::waveform [file join $cases good.dat]] lobase
} -returnCodes error -result {no column 'lobase' in the waveform (columns: time, out, ifd)}

foreach {name pattern} {
    empty.dat         {*empty.dat is empty}
    header_only.dat   {*holds 0 time points, at least two are needed}
    single.dat        {*holds 1 time points, at least two are needed}
    garbled.dat       {*line 1: first column is 'Error:', not time*}
    garbled_rows.dat  {*line 3: 8 fields, the header names 3}
    no_header.dat     {*line 1: no vector names before the first row*}
    no_time.dat       {*line 1: first column is 'out', not time*}
    duplicate.dat     {*line 1: a vector name appears twice}
    missing_field.dat {*line 3: 2 fields, the header names 3}
    extra_field.dat   {*line 3: 4 fields, the header names 3}
    not_number.dat    {*line 3: '1.3e-03x' is not a number}
    nan.dat           {*line 3: '-nan' is not a number}
    backwards.dat     {*line 4: time 2.0005e-08 s does not increase (previous 2.001e-08 s)}
    repeated.dat      {*line 4: time 2.001e-08 s does not increase*}
} {
    test read-bad-$name "$name raises an error" -body {
        mixmeas::waveform [file join $cases $name]
    } -returnCodes error -match glob -result $pattern
}

test read-bad-missing {a missing file raises an error} -body {
    mixmeas::waveform [file join $cases no_such.dat]
} -returnCodes error -match glob -result {cannot read waveform *no_such.dat}

test read-bad-folder {a folder is not a waveform} -body {
    mixmeas::waveform $cases
} -returnCodes error -match glob -result {cannot read waveform *}

# tones at 2.485 GHz: 10 ps points as linearize writes them, the LO at 247.5
# cycles in the 100 ns window, a DC offset, 2f_LO and the 3f_LO sidebands
set loFrequency 2.475e9
set ifFrequency 10e6
set upper [list [expr {$loFrequency + $ifFrequency}] 0.040 0.3]
set lower [list [expr {$loFrequency - $ifFrequency}] 0.040 1.1]
set lo [list $loFrequency 0.012 2.0]
set ifTone [list $ifFrequency 0.010 0.4]
set bandEdge [write_wave band_edge.dat [uniform 10e-9 10e-12 12001] [dict create \
    out [list {0 0.010 0} $upper $lower $lo \
        [list [expr {2 * $loFrequency}] 0.003 0.7] \
        [list [expr {3 * $loFrequency - $ifFrequency}] 0.013 -0.4] \
        [list [expr {3 * $loFrequency + $ifFrequency}] 0.013 2.6]] \
    ifd [list {0 0.0016 0} $ifTone]]]
set wave [mixmeas::waveform $bandEdge]
set window [mixmeas::window $wave 20e-9 100e-9 $ifFrequency [expr {1.0 / (40 * $loFrequency)}]]

test tone-1.1 {the grid falls on uniform samples finer than the step asked for} -body {
    list [dict get $window count] [off [dict get $window step] 1e-11 1e-20]
} -result {10000 {}}

test tone-1.2 {off-bin tones read one at a time within 0.1 %} -body {
    set readings {}
    foreach tone [list $upper $lower $lo] {
        lappend readings [mixmeas::tone $window out [lindex $tone 0]]
    }
    lappend readings [mixmeas::tone $window ifd $ifFrequency]
    misreads $readings [list $upper $lower $lo $ifTone] 1e-3
} -result {}

test tone-1.3 {off-bin tones read together within 0.1 %} -body {
    misreads [mixmeas::tones $window out [list [lindex $lower 0] [lindex $lo 0] [lindex $upper 0]]] \
        [list $lower $lo $upper] 1e-3
} -result {}

# LO at -30 dBc beside a DC offset five times its size
set quietLo [list $loFrequency 0.0012 -1.3]
set quiet [write_wave quiet_lo.dat [uniform 10e-9 10e-12 12001] [dict create \
    out [list {0 0.006 0} [list [lindex $upper 0] 0.038 0.3] [list [lindex $lower 0] 0.038 1.1] \
        $quietLo [list [expr {2 * $loFrequency}] 0.0003 0.7]] \
    ifd [list $ifTone]]]

test tone-2 {an LO at -30 dBc beside a DC offset read within 0.1 %} -body {
    set quietWindow [mixmeas::window [mixmeas::waveform $quiet] 20e-9 100e-9 $ifFrequency 1e-11]
    misreads [list [mixmeas::tone $quietWindow out $loFrequency]] [list $quietLo] 1e-3
} -result {}

# the 2.4425 GHz band point: the LO at 243.25 cycles, simulator-like uneven
# points from 1.5 to 3.5 ps, a window that starts between two of them
set midLo 2.4325e9
set midTones [list \
    [list [expr {$midLo - $ifFrequency}] 0.040 1.1] \
    [list $midLo 0.012 2.0] \
    [list [expr {$midLo + $ifFrequency}] 0.040 0.3] \
    [list [expr {2 * $midLo}] 0.003 0.7] \
    [list [expr {3 * $midLo - $ifFrequency}] 0.013 -0.4] \
    [list [expr {3 * $midLo + $ifFrequency}] 0.013 2.6]]
set midBand [write_wave mid_band.dat [jittered 10e-9 130e-9 1.5e-12 3.5e-12] [dict create \
    out [linsert $midTones 0 {0 0.008 0}] \
    ifd [list {0 0.0016 0} $ifTone]]]

test tone-3.1 {uneven points resampled on a grid no coarser than the step} -body {
    set midWave [mixmeas::waveform $midBand]
    set step [expr {1.0 / (40 * $midLo)}]
    set midWindow [mixmeas::window $midWave 21.2345e-9 100e-9 $ifFrequency $step]
    list [dict get $midWindow count] [expr {[dict get $midWindow step] <= $step}]
} -result {9730 1}

test tone-3.2 {off-bin tones on uneven points read together within 0.1 %} -body {
    set frequencies {}
    foreach tone $midTones {
        lappend frequencies [lindex $tone 0]
    }
    list \
        [misreads [lrange [mixmeas::tones $midWindow out $frequencies] 0 2] [lrange $midTones 0 2] 1e-3] \
        [misreads [list [mixmeas::tone $midWindow ifd $ifFrequency]] [list $ifTone] 1e-3]
} -result {{} {}}

# 20 MHz IF in a 50 ns window: the sidebands' images fall on the LO
set fastLo 2.465e9
set fastTones [list \
    [list [expr {$fastLo - 20e6}] 0.035 0.9] \
    [list $fastLo 0.0011 -2.2] \
    [list [expr {$fastLo + 20e6}] 0.035 0.2]]
set fast [write_wave fast_if.dat [uniform 10e-9 10e-12 7001] [dict create \
    out [linsert $fastTones 0 {0 0.005 0}]]]

test tone-4 {an LO at -30 dBc read with its sidebands at 20 MHz IF} -body {
    set fastWindow [mixmeas::window [mixmeas::waveform $fast] 20e-9 50e-9 20e6 [expr {1.0 / (40 * $fastLo)}]]
    set readings [mixmeas::tones $fastWindow out [list [lindex $fastTones 0 0] $fastLo [lindex $fastTones 2 0]]]
    list [misreads $readings $fastTones 1e-3] \
        [off [mixmeas::feedthrough [lindex $readings 1 0] [lindex $readings 2 0]] \
            [expr {20 * log10(0.0011 / 0.035)}] 0.01]
} -result {{} {}}

# windows and tones that cannot be read
foreach {name arguments pattern} {
    short         {20e-9 50e-9 10e6 1e-11}  {window of 5e-08 s is shorter than one period of the base frequency (1e-07 s)}
    part_period   {20e-9 150e-9 10e6 1e-11} {window of 1.5e-07 s holds 1.5 periods of the base frequency, not a whole number}
    before_data   {5e-9 100e-9 10e6 1e-11}  {window 5e-09 to 1.05e-07 s reaches outside the data (1e-08 to 1.3e-07 s)}
    after_data    {40e-9 100e-9 10e6 1e-11} {window 4e-08 to 1.4e-07 s reaches outside the data (1e-08 to 1.3e-07 s)}
    no_start      {start 100e-9 10e6 1e-11} {window start must be a number, got 'start'}
    zero_length   {20e-9 0 10e6 1e-11}      {window length must be positive, got 0.0}
    zero_base     {20e-9 100e-9 0 1e-11}    {base frequency must be positive, got 0.0}
    negative_step {20e-9 100e-9 10e6 -1e-11} {grid step must be positive, got -1e-11}
} {
    test window-bad-$name "$name window raises an error" -body {
        mixmeas::window $wave {*}$arguments
    } -returnCodes error -result $pattern
}

foreach {name column frequencies pattern} {
    above_half   out {60e9}            {tone at 6e+10 Hz is above half the grid rate (5e+10 Hz)}
    zero         out {0}               {tone frequency must be positive, got 0.0}
    none         out {}                {no tone frequency given}
    twice        out {2.485e9 2.485e9} {tones at 2.485e9, 2.485e9 Hz cannot be told apart on this grid}
    no_column    lobase {2.475e9}      {no column 'lobase' in the waveform (columns: time, out, ifd)}
} {
    test tone-bad-$name "$name raises an error" -body {
        mixmeas::tones $window $column $frequencies
    } -returnCodes error -result $pattern
}

test tone-bad-window {a list that is no window} -body {
    mixmeas::tone {start 0} out 2.475e9
} -returnCodes error -result {not a window from mixmeas::window (no wave)}

# gains

set permutations {
    {9.2 10.1 8.7} {9.2 8.7 10.1} {10.1 9.2 8.7}
    {10.1 8.7 9.2} {8.7 9.2 10.1} {8.7 10.1 9.2}
}
foreach gains $permutations {
    test least-[join $gains _] "least and flatness of $gains" -body {
        list [mixmeas::least $gains] [off [mixmeas::flatness $gains] 1.4 1e-12]
    } -result {8.7 {}}
}

test least-equal {two equal gains} -body {
    list [mixmeas::least {9.5 9.5}] [mixmeas::flatness {9.5 9.5}]
} -result {9.5 0.0}

test gain-1 {conversion gain from amplitudes} -body {
    off [mixmeas::gain 0.04 0.01] [expr {20 * log10(4.0)}] 1e-12
} -result {}

test feedthrough-1 {LO over wanted sideband} -body {
    off [mixmeas::feedthrough 0.0012 0.04] -30.4576 1e-4
} -result {}

# 0.2 V peak into 2 x 50 ohm is 0.4 mW
test dbm-1 {0.2 V peak differential} -body {
    off [mixmeas::dbm 0.2] -3.9794 1e-4
} -result {}

test dbm-2 {1 mW} -body {
    off [mixmeas::dbm [expr {sqrt(0.1)}]] 0.0 1e-12
} -result {}

foreach {name script pattern} {
    least_none      {mixmeas::least {}}             {need at least 1 gains, got 0}
    flatness_one    {mixmeas::flatness {9.5}}        {need at least 2 gains, got 1}
    least_word      {mixmeas::least {9.5 high}}      {gain must be a number, got 'high'}
    gain_zero       {mixmeas::gain 0 0.01}           {output amplitude must be positive, got 0.0}
    gain_negative   {mixmeas::gain 0.04 -0.01}       {input amplitude must be positive, got -0.01}
    gain_nan        {mixmeas::gain NaN 0.01}         {output amplitude must be a number, got 'NaN'}
    feedthrough_0   {mixmeas::feedthrough 0 0.04}    {LO amplitude must be positive, got 0.0}
    dbm_zero        {mixmeas::dbm 0}                 {peak voltage must be positive, got 0.0}
    dbm_empty       {mixmeas::dbm {}}                {peak voltage must be a number, got ''}
    dbm_huge        {mixmeas::dbm 1e999}             {peak voltage is out of range, got Inf}
} {
    test figure-bad-$name "$name raises an error" -body $script -returnCodes error -result $pattern
}

# largest V_CE and V_BC; the largest difference at one instant is not the
# largest collector less the least emitter
set headroom [mixmeas::waveform [file join $cases headroom.dat]]

test vce-1 {largest V_CE, pairs in both orders} -body {
    list [mixmeas::vce $headroom {{c1 e1} {c2 e2}}] [mixmeas::vce $headroom {{c2 e2} {c1 e1}}] \
        [mixmeas::vce $headroom {{c1 e1}}] [mixmeas::vce $headroom {{c2 e2}}]
} -result {1.5 1.5 1.5 1.375}

test vbc-1 {largest V_BC, pairs in both orders} -body {
    list [mixmeas::vbc $headroom {{b1 c1} {b2 c2}}] [mixmeas::vbc $headroom {{b2 c2} {b1 c1}}] \
        [mixmeas::vbc $headroom {{b1 c1}}] [mixmeas::vbc $headroom {{b2 c2}}]
} -result {0.25 0.25 -0.25 0.25}

foreach {name pairs pattern} {
    none      {}            {no column pairs given for V_CE}
    single    {c1}          {'c1' is not a pair of column names for V_CE}
    triple    {{c1 e1 b1}}  {'c1 e1 b1' is not a pair of column names for V_CE}
    no_column {{c3 e3}}     {no column 'c3' in the waveform (columns: time, c1, e1, b1, c2, e2, b2)}
} {
    test vce-bad-$name "$name raises an error" -body {
        mixmeas::vce $headroom $pairs
    } -returnCodes error -result $pattern
}

# largest MOS terminal voltages; the first triple holds the largest V_GS and
# V_DS, the second the largest V_GD, a PMOS with its source high, so only
# magnitudes count
set mos [dict create time {0 1e-9 2e-9} \
    d1 {0.5 2.75 0.5} g1 {1.25 2.25 0.5} s1 {0.0 0.0 0.0} \
    d2 {0.5 0.5 0.5} g2 {2.0 1.0 1.875} s2 {3.0 3.0 3.0}]

test terminals-1 {largest V_GS, V_GD and V_DS, triples in both orders} -body {
    list [mixmeas::terminals $mos {{d1 g1 s1} {d2 g2 s2}}] [mixmeas::terminals $mos {{d2 g2 s2} {d1 g1 s1}}] \
        [mixmeas::terminals $mos {{d1 g1 s1}}] [mixmeas::terminals $mos {{d2 g2 s2}}]
} -result {{2.25 1.5 2.75} {2.25 1.5 2.75} {2.25 0.75 2.75} {2.0 1.5 2.5}}

foreach {name triples pattern} {
    none      {}              {no column triples given for MOS terminals}
    pair      {{d1 g1}}       {'d1 g1' is not a triple of column names (drain, gate, source) for MOS terminals}
    no_column {{d1 g1 s3}}    {no column 's3' in the waveform (columns: time, d1, g1, s1, d2, g2, s2)}
} {
    test terminals-bad-$name "$name raises an error" -body {
        mixmeas::terminals $mos $triples
    } -returnCodes error -result $pattern
}

# mean current
set supply [dict create time [jittered 0 130e-9 0.1e-9 0.5e-9]]
foreach time [dict get $supply time] {
    dict lappend supply current [expr {4.4e-3 + 1e-3 * sin(2 * $pi * 10e6 * $time + 0.5)}]
    dict lappend supply ramp [expr {1e6 * $time}]
}

test mean-1 {constant and sine over whole periods} -body {
    off [mixmeas::mean $supply current 20.05e-9 100e-9] 4.4e-3 1e-9
} -result {}

test mean-2 {a ramp cut between points} -body {
    list [off [mixmeas::mean $supply ramp 20.05e-9 100e-9] 70.05e-3 1e-12] \
        [off [mixmeas::mean $supply ramp 33.3e-9 1e-9] 33.8e-3 1e-12]
} -result {{} {}}

foreach {name arguments pattern} {
    before  {current -1e-9 100e-9}  {window -1e-09 to 9.9e-08 s reaches outside the data (0 to *}
    after   {current 40e-9 100e-9}  {window 4e-08 to 1.4e-07 s reaches outside the data (0 to *}
    zero    {current 20e-9 0}       {window length must be positive, got 0.0}
    column  {vcc 20e-9 100e-9}      {no column 'vcc' in the waveform (columns: time, current, ramp)}
} {
    test mean-bad-$name "$name raises an error" -body {
        mixmeas::mean $supply {*}$arguments
    } -returnCodes error -match glob -result $pattern
}

# compression of a tanh pair, I = I0 tanh(v / 2 V_T)
# for v = 2 V_T X sin(t) the partial fractions of tanh give the fundamental
# over its small-signal value as 1 + 4 / X^2 sum (1 - c / sqrt(c^2 + X^2)
# - X^2 / 2c^2) over c = (k - 1/2) pi, whose terms fall as 1/k^4
proc tanh_gain {x} {
    set sum 0.0
    for {set k 4000} {$k >= 1} {incr k -1} {
        set c [expr {($k - 0.5) * $::pi}]
        set sum [expr {$sum + (1.0 - $c / sqrt($c * $c + $x * $x) - $x * $x / (2.0 * $c * $c))}]
    }
    expr {1.0 + 4.0 * $sum / ($x * $x)}
}

# the same ratio by direct integration over one period
proc tanh_gain_direct {x} {
    set points 4096
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2.0 * $::pi * $k / $points}]
        set sum [expr {$sum + tanh($x * sin($angle)) * sin($angle)}]
    }
    expr {2.0 * $sum / $points / $x}
}

set thermal 0.025865
set smallSignal 10.0

# exact 1-dB input by bisection
set low 0.1
set high 3.0
for {set step 0} {$step < 60} {incr step} {
    set middle [expr {0.5 * ($low + $high)}]
    if {20 * log10([tanh_gain $middle]) > -1.0} {
        set low $middle
    } else {
        set high $middle
    }
}
set compressed [expr {2 * $thermal * $low}]
set compressedOutput [mixmeas::dbm [expr {$compressed * 10 ** (($smallSignal - 1) / 20.0)}]]

proc sweep {offsets} {
    set runs {}
    foreach offset $offsets {
        set drive [expr {$::compressed * 10 ** ($offset / 20.0)}]
        lappend runs [list $drive [expr {$::smallSignal + 20 * log10([tanh_gain [expr {$drive / (2 * $::thermal)}]])}]]
    }
    return $runs
}

test tanh-1 {series and direct integration agree} -body {
    set errors {}
    foreach x {0.05 0.5 0.7127 1.0 2.0} {
        set difference [expr {[tanh_gain $x] - [tanh_gain_direct $x]}]
        if {abs($difference) > 1e-9} {
            lappend errors "$x: $difference"
        }
    }
    set errors
} -result {}

test tanh-2 {the 1-dB point of the pair} -body {
    list [format %.4f $low] [format %.2f [expr {1e3 * $compressed}]] [format %.3f [expr {20 * log10([tanh_gain_direct $low])}]]
} -result {0.7127 36.87 -1.000}

foreach offsets {
    {-6 -4 -2 1}
    {-5 -3 -1 2}
    {-7 -5 -3 0.5}
    {-6 -2 1}
    {1 -6 -2 -4}
} {
    test compression-[join $offsets _] "1-dB point from runs at $offsets dB" -body {
        set fit [mixmeas::compression [sweep $offsets]]
        list \
            [off [expr {20 * log10([dict get $fit input] / $compressed)}] 0.0 0.1] \
            [off [dict get $fit output_dbm] $compressedOutput 0.1] \
            [off [dict get $fit small_signal_db] $smallSignal 0.05]
    } -result {{} {} {}}
}

set fit [mixmeas::compression [sweep {-6 -4 -2 1}]]

test confirm-1 {a last run at the fitted input} -body {
    lassign [lindex [sweep [list [expr {20 * log10([dict get $fit input] / $compressed)}]]] 0] drive gain
    off [mixmeas::confirm $fit $drive $gain] 0.0 0.1
} -result {}

foreach {name drive gain pattern} {
    gain_low  0 -0.2  {the last run's gain * dB is -0.2* dB from the 1-dB gain * dB, more than 0.1 dB}
    gain_high 0 0.15  {the last run's gain * dB is 0.15* dB from the 1-dB gain * dB, more than 0.1 dB}
    drive     0.2 0   {the last run drove * V, 0.200 dB from the fitted 1-dB input * V}
} {
    test confirm-bad-$name "a last run off by $drive dB in drive and $gain dB in gain" -body {
        mixmeas::confirm $fit [expr {[dict get $fit input] * 10 ** ($drive / 20.0)}] \
            [expr {[dict get $fit gain_db] + $gain}]
    } -returnCodes error -match glob -result $pattern
}

test confirm-bad-fit {a dict that is no fit} -body {
    mixmeas::confirm {input 0.03} 0.03 9.0
} -returnCodes error -result {not a fit from mixmeas::compression (no small_signal_db)}

foreach {name runs pattern} [list \
    none {} {a compression sweep needs at least three runs, got 0} \
    two [sweep {-6 1}] {a compression sweep needs at least three runs, got 2} \
    flat {{0.01 10.0} {0.02 10.0} {0.03 10.0} {0.04 10.0}} \
        {the sweep never reaches 1 dB of compression: at the largest drive (0.04 V) the fitted gain is *0.000 dB below its small-signal value 10.000 dB} \
    mild [sweep {-14 -12 -10 -8}] \
        {the sweep never reaches 1 dB of compression: at the largest drive * V) the fitted gain is 0.* dB below its small-signal value 10.000 dB} \
    past [sweep {3 5 7 9}] {the sweep starts past its 1-dB point*} \
    same_drive {{0.01 10.0} {0.01 9.9} {0.04 9.0}} {two runs at the same drive (0.01 V)} \
    negative {{-0.01 10.0} {0.02 9.9} {0.04 9.0}} {drive must be positive, got -0.01} \
    word {{0.01 10.0} {0.02 high} {0.04 9.0}} {gain must be a number, got 'high'} \
    unpaired {{0.01 10.0} {0.02} {0.04 9.0}} {'0.02' is not a drive and gain pair}] {
    test compression-bad-$name "$name sweep raises an error" -body {
        mixmeas::compression $runs
    } -returnCodes error -match glob -result $pattern
}

file delete -force $scratch

cleanupTests

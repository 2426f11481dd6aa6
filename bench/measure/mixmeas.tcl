namespace eval mixmeas {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
    variable load 50.0
}

# argument checks

proc mixmeas::Number {name value} {
    variable number
    if {![regexp $number $value]} {
        error "$name must be a number, got '$value'"
    }
    set value [scan $value %g]
    if {abs($value) > 1e300} {
        error "$name is out of range, got $value"
    }
    return $value
}

proc mixmeas::Positive {name value} {
    set value [Number $name $value]
    if {$value <= 0} {
        error "$name must be positive, got $value"
    }
    return $value
}

proc mixmeas::Gains {gains least} {
    if {[llength $gains] < $least} {
        error "need at least $least gains, got [llength $gains]"
    }
    set checked {}
    foreach gain $gains {
        lappend checked [Number gain $gain]
    }
    return $checked
}

proc mixmeas::Inside {times start stop} {
    set first [lindex $times 0]
    set last [lindex $times end]
    set tolerance [expr {1e-9 * ($stop - $start)}]
    if {$start < $first - $tolerance || $stop > $last + $tolerance} {
        error [format "window %.6g to %.6g s reaches outside the data (%.6g to %.6g s)" \
            $start $stop $first $last]
    }
}

# waveform files

proc mixmeas::waveform {path} {
    variable number
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read waveform $path"
    }
    set channel [open $path r]
    set text [chan read $channel]
    close $channel

    set names {}
    set previous {}
    set lineNumber 0
    foreach line [split $text \n] {
        incr lineNumber
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }

        # vector names
        if {$names eq {}} {
            set first [lindex $fields 0]
            if {[regexp $number $first]} {
                error "$path line $lineNumber: no vector names before the first row (wrdata needs wr_vecnames)"
            }
            if {$first ne "time"} {
                error "$path line $lineNumber: first column is '$first', not time (wrdata needs wr_singlescale)"
            }
            if {[llength [lsort -unique $fields]] != [llength $fields]} {
                error "$path line $lineNumber: a vector name appears twice"
            }
            set names $fields
            set width [llength $names]
            for {set index 0} {$index < $width} {incr index} {
                set columns($index) {}
            }
            continue
        }

        # one time point
        if {[llength $fields] != $width} {
            error "$path line $lineNumber: [llength $fields] fields, the header names $width"
        }
        set index 0
        foreach field $fields {
            if {![regexp $number $field]} {
                error "$path line $lineNumber: '$field' is not a number"
            }
            set value [scan $field %g]
            if {abs($value) > 1e300} {
                error "$path line $lineNumber: '$field' is out of range"
            }
            lappend columns($index) $value
            incr index
        }
        set time [lindex $columns(0) end]
        if {$previous ne {} && $time <= $previous} {
            error [format "%s line %d: time %.11g s does not increase (previous %.11g s)" \
                $path $lineNumber $time $previous]
        }
        set previous $time
    }

    if {$names eq {}} {
        error "$path is empty"
    }
    set count [llength $columns(0)]
    if {$count < 2} {
        error "$path holds $count time points, at least two are needed"
    }
    set wave {}
    set index 0
    foreach name $names {
        dict set wave $name $columns($index)
        incr index
    }
    return $wave
}

proc mixmeas::column {wave name} {
    if {![dict exists $wave $name]} {
        error "no column '$name' in the waveform (columns: [join [dict keys $wave] {, }])"
    }
    return [dict get $wave $name]
}

# tones

# interpolation index and fraction of every grid point
# in strict mode an empty list comes back at the first point between samples
proc mixmeas::Grid {times start step count strict} {
    set last [expr {[llength $times] - 2}]
    set index 0
    set indices {}
    set fractions {}
    for {set point 0} {$point < $count} {incr point} {
        set time [expr {$start + $point * $step}]
        while {$index < $last && [lindex $times [expr {$index + 1}]] <= $time} {
            incr index
        }
        set left [lindex $times $index]
        set right [lindex $times [expr {$index + 1}]]
        set fraction [expr {min(1.0, max(0.0, ($time - $left) / ($right - $left)))}]
        if {$strict && $fraction > 1e-4 && $fraction < 1.0 - 1e-4} {
            return {}
        }
        lappend indices $index
        lappend fractions $fraction
    }
    return [list $indices $fractions]
}

proc mixmeas::window {wave start span base step} {
    set start [Number "window start" $start]
    set span [Positive "window length" $span]
    set base [Positive "base frequency" $base]
    set step [Positive "grid step" $step]

    set period [expr {1.0 / $base}]
    if {$span < $period * (1.0 - 1e-9)} {
        error [format "window of %.6g s is shorter than one period of the base frequency (%.6g s)" \
            $span $period]
    }
    set cycles [expr {$span * $base}]
    if {abs($cycles - round($cycles)) > 1e-6} {
        error [format "window of %.6g s holds %.6g periods of the base frequency, not a whole number" \
            $span $cycles]
    }
    set times [column $wave time]
    Inside $times $start [expr {$start + $span}]

    # the grid is put on the samples themselves when they are uniform and no
    # coarser than the step asked for, because a grid that falls between 10 ps
    # samples of a 2.5 GHz tone loses about 0.2 % of its amplitude
    set count [expr {int(ceil($span / $step * (1.0 - 1e-9)))}]
    set grid {}
    set first [lsearch -sorted -real -bisect $times [expr {$start + 1e-9 * $span}]]
    if {$first >= 0 && $first < [llength $times] - 1} {
        set spacing [expr {[lindex $times [expr {$first + 1}]] - [lindex $times $first]}]
        set points [expr {round($span / $spacing)}]
        if {$spacing <= $step * (1.0 + 1e-9) && $points <= 2 * $count} {
            set grid [Grid $times $start [expr {$span / $points}] $points 1]
            if {$grid ne {}} {
                set count $points
            }
        }
    }
    if {$grid eq {}} {
        set grid [Grid $times $start [expr {$span / $count}] $count 0]
    }

    lassign $grid indices fractions
    return [dict create wave $wave start $start span $span step [expr {$span / $count}] \
        count $count indices $indices fractions $fractions]
}

proc mixmeas::tones {window column frequencies} {
    foreach key {wave start step count indices fractions} {
        if {![dict exists $window $key]} {
            error "not a window from mixmeas::window (no $key)"
        }
        set $key [dict get $window $key]
    }
    if {[llength $frequencies] == 0} {
        error "no tone frequency given"
    }
    set omegas {}
    foreach frequency $frequencies {
        set frequency [Positive "tone frequency" $frequency]
        if {$frequency * $step >= 0.5} {
            error [format "tone at %.6g Hz is above half the grid rate (%.6g Hz)" \
                $frequency [expr {0.5 / $step}]]
        }
        lappend omegas [expr {2.0 * acos(-1) * $frequency}]
    }
    set values [column $wave $column]

    # the tones are fitted together with the window mean by least squares, so
    # that their images at -f cancel; a plain DFT reads them into an off-bin
    # tone, and with a 20 MHz IF in 50 ns each sideband puts 0.13 % of itself
    # into the LO reading, up to 0.7 dB on an LO at -30 dBc
    set size [expr {1 + 2 * [llength $omegas]}]
    set gram [lrepeat [expr {$size * $size}] 0.0]
    set right [lrepeat $size 0.0]
    set point 0
    foreach index $indices fraction $fractions {
        set left [lindex $values $index]
        set sample [expr {$left + $fraction * ([lindex $values [expr {$index + 1}]] - $left)}]
        set time [expr {$start + $point * $step}]
        set basis 1.0
        foreach omega $omegas {
            lappend basis [expr {cos($omega * $time)}] [expr {sin($omega * $time)}]
        }
        set row 0
        foreach first $basis {
            lset right $row [expr {[lindex $right $row] + $sample * $first}]
            set cell [expr {$row * $size + $row}]
            foreach second [lrange $basis $row end] {
                lset gram $cell [expr {[lindex $gram $cell] + $first * $second}]
                incr cell
            }
            incr row
        }
        incr point
    }

    set matrix {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set col 0} {$col < $size} {incr col} {
            lappend line [lindex $gram [expr {min($row, $col) * $size + max($row, $col)}]]
        }
        lappend matrix $line
    }
    if {[catch {Solve $matrix $right} solution]} {
        error "tones at [join $frequencies {, }] Hz cannot be told apart on this grid"
    }
    set result {}
    foreach {inPhase quadrature} [lrange $solution 1 end] {
        lappend result [list [expr {hypot($inPhase, $quadrature)}] [expr {atan2(-$quadrature, $inPhase)}]]
    }
    return $result
}

proc mixmeas::tone {window column frequency} {
    lindex [tones $window $column [list $frequency]] 0
}

# gaussian elimination with partial pivoting, matrix as a list of rows
proc mixmeas::Solve {matrix right} {
    set size [llength $right]
    set scale 0.0
    foreach row $matrix {
        foreach value $row {
            set scale [expr {max($scale, abs($value))}]
        }
    }
    for {set col 0} {$col < $size} {incr col} {
        set pivot $col
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $col]) > abs([lindex $matrix $pivot $col])} {
                set pivot $row
            }
        }
        if {abs([lindex $matrix $pivot $col]) <= 1e-9 * $scale} {
            error "singular system"
        }
        if {$pivot != $col} {
            set swap [lindex $matrix $col]
            lset matrix $col [lindex $matrix $pivot]
            lset matrix $pivot $swap
            set swap [lindex $right $col]
            lset right $col [lindex $right $pivot]
            lset right $pivot $swap
        }
        for {set row [expr {$col + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $col] / [lindex $matrix $col $col]}]
            for {set other $col} {$other < $size} {incr other} {
                lset matrix $row $other [expr {[lindex $matrix $row $other] - $factor * [lindex $matrix $col $other]}]
            }
            lset right $row [expr {[lindex $right $row] - $factor * [lindex $right $col]}]
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set value [lindex $right $row]
        for {set col [expr {$row + 1}]} {$col < $size} {incr col} {
            set value [expr {$value - [lindex $matrix $row $col] * [lindex $solution $col]}]
        }
        lset solution $row [expr {$value / [lindex $matrix $row $row]}]
    }
    return $solution
}

# figures

proc mixmeas::gain {output input} {
    set output [Positive "output amplitude" $output]
    set input [Positive "input amplitude" $input]
    return [expr {20.0 * log10($output / $input)}]
}

proc mixmeas::least {gains} {
    return [tcl::mathfunc::min {*}[Gains $gains 1]]
}

proc mixmeas::flatness {gains} {
    set gains [Gains $gains 2]
    return [expr {[tcl::mathfunc::max {*}$gains] - [tcl::mathfunc::min {*}$gains]}]
}

proc mixmeas::feedthrough {lo wanted} {
    set lo [Positive "LO amplitude" $lo]
    set wanted [Positive "wanted sideband amplitude" $wanted]
    return [expr {20.0 * log10($lo / $wanted)}]
}

proc mixmeas::dbm {peak} {
    variable load
    set peak [Positive "peak voltage" $peak]
    return [expr {10.0 * log10($peak * $peak / (2.0 * $load) / 1e-3)}]
}

proc mixmeas::Largest {wave pairs what} {
    if {[llength $pairs] == 0} {
        error "no column pairs given for $what"
    }
    set largest {}
    foreach pair $pairs {
        if {[llength $pair] != 2} {
            error "'$pair' is not a pair of column names for $what"
        }
        lassign $pair high low
        foreach first [column $wave $high] second [column $wave $low] {
            set difference [expr {$first - $second}]
            if {$largest eq {} || $difference > $largest} {
                set largest $difference
            }
        }
    }
    return $largest
}

proc mixmeas::vce {wave pairs} {
    Largest $wave $pairs V_CE
}

proc mixmeas::vbc {wave pairs} {
    Largest $wave $pairs V_BC
}

# largest |V_GS|, |V_GD| and |V_DS| over MOS triples {drain gate source},
# each over every instant, returned in that order
proc mixmeas::terminals {wave triples} {
    if {[llength $triples] == 0} {
        error "no column triples given for MOS terminals"
    }
    set gs 0.0
    set gd 0.0
    set ds 0.0
    foreach triple $triples {
        if {[llength $triple] != 3} {
            error "'$triple' is not a triple of column names (drain, gate, source) for MOS terminals"
        }
        lassign $triple drain gate source
        foreach d [column $wave $drain] g [column $wave $gate] s [column $wave $source] {
            set gs [expr {max($gs, abs($g - $s))}]
            set gd [expr {max($gd, abs($g - $d))}]
            set ds [expr {max($ds, abs($d - $s))}]
        }
    }
    list $gs $gd $ds
}

# trapezoids on the simulator's own time points, cut at the window edges
proc mixmeas::mean {wave column start span} {
    set start [Number "window start" $start]
    set span [Positive "window length" $span]
    set stop [expr {$start + $span}]
    set times [column $wave time]
    set values [column $wave $column]
    Inside $times $start $stop

    set area 0.0
    set count [llength $times]
    for {set index 0} {$index < $count - 1} {incr index} {
        set left [lindex $times $index]
        set right [lindex $times [expr {$index + 1}]]
        if {$right <= $start} {
            continue
        }
        if {$left >= $stop} {
            break
        }
        set from [expr {max($left, $start)}]
        set to [expr {min($right, $stop)}]
        set leftValue [lindex $values $index]
        set slope [expr {([lindex $values [expr {$index + 1}]] - $leftValue) / ($right - $left)}]
        set fromValue [expr {$leftValue + $slope * ($from - $left)}]
        set toValue [expr {$leftValue + $slope * ($to - $left)}]
        set area [expr {$area + 0.5 * ($to - $from) * ($fromValue + $toValue)}]
    }
    return [expr {$area / $span}]
}

# compression

# least squares of gain against x = (drive / largest drive)^2 by a quadratic
proc mixmeas::Fit {xs gains} {
    set matrix [lrepeat 3 [lrepeat 3 0.0]]
    set right [lrepeat 3 0.0]
    foreach x $xs gain $gains {
        set powers [list 1.0 $x [expr {$x * $x}]]
        for {set row 0} {$row < 3} {incr row} {
            lset right $row [expr {[lindex $right $row] + [lindex $powers $row] * $gain}]
            for {set col 0} {$col < 3} {incr col} {
                lset matrix $row $col [expr {[lindex $matrix $row $col] + [lindex $powers $row] * [lindex $powers $col]}]
            }
        }
    }
    if {[catch {Solve $matrix $right} coefficients]} {
        error "the compression fit is singular (drives too close together)"
    }
    return $coefficients
}

proc mixmeas::compression {sweep} {
    if {[llength $sweep] < 3} {
        error "a compression sweep needs at least three runs, got [llength $sweep]"
    }
    set runs {}
    foreach run $sweep {
        if {[llength $run] != 2} {
            error "'$run' is not a drive and gain pair"
        }
        lassign $run drive gain
        lappend runs [list [Positive "drive" $drive] [Number "gain" $gain]]
    }
    set runs [lsort -real -index 0 $runs]
    set previous {}
    foreach run $runs {
        set drive [lindex $run 0]
        if {$previous ne {} && $drive <= $previous * (1.0 + 1e-6)} {
            error "two runs at the same drive ($drive V)"
        }
        set previous $drive
    }

    # fit
    set largest [lindex $runs end 0]
    set xs {}
    set gains {}
    foreach run $runs {
        lassign $run drive gain
        lappend xs [expr {($drive / $largest) ** 2}]
        lappend gains $gain
    }
    lassign [Fit $xs $gains] small slope curve
    set residual 0.0
    foreach x $xs gain $gains {
        set residual [expr {max($residual, abs($small + $slope * $x + $curve * $x * $x - $gain))}]
    }

    # 1-dB point at the least root of 1 + slope x + curve x^2
    set roots {}
    if {abs($curve) < 1e-12} {
        if {$slope < 0} {
            lappend roots [expr {-1.0 / $slope}]
        }
    } else {
        set discriminant [expr {$slope * $slope - 4.0 * $curve}]
        if {$discriminant >= 0} {
            set half [expr {-0.5 * ($slope + ($slope < 0 ? -1 : 1) * sqrt($discriminant))}]
            if {$half != 0} {
                lappend roots [expr {$half / $curve}] [expr {1.0 / $half}]
            }
        }
    }
    set point {}
    foreach root $roots {
        if {$root > 0 && ($point eq {} || $root < $point)} {
            set point $root
        }
    }
    set reached [expr {$small - ($small + $slope + $curve)}]
    if {$point eq {} || $point > 1.0 + 1e-9} {
        error [format "the sweep never reaches 1 dB of compression: at the largest drive (%.4g V) the fitted gain is %.3f dB below its small-signal value %.3f dB" \
            $largest $reached $small]
    }
    if {$point < [lindex $xs 0] * (1.0 - 1e-9)} {
        error [format "the sweep starts past its 1-dB point: the least drive (%.4g V) is already %.3f dB below the fitted small-signal gain %.3f dB" \
            [lindex $runs 0 0] [expr {$small - [lindex $gains 0]}] $small]
    }

    set input [expr {$largest * sqrt($point)}]
    set gain [expr {$small - 1.0}]
    return [dict create input $input output_dbm [dbm [expr {$input * 10.0 ** ($gain / 20.0)}]] \
        small_signal_db $small gain_db $gain residual_db $residual]
}

proc mixmeas::confirm {fit drive gain {tolerance 0.1}} {
    foreach key {input small_signal_db} {
        if {![dict exists $fit $key]} {
            error "not a fit from mixmeas::compression (no $key)"
        }
    }
    set input [dict get $fit input]
    set target [expr {[dict get $fit small_signal_db] - 1.0}]
    set drive [Positive "drive" $drive]
    set gain [Number "gain" $gain]
    set tolerance [Positive "tolerance" $tolerance]

    set offset [expr {20.0 * log10($drive / $input)}]
    if {abs($offset) > $tolerance} {
        error [format "the last run drove %.4g V, %.3f dB from the fitted 1-dB input %.4g V" \
            $drive $offset $input]
    }
    set miss [expr {$gain - $target}]
    if {abs($miss) > $tolerance} {
        error [format "the last run's gain %.3f dB is %.3f dB from the 1-dB gain %.3f dB, more than %g dB" \
            $gain $miss $target $tolerance]
    }
    return $miss
}

package provide mixmeas 0.1

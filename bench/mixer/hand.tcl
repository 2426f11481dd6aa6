namespace eval hand {
    variable boltzmann 1.380649e-23
    variable charge 1.602176634e-19
    variable pi [expr {acos(-1)}]

    # rppd at res_typ: sheet, width offset and end resistance of the kit's model
    variable sheet 260.0
    variable widthOffset 0.012
    variable endResistance 35.0
}

proc hand::Positive {name value} {
    if {![string is double -strict $value] || !($value > 0) || $value > 1e300} {
        error "$name must be a positive number, got '$value'"
    }
    return $value
}

proc hand::thermal {celsius} {
    variable boltzmann
    variable charge
    if {![string is double -strict $celsius] || $celsius <= -273.15} {
        error "temperature must be above absolute zero in C, got '$celsius'"
    }
    expr {$boltzmann * ($celsius + 273.15) / $charge}
}

# one rppd unit in ohm, w and l in um
proc hand::rppd {width length} {
    variable sheet
    variable widthOffset
    variable endResistance
    set width [Positive "rppd width" $width]
    set length [Positive "rppd length" $length]
    expr {$sheet * $length / ($width + $widthOffset) + 2.0 * $endResistance / $width}
}

# fundamental of a tanh pair driven by a cosine of peak differential
# amplitude V, over the 4/pi of hard switching
proc hand::efficiency {amplitude temperature} {
    variable pi
    set amplitude [Positive "LO amplitude" $amplitude]
    set x [expr {$amplitude / (2.0 * [thermal $temperature])}]
    set points 4096
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2.0 * $pi * ($k + 0.5) / $points}]
        set sum [expr {$sum + tanh($x * cos($angle)) * cos($angle)}]
    }
    expr {(2.0 * $sum / $points) / (4.0 / $pi)}
}

# conversion gain in dB: (2/pi) R_L / (R_E + r_e), the switching efficiency
# and a single output pole
proc hand::gain {load degeneration tail amplitude temperature pole frequency} {
    variable pi
    set load [Positive "load resistance" $load]
    set degeneration [Positive "degeneration" $degeneration]
    set tail [Positive "tail current" $tail]
    set pole [Positive "output pole" $pole]
    set frequency [Positive "frequency" $frequency]
    set emitter [expr {[thermal $temperature] / ($tail / 2.0)}]
    set linear [expr {2.0 / $pi * $load / ($degeneration + $emitter)}]
    set roll [expr {1.0 / sqrt(1.0 + ($frequency / $pole) ** 2)}]
    expr {20.0 * log10($linear * [efficiency $amplitude $temperature] * $roll)}
}

# differential output current of a degenerated pair at input v, from
# v = 2 V_T atanh(d / I) + R_E d, by bisection on d in (-I, I)
proc hand::PairCurrent {input degeneration tail thermal} {
    set low [expr {-$tail * (1.0 - 1e-15)}]
    set high [expr {$tail * (1.0 - 1e-15)}]
    for {set step 0} {$step < 200} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set ratio [expr {$middle / $tail}]
        set value [expr {$thermal * log((1.0 + $ratio) / (1.0 - $ratio)) + $degeneration * $middle}]
        if {$value < $input} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {0.5 * ($low + $high)}
}

# fundamental over input of the pair at peak differential drive v
proc hand::PairGain {drive degeneration tail thermal} {
    variable pi
    set points 512
    set sum 0.0
    for {set k 0} {$k < $points} {incr k} {
        set angle [expr {2.0 * $pi * ($k + 0.5) / $points}]
        set sum [expr {$sum + [PairCurrent [expr {$drive * cos($angle)}] $degeneration $tail $thermal] * cos($angle)}]
    }
    expr {2.0 * $sum / $points / $drive}
}

# input drive (V peak differential) and output power (dBm) where the pair's
# fundamental has fallen 1 dB, the output taken at gain_db less 1 dB
proc hand::p1db {degeneration tail temperature gain} {
    set degeneration [Positive "degeneration" $degeneration]
    set tail [Positive "tail current" $tail]
    if {![string is double -strict $gain]} {
        error "gain must be a number in dB, got '$gain'"
    }
    set thermal [thermal $temperature]
    set small [PairGain 1e-6 $degeneration $tail $thermal]
    set target [expr {$small * 10.0 ** (-1.0 / 20.0)}]
    set low 1e-4
    set high [expr {4.0 * $tail * $degeneration + 40.0 * $thermal}]
    if {[PairGain $high $degeneration $tail $thermal] > $target} {
        error "no 1-dB point below [format %.3g $high] V"
    }
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {[PairGain $middle $degeneration $tail $thermal] > $target} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set drive [expr {0.5 * ($low + $high)}]
    set output [expr {$drive * 10.0 ** (($gain - 1.0) / 20.0)}]
    list $drive [expr {10.0 * log10($output * $output / 100.0 / 1e-3)}]
}

# a simulated figure against its hand value: a difference in dB or a ratio,
# held to limit either way; returns {passed text}
proc hand::judge {simulated expected limit kind unit} {
    foreach {name value} [list simulated $simulated expected $expected limit $limit] {
        if {![string is double -strict $value]} {
            error "$name value must be a number, got '$value'"
        }
    }
    switch -- $kind {
        difference {
            set miss [expr {$simulated - $expected}]
            set text [format "%.3f against hand %.3f, %+.3f %s" $simulated $expected $miss $unit]
        }
        ratio {
            if {$expected == 0} {
                error "a ratio needs a hand value other than zero"
            }
            set miss [expr {$simulated / $expected - 1.0}]
            set text [format "%.4f against hand %.4f, ratio %.4f" $simulated $expected [expr {$simulated / $expected}]]
        }
        default {
            error "kind must be difference or ratio, got '$kind'"
        }
    }
    list [expr {abs($miss) <= $limit}] $text
}

package provide mixhand 0.1

# output noise of the frozen-LO average by part, as a dict of differential
# output current densities in A^2/Hz: source, pair, degeneration, loads,
# partition and quad_bases. VALUES is a dict of: source (differential,
# ohm), load and degeneration (a side, ohm), tail (A), amplitude (LO peak
# difference at the quad bases, V), temperature (C), pair_rb and pair_re
# (one pair unit's base and emitter resistance, ohm), pair_units (a side),
# beta, quad_rb (one quad transistor's base resistance, ohm). The IF side
# reaches the output through the pair's transconductance times the
# switching; the loads directly; the quad as its partition noise 2 q I_e
# sech^2 and its base resistance through the switching pairs' slope.
proc hand::noiseTerms {values} {
    variable boltzmann
    variable charge
    variable pi
    foreach name {source load degeneration tail amplitude temperature pair_rb pair_re pair_units beta quad_rb} {
        if {![dict exists $values $name]} {
            error "noise: no value for $name"
        }
    }
    dict with values {}
    foreach name {source load degeneration tail amplitude pair_rb pair_re pair_units beta quad_rb} {
        Positive $name [set $name]
    }
    set thermal [thermal $temperature]
    set kt4 [expr {4.0 * $boltzmann * ($temperature + 273.15)}]
    set side [expr {$tail / 2.0}]
    set emitter [expr {$thermal / $side}]
    set rb [expr {$pair_rb / $pair_units}]
    set re [expr {$pair_re / $pair_units}]
    set transconductance [expr {1.0 / ($degeneration + $re + $emitter)}]

    # averages over the LO period of tanh^2, sech^2 and sech^4 of v / 2 V_T
    set x [expr {$amplitude / (2.0 * $thermal)}]
    set points 4096
    set square 0.0
    set slope 0.0
    set slope2 0.0
    for {set k 0} {$k < $points} {incr k} {
        set t [expr {tanh($x * cos(2.0 * $pi * ($k + 0.5) / $points))}]
        set square [expr {$square + $t * $t}]
        set slope [expr {$slope + 1.0 - $t * $t}]
        set slope2 [expr {$slope2 + (1.0 - $t * $t) ** 2}]
    }
    set square [expr {$square / $points}]
    set slope [expr {$slope / $points}]
    set slope2 [expr {$slope2 / $points}]

    # input-referred differential densities in V^2/Hz, both sides
    set base [expr {2.0 * 2.0 * $charge * $side / $beta * ($source / 2.0 + $rb) ** 2}]
    set pair [expr {$kt4 * (2.0 * $rb + 2.0 * $re + $emitter) + $base}]
    set gain [expr {$transconductance ** 2 * $square}]
    dict create \
        source [expr {$kt4 * $source * $gain}] \
        pair [expr {$pair * $gain}] \
        degeneration [expr {$kt4 * 2.0 * $degeneration * $gain}] \
        loads [expr {2.0 * $kt4 / $load}] \
        partition [expr {2.0 * $charge * $tail * $slope}] \
        quad_bases [expr {4.0 * $kt4 * $quad_rb * ($side / (2.0 * $thermal)) ** 2 * $slope2}]
}

# double-sideband noise figure in dB of the same terms
proc hand::noise {values} {
    set terms [noiseTerms $values]
    set total 0.0
    foreach value [dict values $terms] {
        set total [expr {$total + $value}]
    }
    expr {10.0 * log10($total / [dict get $terms source])}
}

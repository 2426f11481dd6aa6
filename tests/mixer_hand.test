package require tcltest
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root bench mixer hand.tcl]
set pi [expr {acos(-1)}]

proc off {value expected tolerance} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        return "got $value, expected $expected"
    }
    return {}
}

# thermal voltage and rppd units

test thermal-room "V_T at 27 C" -body {
    off [hand::thermal 27] 0.025865 1e-5
} -result {}

test thermal-below-zero "a temperature below absolute zero fails" -body {
    hand::thermal -300
} -returnCodes error -match glob -result "temperature must be above absolute zero*"

test rppd-unit "the degeneration unit against the leaf value of 551.9 ohm" -body {
    off [hand::rppd 2 4] [expr {260.0 * 4 / 2.012 + 35.0}] 1e-9
} -result {}

test rppd-garbled "a width that is no number fails" -body {
    hand::rppd two 4
} -returnCodes error -result "rppd width must be a positive number, got 'two'"

# switching efficiency

test efficiency-small "a small LO gives the linear pair, (x - x^3 / 4) pi / 4" -body {
    set x [expr {0.001 / (2 * [hand::thermal 27])}]
    off [hand::efficiency 0.001 27] [expr {$pi * ($x - $x ** 3 / 4) / 4}] 1e-9
} -result {}

test efficiency-large "a large LO gives hard switching" -body {
    off [hand::efficiency 20 27] 1.0 1e-4
} -result {}

# fundamental of tanh(x cos) from the partial fractions of tanh, as in measure.test
proc tanh_fundamental {x} {
    set sum 0.0
    for {set k 4000} {$k >= 1} {incr k -1} {
        set c [expr {($k - 0.5) * $::pi}]
        set sum [expr {$sum + (1.0 - $c / sqrt($c * $c + $x * $x) - $x * $x / (2.0 * $c * $c))}]
    }
    expr {$x * (1.0 + 4.0 * $sum / ($x * $x))}
}

test efficiency-series "0.25 V at 27 C against the series of tanh" -body {
    set x [expr {0.25 / (2 * [hand::thermal 27])}]
    off [hand::efficiency 0.25 27] [expr {[tanh_fundamental $x] / (4.0 / $pi)}] 1e-5
} -result {}

test efficiency-missing "no amplitude fails" -body {
    hand::efficiency {} 27
} -returnCodes error -result "LO amplitude must be a positive number, got ''"

# gain

test gain-formula "2/pi R_L/(R_E + r_e), efficiency and pole, by hand" -body {
    set thermal [hand::thermal 27]
    set emitter [expr {$thermal / 1.6e-3}]
    set expected [expr {20 * log10(2 / $pi * 263.0 / (27.6 + $emitter) \
        * [hand::efficiency 0.25 27] / sqrt(1 + (2.4425 / 4.5) ** 2))}]
    off [hand::gain 263.0 27.6 3.2e-3 0.25 27 4.5 2.4425] $expected 1e-9
} -result {}

test gain-pole-edge "the gain falls 3 dB at the pole" -body {
    set at [hand::gain 263.0 27.6 3.2e-3 0.25 27 4.5 4.5]
    set below [hand::gain 263.0 27.6 3.2e-3 0.25 27 4.5 1e-6]
    off [expr {$below - $at}] [expr {10 * log10(2)}] 1e-6
} -result {}

test gain-load-order "a larger load gives more gain, in both orders" -body {
    list [expr {[hand::gain 300 27.6 3.2e-3 0.25 27 4.5 2.4] > [hand::gain 250 27.6 3.2e-3 0.25 27 4.5 2.4]}] \
        [expr {[hand::gain 250 27.6 3.2e-3 0.25 27 4.5 2.4] < [hand::gain 300 27.6 3.2e-3 0.25 27 4.5 2.4]}]
} -result {1 1}

test gain-zero-tail "a tail of zero fails" -body {
    hand::gain 263.0 27.6 0 0.25 27 4.5 2.4425
} -returnCodes error -result "tail current must be a positive number, got '0'"

# 1-dB point of the degenerated pair

# undegenerated pair: the 1-dB input by bisection on the series of tanh
proc tanh_p1db {thermal} {
    set low 0.1
    set high 3.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        if {20 * log10([tanh_fundamental $middle] / $middle) > -1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {2 * $thermal * $low}
}

test p1db-tanh "with no degeneration the pair is a tanh" -body {
    set thermal [hand::thermal 27]
    lassign [hand::p1db 1e-9 1e-3 27 0] drive power
    off $drive [tanh_p1db $thermal] 2e-5
} -result {}

test p1db-power "output power is the drive at the gain less 1 dB into 50 ohm" -body {
    lassign [hand::p1db 27.6 3.2e-3 27 10] drive power
    set output [expr {$drive * 10 ** (9.0 / 20)}]
    off $power [expr {10 * log10($output ** 2 / 100 / 1e-3)}] 1e-9
} -result {}

test p1db-degeneration-order "more degeneration compresses later, in both orders" -body {
    set light [lindex [hand::p1db 10 3.2e-3 27 10] 0]
    set heavy [lindex [hand::p1db 40 3.2e-3 27 10] 0]
    list [expr {$heavy > $light}] [expr {$light < $heavy}]
} -result {1 1}

# a hard clipper at level L keeps (2/pi)(asin(u) + u sqrt(1 - u^2)) of its
# fundamental, u = L / A
proc clipper_p1db {level} {
    set low 1.0
    set high 3.0
    for {set step 0} {$step < 60} {incr step} {
        set middle [expr {0.5 * ($low + $high)}]
        set u [expr {1.0 / $middle}]
        if {20 * log10(2 / $::pi * (asin($u) + $u * sqrt(1 - $u * $u))) > -1.0} {
            set low $middle
        } else {
            set high $middle
        }
    }
    expr {$level * $low}
}

test p1db-clipper "with strong degeneration the pair clips at I R_E" -body {
    set drive [lindex [hand::p1db 1e5 1e-3 27 0] 0]
    off [expr {$drive / [clipper_p1db 100.0]}] 1.0 0.003
} -result {}

test p1db-garbled "a gain that is no number fails" -body {
    hand::p1db 27.6 3.2e-3 27 ten
} -returnCodes error -result "gain must be a number in dB, got 'ten'"

# judging a figure against its hand value

test judge-difference-inside "1.499 dB off passes at 1.5 dB" -body {
    lindex [hand::judge 10.0 11.499 1.5 difference dB] 0
} -result 1

test judge-difference-over "1.501 dB off fails, in both senses" -body {
    list [lindex [hand::judge 10.0 11.501 1.5 difference dB] 0] \
        [lindex [hand::judge 11.501 10.0 1.5 difference dB] 0]
} -result {0 0}

test judge-ratio-edges "a ratio just inside and just past 5 %, both sides" -body {
    list [lindex [hand::judge 1.0499 1.0 0.05 ratio {}] 0] [lindex [hand::judge 1.0501 1.0 0.05 ratio {}] 0] \
        [lindex [hand::judge 0.9501 1.0 0.05 ratio {}] 0] [lindex [hand::judge 0.9499 1.0 0.05 ratio {}] 0]
} -result {1 0 1 0}

test judge-factor-two "a factor of 2 in the supply fails" -body {
    lindex [hand::judge 7.2 3.6 0.05 ratio {}] 0
} -result 0

test judge-garbled "a figure that is no number fails" -body {
    hand::judge nan? 1.0 0.05 ratio {}
} -returnCodes error -result "simulated value must be a number, got 'nan?'"

test judge-kind "an unknown kind fails" -body {
    hand::judge 1.0 1.0 0.05 percent {}
} -returnCodes error -result "kind must be difference or ratio, got 'percent'"

# the noise figure: with the LO switching hard (1e6 V at the bases), no
# load noise (1e12 ohm) and no base current (beta 1e12), the quad's terms
# vanish and only the input side is left, 1 + (2 r_b + 2 r_e' + 2 R_E +
# r_e) / R_s with r_e = V_T / (I_tail / 2) and the unit values over 64
set noiseValues [dict create source 100.0 load 1e12 degeneration 26.3 tail 3.2e-3 amplitude 1e6 \
    temperature 27 pair_rb 108.0 pair_re 28.5 pair_units 64 beta 1e12 quad_rb 28.0]

test noise-1.input_side "the input side alone by hand" -body {
    set emitter [expr {1.380649e-23 * 300.15 / 1.602176634e-19 / 1.6e-3}]
    set expected [expr {10.0 * log10(1.0 + (2.0 * 108.0 / 64 + 2.0 * 28.5 / 64 + 2.0 * 26.3 + $emitter) / 100.0)}]
    off [hand::noise $noiseValues] $expected 1e-4
} -result {}

# at the block's values each output term adds noise
test noise-1.terms "loads, base current and quad each raise the figure" -body {
    set block [dict merge $noiseValues {load 263.0 amplitude 0.2523 beta 253.0}]
    set all [hand::noise $block]
    list [expr {$all > [hand::noise [dict merge $block {load 1e12}]]}] \
        [expr {$all > [hand::noise [dict merge $block {beta 1e12}]]}] \
        [expr {$all > [hand::noise [dict merge $block {quad_rb 1e-9}]]}] \
        [expr {$all > [hand::noise $noiseValues]}]
} -result {1 1 1 1}

test noise-1.missing "a missing value fails" -body {
    hand::noise [dict remove $noiseValues quad_rb]
} -returnCodes error -result {noise: no value for quad_rb}

test noise-1.garbled "a garbled value fails" -body {
    hand::noise [dict merge $noiseValues {tail 3.2mA}]
} -returnCodes error -result {tail must be a positive number, got '3.2mA'}

# the driver on missing inputs

set driver [file join $root bench mixer hand_check.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] mixer_hand.[pid]]
file mkdir $scratch

test driver-no-runs "a spec folder with no runs fails and prints no comparison" -body {
    set failed [catch {exec tclsh $driver [file join $scratch none] 2>@1} output]
    list $failed [regexp {passed} $output] [regexp {^hand_check: } $output]
} -result {1 0 1}

test driver-no-schematic "a schematic folder without the mixer fails" -body {
    set failed [catch {exec tclsh $driver [file join $scratch none] $scratch 2>@1} output]
    list $failed [string match "*cannot read [file join $scratch mixer.spice]*" $output]
} -result {1 1}

file delete -force $scratch
cleanupTests

# Compares the typical-corner figures of the mixer benches with hand values
# taken from the schematic's sizes:
#   tclsh bench/mixer/hand_check.tcl [spec folder] [schematic folder] [pole folder]
# The spec folder holds signoff's run folders (BENCH/typical); the default is
# that of make check. The output_pole bench feeds no row, so signoff run
# leaves it out, and make check runs it with signoff sim into the pole folder.

set here [file dirname [file normalize [info script]]]
source [file join $here hand.tcl]
source [file join $here conversion.tcl]
source [file join $here compression.tcl]

set root [file dirname [file dirname $here]]
set runs [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff mixer spec]}]
set schematics [expr {$argc > 1 ? [lindex $argv 1] : [file join $root schematic]}]
set poles [expr {$argc > 2 ? [lindex $argv 2] : $runs}]

# limits of the comparison
set gainLimit 1.5
set compressionLimit 1.5
set supplyLimit 0.05
set noiseLimit 1.5
set temperature 27
set frequency 2.4425

# output common mode taken for the sense divider's current
set outputCommon 2.0

# npn13G2 of the kit's VBIC model at typical: rbx + rbi and re scale as
# (4/Nx)^0.95 and 4/Nx from 6.93 + 22.0 ohm and 7.13 ohm, beta is is/ibei
proc base_resistance {nx} {
    expr {(6.93 + 22.0) * pow(4.0 / $nx, 0.95)}
}
set emitterResistance [expr {7.13 * 4.0}]
set beta [expr {4.81e-17 / 1.9e-19}]

proc lines_of {path} {
    if {[catch {open $path} channel]} {
        error "cannot read $path"
    }
    set text [read $channel]
    close $channel
    split $text \n
}

proc parameter {line name path} {
    if {![regexp -nocase "\\m$name=(\[0-9.eE+-\]+)u\\M" $line -> value]} {
        error "$path: no $name in '$line'"
    }
    return $value
}

# one X line of a netlist by its instance name
proc instance {path name} {
    foreach line [lines_of $path] {
        if {[lindex $line 0] eq $name} {
            return $line
        }
    }
    error "$path: no instance $name"
}

proc count {path pattern} {
    set count 0
    foreach line [lines_of $path] {
        if {[regexp -nocase $pattern $line]} {
            incr count
        }
    }
    if {$count == 0} {
        error "$path: nothing matches $pattern"
    }
    return $count
}

# parallel units of resistor 1 of an rppd array leaf
proc array_resistance {path} {
    set lines [lsearch -all -inline -regexp [lines_of $path] {^XR1_}]
    if {$lines eq {}} {
        error "$path: no units of resistor 1"
    }
    set first [lindex $lines 0]
    set unit [hand::rppd [parameter $first w $path] [parameter $first l $path]]
    expr {$unit / [llength $lines]}
}

proc parameter_plain {line name} {
    if {![regexp "\\m$name=(\[0-9\]+)\\M" $line -> value]} {
        error "no $name in '$line'"
    }
    return $value
}

proc figure_of {path name} {
    foreach line [lines_of $path] {
        if {[regexp "^$name = (\\S+)\$" $line -> value] && [string is double -strict $value]} {
            return $value
        }
    }
    error "$path: no figure $name"
}

if {[catch {
    # hand values from the netlists
    set mixer [file join $schematics mixer.spice]
    set core [instance $mixer XRCORE]
    set coreResistance [hand::rppd [parameter $core w $mixer] [parameter $core l $mixer]]
    set coreCurrent [expr {[hand::thermal $temperature] * log(8.0) / $coreResistance}]
    set tailUnits [count $mixer {^XMTAIL_[0-9]+ TAIL_REF CORE_P }]
    set branchUnits [count $mixer { CORE_P VCC VCC sg13_hv_pmos }]
    set mirror [file join $schematics nmos_mirror_tail.spice]
    set ratio [expr {double([count $mirror {^XMD1_}]) / [count $mirror {^XMREF_}]}]
    set tail [expr {$tailUnits * $coreCurrent * $ratio}]
    set load [array_resistance [file join $schematics rppd_array.spice]]
    set degeneration [array_resistance [file join $schematics rppd_array_degen.spice]]

    # amplifier tails against their bias diode, by width
    set diode [parameter [instance $mixer XMAMPN] w $mixer]
    set amplifiers [expr {([parameter [instance $mixer XMLBT] w $mixer] + [parameter [instance $mixer XMLNT] w $mixer]) / $diode}]
    set sense [expr {[hand::rppd 0.5 [parameter [instance $mixer XROUTP] l $mixer]] / 2.0 \
        + [hand::rppd 0.5 [parameter [instance $mixer XROUTB] l $mixer]]}]
    set supplyHand [expr {1e3 * ($coreCurrent * ($branchUnits + $amplifiers + $tailUnits * $ratio) + $outputCommon / $sense)}]

    # simulated figures at typical
    set conversion [conversion::measure [file join $runs conversion typical]]
    set gain [dict get $conversion gain_2442_db]
    set amplitude [dict get $conversion lo_base_peak_v]
    set supply [dict get $conversion supply_ma]
    set pole [figure_of [file join $poles output_pole typical run.log] pole_ghz]
    set compression [compression::measure [file join $runs compression typical]]
    set outputCompression [dict get $compression op1db_dbm]

    set gainHand [hand::gain $load $degeneration $tail $amplitude $temperature $pole $frequency]
    lassign [hand::p1db $degeneration $tail $temperature $gainHand] - compressionHand

    # noise figure, at the LO amplitude that the noise bench reads itself
    set noiseLog [file join $runs noise typical run.log]
    set noise [figure_of $noiseLog nf_db]
    set pairUnits [count [file join $schematics hbt_pair.spice] {^XQA_[0-9]+ }]
    set quadUnits [count [file join $schematics gilbert_quad.spice] {^XQ1_[0-9]+ }]
    set quadNx [parameter_plain [lindex [lsearch -all -inline -regexp [lines_of [file join $schematics gilbert_quad.spice]] {^XQ1_}] 0] Nx]
    set noiseHand [hand::noise [dict create source 100.0 load $load degeneration $degeneration tail $tail \
        amplitude [figure_of $noiseLog lo_base_peak_v] temperature $temperature pair_rb [base_resistance 1] \
        pair_re $emitterResistance pair_units $pairUnits beta $beta quad_rb [expr {[base_resistance $quadNx] / $quadUnits}]]]
} message]} {
    puts stderr "hand_check: $message"
    exit 1
}

puts [format "hand inputs: R_L %.1f ohm, R_E %.2f ohm, tail %.3f mA, LO %.3f V peak, pole %.3f GHz" \
    $load $degeneration [expr {1e3 * $tail}] $amplitude $pole]

set passed 0
set failed 0
foreach {name simulated expected limit unit kind} [list \
    gain_2442_db $gain $gainHand $gainLimit dB difference \
    op1db_dbm $outputCompression $compressionHand $compressionLimit dB difference \
    supply_ma $supply $supplyHand $supplyLimit {} ratio \
    nf_db $noise $noiseHand $noiseLimit dB difference] {
    lassign [hand::judge $simulated $expected $limit $kind $unit] good text
    if {!$good} {
        puts "$name: FAIL ($text, limit $limit)"
        incr failed
    } else {
        puts "$name: $text"
        incr passed
    }
}
puts "mixer_hand: $passed passed, $failed failed"
exit [expr {$failed > 0}]

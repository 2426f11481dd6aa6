#!/usr/bin/env tclsh

# Loop gain of the load-node regulator, from an AC run with the loop broken
# at one point: the gate of the amplifier device that senses OUT_SENSE. That
# gate draws no current, so the break leaves the loop's impedances as they
# are. The command writes a copy of the block in which that gate is a port
# of its own, closes the loop at DC through 1 GH and drives the gate through
# 1 F, and reads T = -V(OUT_SENSE) / V(gate), which is positive at low
# frequency for negative feedback.
#
# As the command of a signoff bench: tclsh bench/mixer/stability.tcl
# (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST)

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval stability {
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
    # the net that the sensing device's gate sits on, and the block
    variable sense OUT_SENSE
    variable block mixer
}

# the netlist with a copy of the block, named BLOCK_loop, whose one MOS gate
# on the sense net is the last port, SENSE_LOOP
proc stability::LoopNetlist {text} {
    variable sense
    variable block
    set lines [split $text \n]
    lassign [mixbench::subcircuit $lines $block] start stop
    set copy {}
    set gates 0
    foreach line [lrange $lines $start $stop] {
        set fields [regexp -all -inline {\S+} $line]
        if {[regexp -nocase {^\.subckt} $line]} {
            set line "[lindex $fields 0] ${block}_loop [join [lrange $fields 2 end]] $sense ${sense}_LOOP"
        } elseif {[regexp -nocase {^x\S*\s} $line] && [llength $fields] >= 6
                  && [regexp -nocase {sg13_(lv|hv)_(n|p)mos} [lindex $fields 5]]
                  && [string equal -nocase [lindex $fields 2] $sense]} {
            # drain gate source bulk: the gate moves to the loop port
            set line [join [lreplace $fields 2 2 ${sense}_LOOP]]
            incr gates
        }
        lappend copy $line
    }
    if {$gates != 1} {
        error "$gates MOS gates on $sense in $block, the break needs exactly one"
    }
    return "$text\n[join $copy \n]\n"
}

proc stability::Deck {header netlist} {
    variable root
    return [string map [list @HEADER@ $header @NETLIST@ $netlist @ROOT@ $root] {load-node regulator loop gain, loop broken at the sensing gate
.include @HEADER@
.include @NETLIST@
.include @ROOT@/bench/mixer/nodeset.spice

.param vcm=1.2
xdut vcc vss ifp ifn lop lon outp outn out_sense sense_gate mixer_loop
vvcc vcc 0 {vdd}
vvss vss 0 0
vifp ifp 0 {vcm}
vifn ifn 0 {vcm}
rlop lop 0 50
rlon lon 0 50
cloadp outp 0 100f
cloadn outn 0 100f

* dc through the inductor, ac into the gate through the capacitor
lbreak out_sense sense_gate 1g
cinject sense_gate inject 1
vinject inject 0 dc 0 ac 1

.control
set num_threads=1
set numdgt=10
set wr_singlescale
set wr_vecnames
ac dec 40 1k 10g
let loop = -v(out_sense) / v(sense_gate)
let gain_db = db(loop)
let phase_deg = 180 / pi * cph(loop)
wrdata stability.dat gain_db phase_deg
.endc

.end
}]
}

# figures from the loop gain on a rising frequency grid: gain at the
# lowest frequency, the first 0 dB crossing, and the least phase margin
# over every crossing
proc stability::margin {frequencies gains phases} {
    set count [llength $frequencies]
    if {$count < 2 || [llength $gains] != $count || [llength $phases] != $count} {
        error "loop gain needs at least 2 points with a gain and a phase each, got $count frequencies, [llength $gains] gains and [llength $phases] phases"
    }
    set previous {}
    foreach frequency $frequencies gain $gains phase $phases {
        foreach {name value} [list frequency $frequency gain $gain phase $phase] {
            if {![string is double -strict $value] || abs($value) > 1e300} {
                error "$name '$value' is not a number"
            }
        }
        if {!($frequency > 0) || ($previous ne {} && $frequency <= $previous)} {
            error [format "frequency %.6g Hz does not rise from %.6g Hz" $frequency [expr {$previous eq {} ? 0 : $previous}]]
        }
        set previous $frequency
    }
    if {!([lindex $gains 0] > 0)} {
        error [format "loop gain of %.6g dB at %.6g Hz: no crossing to measure a margin at" [lindex $gains 0] [lindex $frequencies 0]]
    }
    set crossings {}
    for {set index 1} {$index < $count} {incr index} {
        set before [lindex $gains [expr {$index - 1}]]
        set after [lindex $gains $index]
        if {($before > 0) != ($after > 0)} {
            set share [expr {double($before) / ($before - $after)}]
            set low [expr {log10([lindex $frequencies [expr {$index - 1}]])}]
            set high [expr {log10([lindex $frequencies $index])}]
            set phaseBefore [lindex $phases [expr {$index - 1}]]
            set phaseAfter [lindex $phases $index]
            lappend crossings [expr {10 ** ($low + $share * ($high - $low))}] \
                [expr {180.0 + $phaseBefore + $share * ($phaseAfter - $phaseBefore)}]
        }
    }
    if {$crossings eq {}} {
        error [format "the loop gain stays above 0 dB up to %.6g Hz" [lindex $frequencies end]]
    }
    set least {}
    foreach {frequency margin} $crossings {
        if {$least eq {} || $margin < $least} {
            set least $margin
        }
    }
    list loop_gain_1k_db [lindex $gains 0] unity_mhz [expr {[lindex $crossings 0] / 1e6}] \
        phase_margin_deg $least crossings [expr {[llength $crossings] / 2}]
}

proc stability::measure {folder} {
    set path [file join $folder stability.dat]
    mixbench::named $path {
        set wave [mixmeas::waveform [Renamed $path]]
        margin [mixmeas::column $wave time] [mixmeas::column $wave gain_db] [mixmeas::column $wave phase_deg]
    }
}

# the measurement package reads a first column named time; an AC file's is
# frequency
proc stability::Renamed {path} {
    if {![file isfile $path] || ![file readable $path]} {
        error "cannot read loop gain $path"
    }
    set channel [open $path r]
    set text [chan read $channel]
    close $channel
    if {![regexp {^\s*frequency\s} $text]} {
        error "$path: first column is not frequency"
    }
    set copy $path.time
    set channel [open $copy w]
    puts -nonewline $channel [regsub {^(\s*)frequency} $text {\1time}]
    close $channel
    return $copy
}

proc stability::run {folder} {
    global env
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($name)] || ![file isfile $env($name)]} {
            error "$name does not name a file"
        }
    }
    set netlist [file join $folder loop_cells.spice]
    mixbench::writeText $netlist [LoopNetlist [mixbench::readText $env(SIGNOFF_NETLIST)]]
    set deck [file join $folder stability.sp]
    mixbench::writeText $deck [Deck $env(SIGNOFF_HEADER) $netlist]
    mixbench::spice $folder $deck stability.log
    measure $folder
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main stability stability::run
}

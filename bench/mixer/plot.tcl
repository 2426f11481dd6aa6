# Draws the gain over the band and the compression curve of the last sign-off
# run into doc/, with gnuplot:
#   tclsh bench/mixer/plot.tcl [run folder] [doc folder] [compression run folder] [compression corners]
# The run folder is signoff's spec folder of the mixer (build/signoff/mixer/spec
# after make check, or build/signoff/mixer.sim.BENCH/spec after signoff sim).

set here [file dirname [file normalize [info script]]]
source [file join $here conversion.tcl]
source [file join $here compression.tcl]

set root [file dirname [file dirname $here]]
set runs [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build signoff mixer spec]}]
set doc [expr {$argc > 1 ? [lindex $argv 1] : [file join $root doc]}]
set compressionRuns [expr {$argc > 2 ? [lindex $argv 2] : $runs}]
set corners {typical slow fast cold_high}
set compressionCorners [expr {$argc > 3 ? [lindex $argv 3] : $corners}]

if {[auto_execok gnuplot] eq ""} {
    puts stderr "plot: gnuplot is not on PATH"
    exit 1
}
set scratch [file join $root build plot]
file mkdir $scratch

# gain at the three band points
set gainPlot {}
foreach corner $corners {
    set folder [file join $runs conversion $corner]
    if {[catch {conversion::measure $folder} figures]} {
        puts stderr "plot: conversion at $corner: $figures"
        exit 1
    }
    set data [file join $scratch gain_$corner.txt]
    set channel [open $data w]
    foreach band {2400 2442 2485} {
        puts $channel "[expr {$band == 2442 ? 2442.5 : $band}] [dict get $figures gain_${band}_db]"
    }
    close $channel
    lappend gainPlot "'$data' using 1:2 with linespoints title '[string map {_ { }} $corner]'"
}

# compression sweep: measured runs and the fitted curve
set compressionPlot {}
foreach corner $compressionCorners {
    set folder [file join $compressionRuns compression $corner]
    set sweep {}
    set points {}
    foreach name {compression_1 compression_2 compression_3 compression_4 compression_confirm} {
        if {[catch {compression::Run [file join $folder $name.dat]} run]} {
            puts stderr "plot: compression at $corner: $run"
            exit 1
        }
        lassign $run drive gain
        lappend points [list $drive $gain]
        if {$name ne "compression_confirm"} {
            lappend sweep [list $drive $gain]
        }
    }
    set fit [mixmeas::compression $sweep]
    set data [file join $scratch compression_$corner.txt]
    set channel [open $data w]
    foreach point [lsort -real -index 0 $points] {
        lassign $point drive gain
        puts $channel "[mixmeas::dbm [expr {$drive * 10 ** ($gain / 20.0)}]] $gain"
    }
    close $channel
    lappend compressionPlot "'$data' using 1:2 with linespoints title '[string map {_ { }} $corner], [format %.1f [dict get $fit output_dbm]] dBm'"
}

set script [file join $scratch mixer.gp]
set channel [open $script w]
puts $channel "set terminal pngcairo size 640,400 font ',10'"
puts $channel "set grid"
puts $channel "set key bottom left"
puts $channel "set output '[file join $doc mixer_gain.png]'"
puts $channel "set xlabel 'wanted output (MHz)'"
puts $channel "set ylabel 'conversion gain (dB), IF at -30 dBm'"
puts $channel "set xrange \[2395:2490\]"
puts $channel "plot [join $gainPlot {, }]"
puts $channel "set output '[file join $doc mixer_compression.png]'"
puts $channel "set xlabel 'output power at 2.4425 GHz (dBm)'"
puts $channel "set ylabel 'conversion gain (dB)'"
puts $channel "set autoscale x"
puts $channel "plot [join $compressionPlot {, }]"
close $channel
if {[catch {exec gnuplot $script 2>@1} message]} {
    puts stderr "plot: gnuplot failed: $message"
    exit 1
}
puts "plot: wrote [file join $doc mixer_gain.png] and [file join $doc mixer_compression.png]"

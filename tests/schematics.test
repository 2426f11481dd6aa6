package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set out [file join $root build tests schematics]
file delete -force $out
file mkdir $out
foreach generator {leaves.tcl rppd_array.tcl cmim_bank.tcl} {
    exec tclsh [file join $root schematic $generator] $out
}

proc lines_of {path} {
    set file [open $path]
    set text [read $file]
    close $file
    split [string trim $text] \n
}

# the committed views are the generator's
foreach path [lsort [glob -directory $out *.spice]] {
    set name [file tail $path]
    test current-$name "schematic/$name is what its generator writes" -body {
        expr {[lines_of $path] eq [lines_of [file join $root schematic $name]]}
    } -result 1
}

# one instance a unit, nothing multiplied (m=1 is allowed)
foreach {cell units} {
    hbt_pair 128 hbt_pair_n4 8 gilbert_quad 8 gilbert_quad_m1 4 gilbert_quad_m4 16
    nmos_mirror 52 nmos_mirror_2out 40 rppd_array_degen 42 cmim_bank 4
} {
    test units-$cell "$cell has $units unit instances" -body {
        set count 0
        set multiplied 0
        foreach line [lines_of [file join $root schematic $cell.spice]] {
            if {[string match X* $line] || [string match X* [string toupper $line]]} {
                incr count
                if {[regexp -nocase {\m(?:m|mult)\s*=\s*(\S+)} $line -> factor] && $factor ne "1"} {
                    incr multiplied
                }
            }
        }
        list $count $multiplied
    } -result [list $units 0]
}

cleanupTests

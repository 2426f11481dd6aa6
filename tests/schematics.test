package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set out [file join $root build tests schematics]
file delete -force $out
file mkdir $out
foreach generator {leaves.tcl rppd_array.tcl cmim_bank.tcl mixer.tcl lna.tcl} {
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
    nmos_mirror_tail 23 rppd_array_term 54 rppd_array_term4 10 mixer 120 lna 146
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

# the mixer takes its leaves by name, and every other device is a kit device
test mixer-devices "every mixer instance is a leaf cell or a kit device" -body {
    set leaves [lmap path [glob -directory [file join $root schematic] *.spice] {file rootname [file tail $path]}]
    set kit {npn13G2 rppd cap_cmim sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos}
    set unknown {}
    foreach line [lines_of [file join $root schematic mixer.spice]] {
        if {![string match X* $line]} continue
        set model {}
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0} break
            set model $word
        }
        if {$model ni $kit && ($model ni $leaves || $model eq "mixer")} {
            lappend unknown "[lindex $line 0] $model"
        }
    }
    set unknown
} -result {}

test mixer-sizes "the size names of schematic/mixer.tcl are checked" -body {
    list [catch {exec tclsh [file join $root schematic mixer.tcl] $out unknown_l=1 2>@1} message] \
        [lindex [split $message \n] 0]
} -result {1 {mixer.tcl: 'unknown_l=1' is not name=value for one of core_l lobias_units out_bottom_l out_sense_l pass_units reference_l sense_l tail_units target_ref_l target_vbe_l}}

# the lna is drawn from kit devices alone
test lna-devices "every lna instance is a kit device" -body {
    set kit {npn13G2 rppd cap_cmim sg13_lv_nmos sg13_hv_nmos sg13_hv_pmos}
    set unknown {}
    foreach line [lines_of [file join $root schematic lna.spice]] {
        if {![string match X* $line]} continue
        set model {}
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0} break
            set model $word
        }
        if {$model ni $kit} {
            lappend unknown "[lindex $line 0] $model"
        }
    }
    set unknown
} -result {}

test lna-sizes "the size names of schematic/lna.tcl are checked" -body {
    list [catch {exec tclsh [file join $root schematic lna.tcl] $out unknown_l=1 2>@1} message] \
        [string match {lna.tcl: 'unknown_l=1' is not name=value for one of *} [lindex [split $message \n] 0]]
} -result {1 1}

cleanupTests

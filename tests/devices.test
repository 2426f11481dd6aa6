package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set script [file join $root layout devices npn13g2.py]
set out [file join $root build tests devices]
file delete -force $out
file mkdir $out

proc draw {name args} {
    set gds [file join $::out $name.gds]
    set command [list klayout -zz -rd output=$gds]
    foreach {key value} $args { lappend command -rd $key=$value }
    lappend command -r $::script
    set failed [catch {exec {*}$command 2>@1} message]
    list $failed [file exists $gds] [lindex [split $message \n] 0]
}

test nokit "the made-up kit nokit is refused" -body {
    draw nokit kit nokit
} -result {1 0 {npn13g2.py: kit nokit has no npn13G2 PCell here}}

test nx-zero "an emitter count of 0" -body {
    draw zero nx 0
} -result {1 0 {npn13g2.py: emitter counts must lie in 1..10, got [0]}}

test nx-over "an emitter count of 11" -body {
    draw over nx 11
} -result {1 0 {npn13g2.py: emitter counts must lie in 1..10, got [11]}}

test nx-word "an emitter count that is no number" -body {
    draw word nx one
} -result {1 0 {npn13g2.py: bad emitter counts 'one'}}

test nx-empty "no emitter count" -body {
    draw empty nx {}
} -result {1 0 {npn13g2.py: emitter counts must lie in 1..10, got []}}

test draw-two "two emitter counts, each under its own name" -body {
    lassign [draw good nx {2 1}] failed exists
    set names {}
    if {$exists} {
        set file [open [file join $::out good.gds] rb]
        set data [read $file]
        close $file
        foreach name {npn13g2_nx1 npn13g2_nx2 npn13G2$1} {
            lappend names [expr {[string first $name $data] >= 0}]
        }
    }
    list $failed $exists $names
} -result {0 1 {1 1 0}}

cleanupTests

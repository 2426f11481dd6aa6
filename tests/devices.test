package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set script [file join $root layout devices npn13g2.py]
set out [file join $root build tests devices]
file delete -force $out
file mkdir $out

# klayout as the Makefile runs it, in a temporary folder of its own
set klayout [list bash [file join $root layout klayout.sh] -zz]

proc draw {name args} {
    set gds [file join $::out $name.gds]
    set command [list {*}$::klayout -rd output=$gds]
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

# every run makes a folder of its own under the shared TMPDIR and removes it
# afterwards, so the shared one is empty at the end
test draw-four-at-once "four device views started together" -body {
    set together [file join $::out together]
    set temporary [file join $together tmp]
    file mkdir $temporary
    set pdk [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
    set kit [file join $pdk ihp-sg13g2 libs.tech klayout]
    set runs {}
    foreach run {1 2 3 4} {
        set gds [file join $together $run npn13g2.gds]
        file mkdir [file dirname $gds]
        set command [list env TMPDIR=$temporary KLAYOUT_PATH=$kit {*}$::klayout \
            -rd output=$gds -rd {nx=1 2 3} -rd kit=ihp-sg13g2 -r $::script]
        lappend runs $gds [open |[list {*}$command 2>@1] r]
    }

    set results {}
    foreach {gds channel} $runs {
        set output [read $channel]
        if {[catch {close $channel}]} {
            lappend results [list 1 [file exists $gds] [lindex [split [string trim $output] \n] end]]
        } else {
            lappend results [list 0 [expr {[file size $gds] > 0}]]
        }
    }
    list $results [glob -nocomplain -tails -directory $temporary *]
} -result {{{0 1} {0 1} {0 1} {0 1}} {}}

cleanupTests

package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set cases [file join $root tests cases hand_check]

proc check {name args} {
    set path [file join $::cases $name]
    set failed [catch {exec tclsh [file join $::root bench leaf hand_check.tcl] $path {*}$args 2>@1} output]
    set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
    list $failed [lindex $lines end]
}

test inside "both just inside 5 %" -body {
    check inside.txt 0.05 a b
} -result {0 {hand_check: 2 passed, 0 failed}}

test high "one just over" -body {
    check high.txt 0.05 a b
} -result {1 {hand_check: 1 passed, 1 failed}}

test low "one just under" -body {
    check low.txt 0.05 a b
} -result {1 {hand_check: 1 passed, 1 failed}}

test low-other-order "the names in the other order" -body {
    check low.txt 0.05 b a
} -result {1 {hand_check: 1 passed, 1 failed}}

test factor-two "a factor of 2 either way" -body {
    check factor_two.txt 0.05 a b
} -result {1 {hand_check: 0 passed, 2 failed}}

test missing-figure "a name with no ratio printed" -body {
    check missing_b.txt 0.05 a b
} -result {1 {hand_check: 1 passed, 1 failed}}

test garbled "a value that is no number" -body {
    check garbled.txt 0.05 a b
} -result [list 1 "hand_check: [file join $cases garbled.txt]:2: cannot read 'b.ratio = one'"]

test twice "a figure printed twice" -body {
    check twice.txt 0.05 a b
} -result [list 1 "hand_check: [file join $cases twice.txt]:2: a.ratio printed twice"]

test missing-file "no figures file" -body {
    check none.txt 0.05 a
} -result [list 1 "hand_check: cannot read [file join $cases none.txt]"]

test bad-tolerance "a tolerance that is no number" -body {
    check inside.txt five a
} -result {1 {hand_check: bad tolerance 'five'}}

cleanupTests

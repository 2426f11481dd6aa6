package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set cases [file join $root tests cases runner]
set ::env(TEST_MISSES) [file join $cases misses]

proc run {args} {
    set suites {}
    foreach {name code} $args {
        lappend suites [list tclsh [file join $::cases suite.tcl] [file join $::cases $name.txt] $code]
    }
    summary [catch {exec tclsh [file join $::root tests run.tcl] {*}$suites} output] $output
}

proc summary {failed output} {
    set lines [lsearch -all -inline -not [split [string trim $output] \n] "child process exited abnormally"]
    set listed [lsearch -all -inline -glob $lines "listed miss:*"]
    list $failed [lindex $lines end] {*}$listed
}

test pass "a passing suite" -body {
    run pass 0
} -result {0 {tests: 3 passed, 0 failed}}

test listed-miss "a listed failure stays in and does not fail" -body {
    run pass 0 listed 0
} -result {0 {tests: 5 passed, 0 failed} {listed miss: known_bad (the case is kept as a miss)}}

test unlisted "an unlisted failure fails the run" -body {
    run pass 0 unlisted 0
} -result {1 {tests: 5 passed, 1 failed}}

test crash "output with no count is a failure" -body {
    run pass 0 crash 139
} -result {1 {tests: 3 passed, 1 failed}}

test exit-code "a suite that exits non-zero with no failure counted fails" -body {
    run pass 1
} -result {1 {tests: 3 passed, 1 failed}}

test skipped "a skipped case is counted as a failure" -body {
    run skipped 0
} -result {1 {tests: 2 passed, 1 failed}}

test plain "the plain closing line is read" -body {
    run plain 0 pass 0
} -result {0 {tests: 7 passed, 0 failed}}

test missing-suite "a suite that cannot start fails" -body {
    summary [catch {exec tclsh [file join $::root tests run.tcl] [list tclsh [file join $::cases nothing.tcl]]} output] $output
} -result {1 {tests: 0 passed, 1 failed}}

cleanupTests

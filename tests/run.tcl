# tclsh tests/run.tcl SUITE...: each SUITE is a command line; prints each
# suite's counts, the listed misses, and last 'N passed, N failed'
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]

# failures that are known and listed stay in and do not fail the run
set misses {}
set listed [file join $root tests misses]
if {[info exists ::env(TEST_MISSES)]} { set listed $::env(TEST_MISSES) }
if {[file readable $listed]} {
    set file [open $listed]
    foreach line [split [read $file] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        set name [lindex $line 0]
        dict set misses $name [string trim [string range $line [string length $name] end]]
    }
    close $file
}

set passed 0
set failed 0
set missed {}
foreach suite $argv {
    set label [lindex $suite end]
    foreach word $suite {
        if {[string match *.test $word]} {
            set label [lindex [split $word =] end]
            break
        }
    }
    set status [catch {exec {*}$suite 2>@1} output]
    set counts {}
    foreach line [split $output \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total good skipped bad]} {
            set counts [list $good $bad $skipped]
        } elseif {[regexp {^(?:\w+:\s*)?(\d+) passed, (\d+) failed} $line -> good bad]} {
            set counts [list $good $bad 0]
        }
    }
    set names {}
    foreach {- name} [regexp -all -inline -line {^==== (\S+) FAILED$} $output] {
        lappend names $name
    }
    set names [lsort -unique $names]

    if {$counts eq {}} {
        puts "$label: no test count found, counted as one failure"
        puts $output
        incr failed
        continue
    }
    lassign $counts good bad skipped
    if {$skipped > 0} {
        puts "$label: $skipped skipped, counted as failures"
        incr failed $skipped
    }
    set unlisted 0
    foreach name $names {
        if {[dict exists $misses $name]} {
            lappend missed "$name ([dict get $misses $name])"
        } else {
            incr unlisted
        }
    }
    # a failure the suite did not name, or a crash, is never a listed miss
    set unnamed [expr {$bad - [llength $names]}]
    if {$unnamed < 0} { set unnamed 0 }
    if {$status && $bad == 0} { set unnamed 1 }
    incr passed $good
    incr failed [expr {$unlisted + $unnamed}]
    puts [format "%-28s %4d passed, %d failed" $label $good $bad]
    if {$unlisted || $unnamed} { puts $output }
}
foreach line $missed {
    puts "listed miss: $line"
}
puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]

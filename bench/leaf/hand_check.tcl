# tclsh bench/leaf/hand_check.tcl FIGURES TOLERANCE NAME...
# every NAME.ratio (measured over hand value) must be printed once and lie
# within TOLERANCE of 1
if {$argc < 3} {
    puts stderr "usage: hand_check.tcl FIGURES TOLERANCE NAME..."
    exit 2
}
lassign $argv path tolerance
set names [lrange $argv 2 end]
if {![string is double -strict $tolerance] || $tolerance <= 0} {
    puts stderr "hand_check: bad tolerance '$tolerance'"
    exit 2
}
if {[catch {open $path} file]} {
    puts stderr "hand_check: cannot read $path"
    exit 1
}
set figures {}
set number 0
foreach line [split [read $file] \n] {
    incr number
    if {[string trim $line] eq ""} continue
    if {![regexp {^\s*([A-Za-z_][\w.]*)\s*=\s*(\S+)\s*$} $line -> name value] || ![string is double -strict $value]} {
        puts stderr "hand_check: $path:$number: cannot read '$line'"
        exit 1
    }
    if {[dict exists $figures $name]} {
        puts stderr "hand_check: $path:$number: $name printed twice"
        exit 1
    }
    dict set figures $name $value
}
close $file

set failed 0
foreach name $names {
    if {![dict exists $figures $name.ratio]} {
        puts "$name: FAIL (no $name.ratio in $path)"
        incr failed
        continue
    }
    set ratio [dict get $figures $name.ratio]
    if {abs($ratio - 1.0) > $tolerance} {
        puts [format "%s: FAIL (measured over hand %.4f, off by more than %g)" $name $ratio $tolerance]
        incr failed
    } else {
        puts [format "%s: measured over hand %.4f" $name $ratio]
    }
}
puts "hand_check: [expr {[llength $names] - $failed}] passed, $failed failed"
exit [expr {$failed > 0}]

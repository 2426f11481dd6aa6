lappend auto_path [file join [file dirname [file dirname [file normalize [info script]]]] measure]
package require mixmeas

namespace eval mixbench {
    variable settle 20e-9
    variable root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
}

# runs script in the caller, with the file named in any error it raises
proc mixbench::named {path script} {
    if {[catch {uplevel 1 $script} result]} {
        if {[string first $path $result] < 0} {
            set result "[file tail $path]: $result"
        }
        return -code error $result
    }
    return $result
}

# the last IF period of the run, which must start after the settling time
proc mixbench::window {wave ifFrequency loFrequency} {
    variable settle
    set period [expr {1.0 / $ifFrequency}]
    set times [mixmeas::column $wave time]
    set start [expr {[lindex $times end] - $period}]
    if {$start < $settle * (1.0 - 1e-6)} {
        error [format "the run ends at %.6g s, which leaves less than one IF period (%.6g s) after %.6g s of settling" \
            [lindex $times end] $period $settle]
    }
    mixmeas::window $wave $start $period $ifFrequency [expr {1.0 / (40.0 * $loFrequency)}]
}

proc mixbench::readText {path} {
    set channel [open $path r]
    set text [chan read $channel]
    close $channel
    return $text
}

proc mixbench::writeText {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ngspice in batch mode, in the run folder where the deck writes its data
proc mixbench::spice {folder deck log} {
    set here [pwd]
    cd $folder
    set failed [catch {exec ngspice -b $deck > $log 2>@1} message]
    cd $here
    if {$failed} {
        error "ngspice failed on $deck: [lindex [split $message \n] 0]"
    }
}

# first and last line index of subcircuit CELL in a list of netlist lines
proc mixbench::subcircuit {lines cell} {
    set start -1
    set index 0
    foreach line $lines {
        if {$start < 0 && [regexp -nocase "^\\.subckt\\s+$cell\\M" $line]} {
            set start $index
        } elseif {$start >= 0 && [regexp -nocase {^\.ends} $line]} {
            return [list $start $index]
        }
        incr index
    }
    error "no subcircuit $cell in the netlist"
}

# a deck with the corner's header and a copy of the netlist included after
# its title, and $ROOT in its paths replaced, for the command benches
proc mixbench::deck {deck header netlist name} {
    variable root
    set lines [split $deck \n]
    if {[llength $lines] < 2 || ![regexp -nocase {^\s*\.end\s*$} [lindex [lsearch -all -inline -not -regexp $lines {^\s*$}] end]]} {
        error "$name has no title line or no .end"
    }
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    return "[lindex $lines 0]\n.include $header\n.include $netlist\n$body"
}

# LO and both sidebands read together, the IF at the pair bases
proc mixbench::sidebands {window ifFrequency loFrequency} {
    set frequencies [list [expr {$loFrequency - $ifFrequency}] $loFrequency [expr {$loFrequency + $ifFrequency}]]
    lassign [mixmeas::tones $window out $frequencies] - lo wanted
    set input [lindex [mixmeas::tone $window ifd $ifFrequency] 0]
    list [lindex $lo 0] [lindex $wanted 0] $input
}

# the deck writes the nets of each probe pair as PREFIX0 PREFIX1, PREFIX2 PREFIX3, ...
proc mixbench::pairs {wave prefix} {
    Groups $wave $prefix 2 pairs
}

# and those of each MOS triple as PREFIX0 PREFIX1 PREFIX2, PREFIX3 ...
proc mixbench::triples {wave prefix} {
    Groups $wave $prefix 3 triples
}

proc mixbench::Groups {wave prefix size word} {
    set indices {}
    foreach name [dict keys $wave] {
        if {[regexp "^${prefix}(\[0-9\]+)\$" $name -> index]} {
            lappend indices [scan $index %d]
        }
    }
    set indices [lsort -integer $indices]
    set count [llength $indices]
    if {$count == 0} {
        error "no $prefix probe columns in the waveform"
    }
    if {$count % $size || $indices ne [Sequence $count]} {
        error "the $prefix probe columns are not whole $word numbered from 0 (found [join $indices {, }])"
    }
    set groups {}
    for {set index 0} {$index < $count} {incr index $size} {
        set group {}
        for {set member 0} {$member < $size} {incr member} {
            lappend group $prefix[expr {$index + $member}]
        }
        lappend groups $group
    }
    return $groups
}

proc mixbench::Sequence {count} {
    set numbers {}
    for {set index 0} {$index < $count} {incr index} {
        lappend numbers $index
    }
    return $numbers
}

proc mixbench::main {name measure} {
    global env
    if {![info exists env(SIGNOFF_DIR)] || $env(SIGNOFF_DIR) eq ""} {
        puts stderr "$name: SIGNOFF_DIR is not set; it must name the run folder"
        exit 2
    }
    if {[catch {{*}$measure $env(SIGNOFF_DIR)} figures]} {
        puts stderr "$name: $figures"
        exit 1
    }
    foreach {figure value} $figures {
        puts [format "%s = %.6g" $figure $value]
    }
}

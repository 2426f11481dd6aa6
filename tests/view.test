package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set out [file join $root build tests view]
file delete -force $out
file mkdir $out

set pair [file join $root build gds hbt_pair.gds]
if {![file exists $pair]} {
    exec make -C $root layouts >@stdout 2>@stderr
}

proc view {args} {
    set command [list bash [file join $::root layout klayout.sh] -zz]
    foreach setting $args {
        lappend command -rd $setting
    }
    lappend command -r [file join $::root layout view.py]
    set failed [catch {exec {*}$command 2>@1} output]
    list $failed [lindex [split [string trim $output] \n] 0]
}

# the PNG signature, then the IHDR chunk with the width at byte 16
proc png_width {path} {
    set file [open $path rb]
    set head [read $file 24]
    close $file
    if {[string range $head 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $head 12 15] ne "IHDR"} {
        return "no PNG"
    }
    binary scan $head @16Iu width
    return $width
}

test renders "hbt_pair at a set width" -body {
    set png [file join $out pair.png]
    list [view gds=$pair cell=hbt_pair out=$png width=640] [png_width $png]
} -result {{0 {}} 640}

test default-width "no width given" -body {
    set png [file join $out pair_default.png]
    list [view gds=$pair cell=hbt_pair out=$png] [png_width $png]
} -result {{0 {}} 1600}

test missing "a missing layout" -body {
    set gds [file join $out missing.gds]
    view gds=$gds cell=hbt_pair out=[file join $out missing.png]
} -result [list 1 "view: cannot read [file join $out missing.gds]"]

test garbled "a file that is no layout" -body {
    set gds [file join $out garbled.gds]
    set file [open $gds w]
    puts $file "not a layout"
    close $file
    lassign [view gds=$gds cell=hbt_pair out=[file join $out garbled.png]] failed line
    list $failed [string match "view: cannot read $gds (*" $line] [file exists [file join $out garbled.png]]
} -result {1 1 0}

test no-cell "a cell that is not in the layout" -body {
    view gds=$pair cell=nocell out=[file join $out nocell.png]
} -result [list 1 "view: no cell nocell in $pair"]

test no-out "no image named" -body {
    lassign [view gds=$pair cell=hbt_pair] failed line
    list $failed [string match "view: usage: *" $line]
} -result {1 1}

cleanupTests

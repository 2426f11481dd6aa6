# magic -dnull -noconsole -rcfile <kit magicrc> layout/build.tcl, with CELL set
lappend auto_path [file join [pwd] layout lib]

if {[catch {
    package require sg13rf
    if {![info exists ::env(CELL)] || $::env(CELL) eq ""} {
        error "CELL is not set"
    }
    set script [file join layout cells $::env(CELL).tcl]
    if {![file readable $script]} {
        error "no build script $script"
    }
    source $script
} message]} {
    puts stderr "build: $message"
    exit 1
}
exit 0

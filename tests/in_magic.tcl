# magic -dnull -noconsole -rcfile <magicrc> tests/in_magic.tcl, with TEST naming a test file
if {[catch {source $::env(TEST)} message]} {
    puts stderr "in_magic: $message"
    exit 1
}
exit 0

# V_BE of the mixer's npn13G2 units at their planned currents, at the four
# locked corners, from one ngspice operating point each:
#   tclsh bench/study/vbe.tcl [folder]
# prints one line a corner: corner, quad V_BE at 1 mA (Nx=2), IF unit V_BE
# at 31 uA (Nx=1), in volts

set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build study vbe]}]]
if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
file mkdir $folder
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

set corners {
    typical   hbt_typ 27
    slow      hbt_wcs 125
    fast      hbt_bcs -40
    cold_high hbt_wcs -40
}

foreach {corner section temp} $corners {
    set deck [file join $folder $corner.cir]
    set file [open $deck w]
    puts $file "npn13G2 V_BE at $corner"
    puts $file ".lib cornerHBT.lib $section"
    puts $file ".temp $temp"
    puts $file "iquad 0 bq 1m"
    puts $file "xquad bq bq 0 0 npn13G2 Nx=2 le=0.9u we=0.07u"
    puts $file "iunit 0 bu 31.25u"
    puts $file "xunit bu bu 0 0 npn13G2 Nx=1 le=0.9u we=0.07u"
    puts $file ".control"
    puts $file "set num_threads=1"
    puts $file "op"
    puts $file "echo \"vbe $corner \$&v(bq) \$&v(bu)\""
    puts $file ".endc"
    puts $file ".end"
    close $file
    set output [exec sh -c "cd [list $folder] && ngspice -b [list $deck] 2>&1"]
    if {![regexp -line "^vbe $corner (\\S+) (\\S+)\$" $output -> quad unit]} {
        puts stderr "vbe: no result for $corner\n$output"
        exit 1
    }
    puts [format "%-10s %.4f %.4f" $corner $quad $unit]
}

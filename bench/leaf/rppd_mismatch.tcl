# Offset that the degeneration resistors add to the IF pair, from the kit's
# rppd mismatch model: many copies of the rppd_array_degen schematic in one
# operating point, each unit drawn apart by res_typ_mismatch.
#   tclsh bench/leaf/rppd_mismatch.tcl [folder [copies]]

set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file normalize [expr {$argc > 0 ? [lindex $argv 0] : [file join $root build rppd_mismatch]}]]
set copies [expr {$argc > 1 ? [lindex $argv 1] : 200}]
set current 2e-3

if {![info exists ::env(PDK_ROOT)]} { set ::env(PDK_ROOT) /opt/pdk }
set ::env(PDK) ihp-sg13g2
file mkdir $folder
file copy -force [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice .spiceinit] $folder

# deck
set lines [list "rppd_array_degen mismatch, $copies copies, typical corner" \
    ".lib cornerRES.lib res_typ_mismatch" \
    ".include [file join $root schematic rppd_array_degen.spice]" \
    ".temp 27" ".options seed=1"]
for {set copy 0} {$copy < $copies} {incr copy} {
    lappend lines "va${copy}_1 a${copy}_1 0 0.1" "vb${copy}_1 b${copy}_1 0 0" \
        "va${copy}_2 a${copy}_2 0 0.1" "vb${copy}_2 b${copy}_2 0 0" \
        "x$copy a${copy}_1 b${copy}_1 a${copy}_2 b${copy}_2 0 rppd_array_degen"
}
lappend lines .control "set num_threads=1" op
for {set copy 0} {$copy < $copies} {incr copy} {
    lappend lines "echo \"copy $copy \$&i(vb${copy}_1) \$&i(vb${copy}_2)\""
}
lappend lines .endc .end
set file [open [file join $folder rppd_mismatch.cir] w]
puts $file [join $lines \n]
close $file

# run and figures
cd $folder
set log [exec ngspice -b rppd_mismatch.cir 2>@1]
set sum 0.0
set squares 0.0
set mean_sum 0.0
set count 0
foreach {- one two} [regexp -all -inline -line {^copy \d+ (\S+) (\S+)$} $log] {
    set r1 [expr {0.1 / $one}]
    set r2 [expr {0.1 / $two}]
    set relative [expr {2.0 * ($r1 - $r2) / ($r1 + $r2)}]
    set sum [expr {$sum + $relative}]
    set squares [expr {$squares + $relative * $relative}]
    set mean_sum [expr {$mean_sum + ($r1 + $r2) / 2.0}]
    incr count
}
if {$count != $copies} {
    puts stderr "rppd_mismatch: read $count of $copies copies, see $folder"
    exit 1
}
set mean [expr {$sum / $count}]
set sigma [expr {sqrt(($squares - $count * $mean * $mean) / ($count - 1))}]
set resistance [expr {$mean_sum / $count}]
puts [format "rppd_array_degen.copies = %d" $count]
puts [format "rppd_array_degen.r_ohm = %.3f" $resistance]
puts [format "rppd_array_degen.sigma_dr_pct = %.4f" [expr {100 * $sigma}]]
puts [format "rppd_array_degen.sigma_vos_mv = %.4f" [expr {1e3 * $current * $resistance * $sigma}]]

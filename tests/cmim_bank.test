# runs inside Magic, started with the kit's magicrc:
#   TEST=tests/cmim_bank.test magic -dnull -noconsole -rcfile <magicrc> tests/in_magic.tcl
set ::argv {}
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root layout lib]
package require sg13rf
if {[info commands sg13rf::cmim_bank_draw] eq {}} {
    source [file join $root layout lib cmim.tcl]
}

set out [file join $root build tests cmim_bank]
file delete -force $out
file mkdir $out
set ::env(SG13RF_OUT) $out

proc written {} {
    lsort [glob -nocomplain -directory $::out -tails * */*]
}

proc mag_text {name} {
    set file [open [file join $::out mag $name.mag]]
    set text [read $file]
    close $file
    return $text
}

# port labels of a saved cell as {layer name index}
proc ports {name} {
    set found {}
    foreach line [split [mag_text $name] \n] {
        if {[lindex $line 0] eq "flabel"} {
            set label [list [lindex $line 1] [lindex $line end]]
        } elseif {[lindex $line 0] eq "port"} {
            lappend found [list {*}$label [lindex $line 1]]
        }
    }
    return $found
}

# each bad parameter stops the generator before any file is written

foreach {name call message} {
    rows-zero         {b0 -rows 0}         "cmim_bank: rows must be at least 1, got 0"
    rows-negative     {b1 -rows -2}        "cmim_bank: rows must be at least 1, got -2"
    rows-fraction     {b2 -rows 1.5}       "cmim_bank: rows must be a whole number, got '1.5'"
    rows-word         {b3 -rows two}       "cmim_bank: rows must be a whole number, got 'two'"
    columns-zero      {b4 -columns 0}      "cmim_bank: columns must be at least 1, got 0"
    columns-negative  {b5 -columns -1}     "cmim_bank: columns must be at least 1, got -1"
    columns-fraction  {b6 -columns 2.0}    "cmim_bank: columns must be a whole number, got '2.0'"
    w-under           {b7 -w 1.99}         "cmim_bank: w must be at least 2 um, got 1.99"
    w-zero            {b8 -w 0}            "cmim_bank: w must be at least 2 um, got 0"
    w-negative        {b9 -w -10}          "cmim_bank: w must be at least 2 um, got -10"
    w-over            {b10 -w 30.01}       "cmim_bank: w must be at most 30 um, got 30.01"
    w-word            {b11 -w wide}        "cmim_bank: w must be a number in um, got 'wide'"
    w-empty           {b12 -w {}}          "cmim_bank: w must be a number in um, got ''"
    w-nan             {b13 -w NaN}         "cmim_bank: w must be a number in um, got 'NaN'"
    w-grid            {b14 -w 10.005}      "cmim_bank: w must be a multiple of 0.01 um, got 10.005"
    l-under           {b15 -l 1.5}         "cmim_bank: l must be at least 2 um, got 1.5"
    l-over            {b16 -l 31}          "cmim_bank: l must be at most 30 um, got 31"
    l-word            {b17 -l 10um}        "cmim_bank: l must be a number in um, got '10um'"
    ring              {b18 -ring 2}        "cmim_bank: ring must be 0 or 1, got '2'"
    ring-word         {b19 -ring yes}      "cmim_bank: ring must be 0 or 1, got 'yes'"
    option-guard      {b20 -guard 1}       "cmim_bank: unknown option -guard (known: -rows -columns -w -l -ring)"
    option-bare       {b21 rows 2}         "cmim_bank: unknown option rows (known: -rows -columns -w -l -ring)"
    option-no-value   {b22 -rows}          "cmim_bank: option -rows has no value"
} {
    test refuse-$name "refused: $call" -body {
        list [catch {sg13rf::generate cmim_bank {*}$call} result] $result [written]
    } -result [list 1 $message {}]
}

# the size limits come from the kit's generator
test refuse-no-kit-generator "cap_cmim generator missing" -setup {
    rename ::sg13g2::cap_cmim_defaults ::cap_cmim_defaults_saved
} -body {
    list [catch {sg13rf::generate cmim_bank b23} result] $result [written]
} -cleanup {
    rename ::cap_cmim_defaults_saved ::sg13g2::cap_cmim_defaults
} -result [list 1 "cmim_bank: the kit's cap_cmim generator is not loaded" {}]

test refuse-nokit "the made-up kit nokit" -setup {
    set saved $sg13rf::kit
    set sg13rf::kit nokit
} -body {
    list [catch {sg13rf::generate cmim_bank b24 -rows 1 -columns 1} result] $result [written]
} -cleanup {
    set sg13rf::kit $saved
} -result [list 1 "technology ihp-sg13g2 is loaded, the library needs nokit" {}]

# good calls

test write-bank "a small bank is written" -body {
    sg13rf::generate cmim_bank small_bank -rows 1 -columns 2 -w 4 -l 3 -ring 0
    written
} -result {gds gds/small_bank.gds mag mag/small_bank.mag}

test bank-ports "TOP on TopMetal1 and BOT on Metal5, no substrate port" -body {
    ports small_bank
} -result {{metal6 TOP 1} {metal5 BOT 2}}

test bank-plain-mim "no PWell block, which would make a cap_rfcmim" -body {
    set text [mag_text small_bank]
    list [regexp {<< pblock >>} $text] [regexp {<< mimcap >>} $text] \
        [regexp {<< psubdiffcont >>} $text]
} -result {0 1 0}

test write-ring "a bank with its ring adds a VSS port and substrate contacts" -body {
    sg13rf::generate cmim_bank ring_bank -rows 2 -columns 1 -w 2 -l 2 -ring 1
    list [ports ring_bank] [regexp {<< psubdiffcont >>} [mag_text ring_bank]]
} -result {{{metal6 TOP 1} {metal5 BOT 2} {metal1 VSS 3}} 1}

test write-existing "a second cell of the same name is refused" -body {
    list [catch {sg13rf::generate cmim_bank small_bank -rows 1} result] $result
} -result {1 {cell small_bank exists already in this session}}

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]

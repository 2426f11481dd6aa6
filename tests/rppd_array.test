# runs inside Magic, started with the kit's magicrc:
#   TEST=tests/rppd_array.test magic -dnull -noconsole -rcfile <magicrc> tests/in_magic.tcl
set ::argv {}
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root layout lib]
package require sg13rf

set out [file join $root build tests rppd_array]
file delete -force $out
file mkdir $out
set ::env(SG13RF_OUT) $out

proc written {} {
    lsort [glob -nocomplain -directory $::out -tails */*]
}

proc read_text {path} {
    set file [open $path]
    set text [read $file]
    close $file
    return $text
}

# label, port index and centre x of every port in a saved .mag
proc ports_of {cell} {
    set ports {}
    set label {}
    foreach line [split [read_text [file join $::out mag $cell.mag]] \n] {
        if {[string match "flabel *" $line] || [string match "rlabel *" $line]} {
            set fields [split $line]
            set x [expr {([lindex $line 2] + [lindex $line 4]) / 2.0}]
            set label [list [lindex $fields end] $x]
        } elseif {[string match "port *" $line] && $label ne {}} {
            lappend ports [list [lindex $label 0] [lindex $line 1] [lindex $label 1]]
            set label {}
        }
    }
    lsort -integer -index 1 $ports
}

# each port with its index and the side of the row it sits on
proc sides {cell} {
    set ports [ports_of $cell]
    set xs [lmap port $ports { if {[lindex $port 0] eq "VSS"} continue; lindex $port 2 }]
    set middle [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
    lmap port $ports {
        lassign $port name index x
        list $name $index [expr {$name eq "VSS" ? "ring" : ($x < $middle ? "left" : "right")}]
    }
}

proc outline {cell} {
    load $cell
    select top cell
    set values [box values]
    select clear
    lmap value $values { format %.3f $value }
}

# each bad parameter stops the generator before any file is written

foreach {name call message} {
    units-zero        {r0 -units 0}               "rppd_array: units must be at least 1, got 0"
    units-negative    {r1 -units -2}              "rppd_array: units must be at least 1, got -2"
    units-fraction    {r2 -units 2.5}             "rppd_array: units must be a whole number, got '2.5'"
    units-word        {r3 -units two}             "rppd_array: units must be a whole number, got 'two'"
    units-odd         {r4 -units 3}               "rppd_array: 3 units a resistor have no one-row common centroid (counts {3 3} cannot be placed point-symmetric in a 1 x 6 array)"
    units-odd-three   {r5 -units 1 -resistors 3}  "rppd_array: 1 units a resistor have no one-row common centroid (counts {1 1 1} cannot be placed point-symmetric in a 1 x 3 array)"
    resistors-one     {r6 -resistors 1}           "rppd_array: resistors must be at least 2, got 1"
    resistors-zero    {r7 -resistors 0}           "rppd_array: resistors must be at least 2, got 0"
    resistors-negative {r8 -resistors -3}         "rppd_array: resistors must be at least 2, got -3"
    resistors-fraction {r9 -resistors 2.0}        "rppd_array: resistors must be a whole number, got '2.0'"
    w-under           {r10 -w 0.49}               "rppd_array: w must be at least 0.5 um (the kit's minimum), got 0.49"
    w-negative        {r11 -w -2}                 "rppd_array: w must be at least 0.5 um (the kit's minimum), got -2"
    w-word            {r12 -w wide}               "rppd_array: w must be a length in um, got 'wide'"
    w-unit            {r13 -w 2u}                 "rppd_array: w must be a length in um, got '2u'"
    w-hex             {r14 -w 0x2}                "rppd_array: w must be a length in um, got '0x2'"
    w-infinite        {r15 -w Inf}                "rppd_array: w must be a length in um, got 'Inf'"
    w-empty           {r16 -w {}}                 "rppd_array: w must be a length in um, got ''"
    w-grid            {r17 -w 2.005}              "rppd_array: w must be a multiple of 0.01 um, got 2.005"
    l-under           {r18 -l 0.45}               "rppd_array: l must be at least 0.5 um (the kit's minimum), got 0.45"
    l-zero            {r19 -l 0}                  "rppd_array: l must be at least 0.5 um (the kit's minimum), got 0"
    l-word            {r20 -l long}               "rppd_array: l must be a length in um, got 'long'"
    l-grid            {r21 -l 4.001}              "rppd_array: l must be a multiple of 0.01 um, got 4.001"
    grouping          {r22 -grouping ladder}      "rppd_array: grouping must be series or parallel, got 'ladder'"
    grouping-case     {r23 -grouping Series}      "rppd_array: grouping must be series or parallel, got 'Series'"
    ring              {r24 -ring 2}               "rppd_array: ring must be 0 or 1, got '2'"
    open-flag         {r40 -open yes}             "rppd_array: open must be 0 or 1, got 'yes'"
    open-without-ring {r41 -ring 0 -open 1}       "rppd_array: open applies to a ring, and ring is 0"
    option            {r25 -width 2}              "rppd_array: unknown option -width (known: -units -w -l -grouping -resistors -ring -open)"
    bare-option       {r26 units 2}               "rppd_array: unknown option units (known: -units -w -l -grouping -resistors -ring -open)"
    no-value          {r27 -units}                "rppd_array: option -units has no value"
} {
    test refuse-$name "refused: $call" -body {
        list [catch {sg13rf::generate rppd_array {*}$call} result] $result [written]
    } -result [list 1 $message {}]
}

test refuse-nokit "no rppd generator of the kit" -setup {
    rename ::sg13g2::rppd_defaults ::sg13g2::rppd_defaults_saved
} -body {
    list [catch {sg13rf::generate rppd_array r28} result] $result [written]
} -cleanup {
    rename ::sg13g2::rppd_defaults_saved ::sg13g2::rppd_defaults
} -result [list 1 "rppd_array: the kit's rppd generator is not loaded (start Magic with the ihp-sg13g2 magicrc)" {}]

# the row order: each resistor has all its units with its centroid on the
# row centre, and where the blocks rotate through every resistor alike,
# the same spread about that centre

proc spreads {units resistors} {
    set row [sg13rf::RppdOrder $units $resistors]
    set centre [expr {([llength $row] - 1) / 2.0}]
    set result {}
    for {set device 0} {$device < $resistors} {incr device} {
        set sum 0.0
        foreach column [lsearch -all -exact $row $device] {
            set sum [expr {$sum + ($column - $centre) ** 2}]
        }
        lassign [sg13rf::order::centre_of [list $row] $device] x
        lappend result [list [sg13rf::order::units_of [list $row] $device] \
            [format %.3f [expr {$x - $centre}]] [format %.2f $sum]]
    }
    return $result
}

test order-loads "two resistors of two units" -body {
    list [sg13rf::RppdOrder 2 2] [spreads 2 2]
} -result {{0 1 1 0} {{2 0.000 4.50} {2 0.000 0.50}}}

test order-degen "two resistors of twenty units spread alike" -body {
    lsort -unique [spreads 20 2]
} -result {{20 0.000 2665.00}}

test order-four "four resistors of eight units spread alike" -body {
    lsort -unique [spreads 8 4]
} -result {{8 0.000 682.00}}

test order-three "three resistors of six units spread alike" -body {
    lsort -unique [spreads 6 3]
} -result {{6 0.000 161.50}}

test order-four-short "four resistors of two units share the centre only" -body {
    spreads 2 4
} -result {{2 0.000 24.50} {2 0.000 12.50} {2 0.000 4.50} {2 0.000 0.50}}

# the EXTBlock mend fails loudly and leaves no GDS behind

test mend-no-klayout "klayout cannot be run" -setup {
    set saved $sg13rf::klayout
    set sg13rf::klayout [file join $out no-such-klayout]
} -body {
    list [catch {sg13rf::generate rppd_array m1 -units 2} result] $result [written]
} -cleanup {
    set sg13rf::klayout $saved
} -result [list 1 "rppd_array: cannot add EXTBlock to [file join $out gds m1.gds]: couldn't execute \"[file join $out no-such-klayout]\": no such file or directory" {}]

test mend-klayout-fails "klayout exits with an error" -setup {
    set saved $sg13rf::klayout
    set sg13rf::klayout false
} -body {
    list [catch {sg13rf::generate rppd_array m2 -units 2} result] \
        [string match "rppd_array: cannot add EXTBlock to [file join $out gds m2.gds]: *" $result] [written]
} -cleanup {
    set sg13rf::klayout $saved
} -result {1 1 {}}

test mend-no-script "the mend script is missing" -setup {
    set saved $sg13rf::extblock
    set sg13rf::extblock [file join $out no-such-script.py]
} -body {
    list [catch {sg13rf::generate rppd_array m3 -units 2} result] $result [written]
} -cleanup {
    set sg13rf::extblock $saved
} -result [list 1 "rppd_array: no EXTBlock script at [file join $out no-such-script.py]" {}]

test mend-does-nothing "a script that runs and adds no EXTBlock" -setup {
    set saved $sg13rf::extblock
    set sg13rf::extblock [file join $root tests cases rppd noop.py]
} -body {
    list [catch {sg13rf::generate rppd_array m4 -units 2} result] $result [written]
} -cleanup {
    set sg13rf::extblock $saved
} -result [list 1 "rppd_array: [file join $out gds m4.gds] has no EXTBlock (111/0) after [file join $root tests cases rppd noop.py] ran" {}]

# good cells

test write-small "a small array is written and its GDS holds EXTBlock" -body {
    sg13rf::generate rppd_array small -units 2 -w 1.0 -l 2.0
    list [written] [sg13rf::GdsHasLayer [file join $out gds small.gds] 111 0]
} -result {{gds/small.gds mag/small.mag} 1}

test gds-layer-absent "the layer test finds no EXTBlock where there is none" -body {
    sg13rf::GdsHasLayer [file join $out gds small.gds] 111 1
} -result 0

test ports-parallel "ports in the order A1 B1 A2 B2 VSS, A at the left end and B at the right" -body {
    sides small
} -result {{A1 1 left} {B1 2 right} {A2 3 left} {B2 4 right} {VSS 5 ring}}

test ports-series "series chains of four resistors end at either side" -body {
    sg13rf::generate rppd_array chains -units 2 -resistors 4 -w 0.5 -l 0.5 -grouping series -ring 0
    sides chains
} -result {{A1 1 left} {B1 2 right} {A2 3 left} {B2 4 right} {A3 5 left} {B3 6 right} {A4 7 left} {B4 8 right}}

# w above and below l: the row is 5 pitches of w + 0.8 plus w wide, and the
# stubs reach l/2 + 1.025 + 2 (w - 0.14) + 0.5 either side of the axis
test outline-wide "w larger than l" -body {
    sg13rf::generate rppd_array wide -units 2 -w 2.0 -l 0.5 -ring 0
    outline wide
} -result {-1.000 -5.495 15.000 5.495}

test outline-long "l larger than w" -body {
    sg13rf::generate rppd_array long -units 2 -w 0.5 -l 2.0 -ring 0
    outline long
} -result {-0.250 -3.245 6.750 3.245}

test write-existing "a second cell of the same name is refused" -body {
    list [catch {sg13rf::generate rppd_array small -units 2} result] $result
} -result {1 {cell small exists already in this session}}

# the committed schematics are the generator's, one instance a unit

set schematics [file join $out schematics]
file mkdir $schematics
exec tclsh [file join $root schematic rppd_array.tcl] $schematics
foreach path [lsort [glob -directory $schematics *.spice]] {
    set name [file tail $path]
    test current-$name "schematic/$name is what rppd_array.tcl writes" -body {
        expr {[string trim [read_text $path]] eq [string trim [read_text [file join $root schematic $name]]]}
    } -result 1
}

foreach {cell instances} {rppd_array 6 rppd_array_degen 42 rppd_array_bias 10 rppd_array_r4 10 rppd_array_term 54 rppd_array_term4 10} {
    test units-$cell "$cell has $instances rppd instances, none multiplied" -body {
        set count 0
        set multiplied 0
        foreach line [split [read_text [file join $root schematic $cell.spice]] \n] {
            if {[string match X* $line]} {
                incr count
                if {[regexp -nocase {\m(m|mult)\s*=} $line]} { incr multiplied }
            }
        }
        list $count $multiplied
    } -result [list $instances 0]
}

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]

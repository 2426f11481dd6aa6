# runs inside Magic, started with the kit's magicrc:
#   TEST=tests/generators.test magic -dnull -noconsole -rcfile <magicrc> tests/in_magic.tcl
set ::argv {}
package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
lappend auto_path [file join $root layout lib]
package require sg13rf

set out [file join $root build tests generators]
file delete -force $out
file mkdir $out
set ::env(SG13RF_OUT) $out
set sg13rf::devices [file join $root build devices npn13g2.gds]

proc written {} {
    lsort [glob -nocomplain -directory $::out -tails */*]
}

# each bad parameter stops the generator before any file is written

foreach {name call message} {
    pair-zero         {hbt_pair t0 -units 0}      "hbt_pair: units must be at least 1, got 0"
    pair-negative     {hbt_pair t1 -units -4}     "hbt_pair: units must be at least 1, got -4"
    pair-fraction     {hbt_pair t2 -units 2.5}    "hbt_pair: units must be a whole number, got '2.5'"
    pair-word         {hbt_pair t3 -units many}   "hbt_pair: units must be a whole number, got 'many'"
    pair-odd          {hbt_pair t4 -units 3}      "hbt_pair: units must be even for a common centroid, got 3"
    pair-nx-zero      {hbt_pair t5 -nx 0}         "hbt_pair: nx must be at least 1, got 0"
    pair-nx-over      {hbt_pair t6 -nx 11}        "hbt_pair: nx must be at most 10, got 11"
    pair-nx-fraction  {hbt_pair t7 -nx 1.5}       "hbt_pair: nx must be a whole number, got '1.5'"
    pair-ring         {hbt_pair t8 -ring 2}       "hbt_pair: ring must be 0 or 1, got '2'"
    pair-option       {hbt_pair t9 -emitters 2}   "hbt_pair: unknown option -emitters (known: -units -nx -ring)"
    pair-bare-option  {hbt_pair t10 units 2}      "hbt_pair: unknown option units (known: -units -nx -ring)"
    pair-no-value     {hbt_pair t11 -units}       "hbt_pair: option -units has no value"
    quad-zero         {gilbert_quad t12 -units 0} "gilbert_quad: units must be at least 1, got 0"
    quad-negative     {gilbert_quad t13 -units -2} "gilbert_quad: units must be at least 1, got -2"
    quad-odd          {gilbert_quad t14 -units 3} "gilbert_quad: units must be 1 or even for a common centroid, got 3"
    quad-fraction     {gilbert_quad t15 -units 1.0} "gilbert_quad: units must be a whole number, got '1.0'"
    quad-nx-zero      {gilbert_quad t16 -nx 0}    "gilbert_quad: nx must be at least 1, got 0"
    quad-ring         {gilbert_quad t17 -ring yes} "gilbert_quad: ring must be 0 or 1, got 'yes'"
    quad-option       {gilbert_quad t18 -lo 1}    "gilbert_quad: unknown option -lo (known: -units -nx -ring)"
    type-unknown      {hbt_triple t19}            "unknown cell type hbt_triple"
    name-bad          {hbt_pair 9lives -units 2}  "bad cell name '9lives'"
} {
    test refuse-$name "refused: $call" -body {
        list [catch {sg13rf::generate {*}$call} result] $result [written]
    } -result [list 1 $message {}]
}

# a device view that was not drawn
test refuse-missing-unit "no npn13g2_nx7 view" -body {
    list [catch {sg13rf::generate hbt_pair t20 -units 2 -nx 7} result] $result [written]
} -result [list 1 "no device view npn13g2_nx7 in $sg13rf::devices" {}]

# a kit that is not on this machine
test refuse-nokit "the made-up kit nokit" -setup {
    set saved $sg13rf::kit
    set sg13rf::kit nokit
} -body {
    list [catch {sg13rf::generate hbt_pair t21 -units 2} result] $result [written]
} -cleanup {
    set sg13rf::kit $saved
} -result [list 1 "technology ihp-sg13g2 is loaded, the library needs nokit" {}]

# a good call writes both views
test write-pair "a small pair is written" -body {
    sg13rf::generate hbt_pair small_pair -units 2 -nx 1 -ring 1
    written
} -result {gds/small_pair.gds mag/small_pair.mag}

test write-bare "a quad without its ring has no substrate contact" -body {
    sg13rf::generate gilbert_quad bare_quad -units 1 -nx 1 -ring 0
    set contacts {}
    foreach cell {small_pair bare_quad} {
        load $cell
        box values -1000 -1000 1000 1000
        select area psc
        lappend contacts [llength [lindex [what -list] 0]]
        select clear
    }
    list [lsort [written]] $contacts
} -result {{gds/bare_quad.gds gds/small_pair.gds mag/bare_quad.mag mag/small_pair.mag} {1 0}}

test write-existing "a second cell of the same name is refused" -body {
    list [catch {sg13rf::generate hbt_pair small_pair -units 2} result] $result
} -result {1 {cell small_pair exists already in this session}}

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]

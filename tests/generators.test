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
    pair-hex          {hbt_pair t60 -units 0x2}   "hbt_pair: units must be a whole number, got '0x2'"
    pair-odd          {hbt_pair t4 -units 3}      "hbt_pair: units must be even for a common centroid, got 3"
    pair-nx-zero      {hbt_pair t5 -nx 0}         "hbt_pair: nx must be at least 1, got 0"
    pair-nx-over      {hbt_pair t6 -nx 11}        "hbt_pair: nx must be at most 10, got 11"
    pair-nx-fraction  {hbt_pair t7 -nx 1.5}       "hbt_pair: nx must be a whole number, got '1.5'"
    pair-ring         {hbt_pair t8 -ring 2}       "hbt_pair: ring must be 0 or 1, got '2'"
    pair-shield       {hbt_pair t94 -shield on}   "hbt_pair: shield must be 0 or 1, got 'on'"
    pair-interleave   {hbt_pair t95 -interleave 2} "hbt_pair: interleave must be 0 or 1, got '2'"
    pair-both         {hbt_pair t96 -shield 1 -interleave 1} "hbt_pair: shield and interleave cannot both be 1"
    pair-option       {hbt_pair t9 -emitters 2}   "hbt_pair: unknown option -emitters (known: -units -nx -ring -shield -interleave)"
    pair-bare-option  {hbt_pair t10 units 2}      "hbt_pair: unknown option units (known: -units -nx -ring -shield -interleave)"
    pair-no-value     {hbt_pair t11 -units}       "hbt_pair: option -units has no value"
    quad-zero         {gilbert_quad t12 -units 0} "gilbert_quad: units must be at least 1, got 0"
    quad-negative     {gilbert_quad t13 -units -2} "gilbert_quad: units must be at least 1, got -2"
    quad-odd          {gilbert_quad t14 -units 3} "gilbert_quad: units must be 1 or even for a common centroid, got 3"
    quad-fraction     {gilbert_quad t15 -units 1.0} "gilbert_quad: units must be a whole number, got '1.0'"
    quad-nx-zero      {gilbert_quad t16 -nx 0}    "gilbert_quad: nx must be at least 1, got 0"
    quad-ring         {gilbert_quad t17 -ring yes} "gilbert_quad: ring must be 0 or 1, got 'yes'"
    quad-option       {gilbert_quad t18 -lo 1}    "gilbert_quad: unknown option -lo (known: -units -nx -ring -shield)"
    quad-shield       {gilbert_quad t93 -shield 2} "gilbert_quad: shield must be 0 or 1, got '2'"
    ring-width-narrow {guard_ring t30 -ring 0.9}  "guard_ring: ring must be at least 1.0 um, got 0.9"
    ring-inner-zero   {guard_ring t31 -width 0}   "guard_ring: width must be at least 1.0 um, got 0"
    ring-inner-word   {guard_ring t32 -height tall} "guard_ring: height must be a length in um, got 'tall'"
    ring-off-grid     {guard_ring t33 -width 10.001} "guard_ring: width must lie on the 5 nm grid, got 10.001"
    ring-option       {guard_ring t34 -layer m1}  "guard_ring: unknown option -layer (known: -width -height -ring)"
    mirror-ref-zero   {nmos_mirror t40 -ref 0}    "nmos_mirror: ref must be at least 1, got 0"
    mirror-ref-negative {nmos_mirror t41 -ref -2} "nmos_mirror: ref must be at least 1, got -2"
    mirror-ref-fraction {nmos_mirror t42 -ref 1.5} "nmos_mirror: ref must be a whole number, got '1.5'"
    mirror-ratio-zero {nmos_mirror t43 -ratio 0}  "nmos_mirror: ratio must be at least 1, got 0"
    mirror-outputs-zero {nmos_mirror t44 -outputs 0} "nmos_mirror: outputs must be at least 1, got 0"
    mirror-outputs-over {nmos_mirror t45 -outputs 9} "nmos_mirror: outputs must be at most 8, got 9"
    mirror-nf-zero    {nmos_mirror t46 -nf 0}     "nmos_mirror: nf must be at least 1, got 0"
    mirror-w-small    {nmos_mirror t47 -w 0.145}  "nmos_mirror: w must be at least 0.15 um, got 0.145"
    mirror-l-small    {nmos_mirror t48 -l 0.125}  "nmos_mirror: l must be at least 0.13 um, got 0.125"
    mirror-w-word     {nmos_mirror t49 -w wide}   "nmos_mirror: w must be a length in um, got 'wide'"
    mirror-w-infinite {nmos_mirror t61 -w Inf}   "nmos_mirror: w must be a length in um, got 'Inf'"
    mirror-l-negative {nmos_mirror t62 -l -0.5}  "nmos_mirror: l must be a length in um, got '-0.5'"
    mirror-l-grid     {nmos_mirror t50 -l 0.5002} "nmos_mirror: l must lie on the 5 nm grid, got 0.5002"
    mirror-ring       {nmos_mirror t51 -ring on}  "nmos_mirror: ring must be 0 or 1, got 'on'"
    mirror-option     {nmos_mirror t52 -fingers 2} "nmos_mirror: unknown option -fingers (known: -ref -ratio -outputs -w -l -nf -ring)"
    mirror-two-odd    {nmos_mirror t53 -ref 3 -ratio 3} "nmos_mirror: ref 3 at ratio 3 has no common centroid (counts {3 9} cannot be placed point-symmetric in a 3 x 4 array)"
    mirror-three-odd  {nmos_mirror t54 -ref 1 -ratio 1 -outputs 2} "nmos_mirror: ref 1 at ratio 1 has no common centroid (counts {1 1 1} cannot be placed point-symmetric in a 1 x 3 array)"
    rows-none         {device_rows t70 -rows {}}  "device_rows: no rows given"
    rows-empty-row    {device_rows t71 -rows {{}}} "device_rows: a row holds no member"
    rows-kind         {device_rows t72 -rows {{{bjt A B C}}}} "device_rows: unknown member kind 'bjt' (known: mos rppd npn cell tie space over)"
    rows-mos-type     {device_rows t73 -rows {{{mos lv_pmos 1 1 1 D G S B}}}} "device_rows: mos type must be lv_nmos, hv_nmos or hv_pmos, got 'lv_pmos'"
    rows-pmos-bulk    {device_rows t74 -rows {{{mos hv_pmos 1 1 1 D G S}}}} "device_rows: an hv_pmos needs its bulk net, got 'mos hv_pmos 1 1 1 D G S'"
    rows-pmos-no-bulk {device_rows t75 -rows {{{mos hv_pmos 1 1 1 D G S VCC X}}}} "device_rows: mos takes TYPE W L NF DRAIN GATE SOURCE ?BULK?, got 'mos hv_pmos 1 1 1 D G S VCC X'"
    rows-nmos-bulk    {device_rows t76 -rows {{{mos hv_nmos 1 1 1 D G S B}}}} "device_rows: an hv_nmos sits on the substrate and takes no bulk net, got 'mos hv_nmos 1 1 1 D G S B'"
    rows-mos-l        {device_rows t77 -rows {{{mos lv_nmos 1 0.125 1 D G S}}}} "device_rows: l must be at least 0.13 um, got 0.125"
    rows-mos-nf       {device_rows t78 -rows {{{mos lv_nmos 1 1 0 D G S}}}} "device_rows: nf must be at least 1, got 0"
    rows-rppd-w       {device_rows t79 -rows {{{rppd 0.495 2 A B}}}} "device_rows: w must be at least 0.5 um, got 0.495"
    rows-mos-nf-over  {device_rows t86 -rows {{{mos lv_nmos 1 1 41 D G S}}}} "device_rows: nf must be at most 40, got 41"
    rows-mos-split    {device_rows t87 -rows {{{mos lv_nmos 1 1 3 D G S}}}} "device_rows: lv_nmos width 1 does not split into 3 fingers on the 5 nm grid"
    rows-rppd-flip    {device_rows t80 -rows {{{rppd 0.5 2 A B 2}}}} "device_rows: flip must be 0 or 1, got '2'"
    rows-npn          {device_rows t81 -rows {{{npn C B}}}} "device_rows: npn takes COLLECTOR BASE EMITTER, got 'npn C B'"
    rows-cell-port    {device_rows t82 -rows {{{cell x {A N sideways}}}}} "device_rows: a cell port is {PORT NET up|down ?SHIFT? ?LIFT?}, got 'A N sideways'"
    rows-ring-high    {device_rows t83 -rows {{{npn C B E}}} -ring 1} "device_rows: ring must be -1 or a row index below 1, got '1'"
    rows-ring-word    {device_rows t84 -rows {{{npn C B E}}} -ring core} "device_rows: ring must be -1 or a row index below 1, got 'core'"
    rows-tie-space    {device_rows t88 -rows {{{tie {space 2}}}}} "device_rows: a tie holds a device or a cell, got 'space'"
    rows-tie-two      {device_rows t89 -rows {{{tie {npn C B E} {npn C B E}}}}} "device_rows: tie takes one member, got 'tie {npn C B E} {npn C B E}'"
    rows-over-mos     {device_rows t90 -rows {{{over {mos lv_nmos 1 1 1 D G S}}}}} "device_rows: over takes one cell and a shift, got 'over {mos lv_nmos 1 1 1 D G S}'"
    rows-over-cell    {device_rows t91 -rows {{{over {cell mixer_load {A1 LOAD up}}}}}} "device_rows: only a capacitor bank stands over other members, got 'mixer_load'"
    rows-over-shift   {device_rows t92 -rows {{{over {cell mixer_cap {TOP A up}} -3}}}} "device_rows: shift must be a length in um, got '-3'"
    rows-option       {device_rows t85 -rows {{{npn C B E}}} -gap 2} "device_rows: unknown option -gap (known: -rows -ring -ports -wide)"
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

test write-mirror "a small mirror is written, its unit beside it" -body {
    sg13rf::generate nmos_mirror small_mirror -ref 1 -ratio 2 -w 0.5 -l 0.13 -nf 1
    lsearch -all -inline -glob [written] *small_mirror*
} -result {gds/small_mirror.gds mag/small_mirror.mag mag/small_mirror_unit.mag}

test write-ring "a guard ring is written" -body {
    sg13rf::generate guard_ring small_ring -width 5 -height 5
    lsearch -all -inline -glob [written] *small_ring*
} -result {gds/small_ring.gds mag/small_ring.mag}

# a shielded quad without its ring brings its shields out as a VSS port,
# and one drawn without shields has no VSS port at all
proc labels_of {cell} {
    set file [open [file join $::out mag $cell.mag]]
    set text [read $file]
    close $file
    lsort [lmap line [lsearch -all -inline [split $text \n] flabel*] {lindex $line end}]
}

test write-shield "the quad's shields and their VSS port" -body {
    sg13rf::generate gilbert_quad shielded_quad -units 1 -nx 1 -ring 0
    sg13rf::generate gilbert_quad plain_quad -units 1 -nx 1 -ring 0 -shield 0
    list [labels_of shielded_quad] [labels_of plain_quad]
} -result {{EA EB LON LOP OUTN OUTP VSS} {EA EB LON LOP OUTN OUTP}}

test write-pair-shield "a shielded pair's VSS port, and none on the plain or interleaved pair" -body {
    sg13rf::generate hbt_pair shielded_pair -units 2 -nx 1 -ring 0 -shield 1
    sg13rf::generate hbt_pair plain_pair -units 2 -nx 1 -ring 0
    sg13rf::generate hbt_pair interleaved_pair -units 4 -nx 1 -ring 0 -interleave 1
    list [labels_of shielded_pair] [labels_of plain_pair] [labels_of interleaved_pair]
} -result {{BA BB CA CB EA EB VSS} {BA BB CA CB EA EB} {BA BB CA CB EA EB}}

# a bank over a row takes no width: the row ends where its MOS end, or at
# the bank's right edge where the bank's shift carries it past them. The
# first member of a row starts at x = 0; box values are in um here
proc edges_um {cell} {
    load $cell
    select top cell
    lassign [box values] x0 - x1
    select clear
    list $x0 $x1
}

test write-over "a capacitor bank over a row starts at the next member and adds no width" -body {
    sg13rf::generate cmim_bank small_cap -rows 1 -columns 1 -w 5 -l 5 -ring 0
    set mos {{mos hv_nmos 10 1 4 D G VSS} {mos hv_nmos 10 1 4 D G VSS}}
    sg13rf::generate device_rows over_none -rows [list $mos] -ports {D G VSS}
    sg13rf::generate device_rows over_short -rows [list [concat {{over {cell small_cap {TOP T up} {BOT VSS down}}}} $mos]] \
        -ports {T D G VSS}
    sg13rf::generate device_rows over_long -rows [list [concat {{over {cell small_cap {TOP T up} {BOT VSS down}} 30}} $mos]] \
        -ports {T D G VSS}
    lassign [edges_um small_cap] c0 c1
    set cap [expr {$c1 - $c0}]
    set none [lindex [edges_um over_none] 1]
    list [expr {$cap < $none && $none < 30}] \
        [format %.2f [expr {[lindex [edges_um over_short] 1] - $none}]] \
        [format %.2f [expr {[lindex [edges_um over_long] 1] - 30 - $cap}]]
} -result {1 0.00 0.00}

test write-existing "a second cell of the same name is refused and the first is kept" -body {
    list [catch {sg13rf::generate hbt_pair small_pair -units 2} result] $result \
        [lsearch -all -inline -glob [written] *small_pair*]
} -result {1 {cell small_pair exists already in this session} {gds/small_pair.gds mag/small_pair.mag}}

cleanupTests
exit [expr {$::tcltest::numTests(Failed) > 0}]

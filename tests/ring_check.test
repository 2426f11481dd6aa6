package require tcltest
namespace import ::tcltest::*
set root [file normalize [file join [file dirname [file normalize [info script]]] ..]]
set cases [file join $root tests cases ring]
set out [file join $root build tests ring]
file delete -force $out
file mkdir $out
set python [expr {[info exists ::env(PYTHON_EXE)] ? $::env(PYTHON_EXE) : "python3"}]

proc check {layout args} {
    set failed [catch {exec $::python [file join $::root checks ring_check.py] $layout {*}$args 2>@1} output]
    list $failed [lindex [split $output \n] 0]
}

proc case {name args} {
    set gds [file join $::out $name.gds]
    exec $::python [file join $::cases make_case.py] [file join $::cases $name.txt] $gds ring_case
    check $gds ring_case {*}$args
}

# 31 contacts on each horizontal side and 28 on each vertical side
test good "a closed ring tied to VSS" -body {
    case good
} -result {0 {ring ring_case: closed, 118 contacts, tied to VSS, inner 10.000 x 10.000 um, narrowest side 1.000 um}}

test gap "a gap in the ring" -body {
    case gap
} -result {1 {ring ring_case: FAIL (no closed p+ ring (Activ and pSD form no loop))}}

test no-contacts "a ring without contacts" -body {
    case no_contacts
} -result {1 {ring ring_case: FAIL (the ring has no contacts)}}

test left-bare "one side without contacts" -body {
    case left_bare
} -result {1 {ring ring_case: FAIL (no contacts on the left side)}}

test other-net "the label names VDD" -body {
    case other_net
} -result {1 {ring ring_case: FAIL (no VSS label on the ring's Metal1)}}

test asked-net "the label names VDD and VDD is asked for" -body {
    case other_net VDD
} -result {0 {ring ring_case: closed, 118 contacts, tied to VDD, inner 10.000 x 10.000 um, narrowest side 1.000 um}}

test label-off "the label sits off the metal" -body {
    case label_off
} -result {1 {ring ring_case: FAIL (no VSS label on the ring's Metal1)}}

test two-rings "two rings with contacts" -body {
    case two_rings
} -result {1 {ring ring_case: FAIL (2 closed p+ rings with contacts)}}

test missing "a missing layout" -body {
    lassign [check [file join $out missing.gds] ring_case] failed line
    list $failed [string match "ring ring_case: FAIL (cannot read *" $line]
} -result {1 1}

test garbled "a file that is no layout" -body {
    lassign [check [file join $cases garbled.txt] ring_case] failed line
    list $failed [string match "ring ring_case: FAIL (cannot read *" $line]
} -result {1 1}

test no-cell "a cell that is not in the layout" -body {
    case good
    check [file join $out good.gds] other
} -result [list 1 "ring other: FAIL (no cell other in [file join $out good.gds])"]

test usage "no cell named" -body {
    lindex [check [file join $out good.gds]] 0
} -result 1

# emitters: the window at the centre is 4.55 um from the ring (5 um less
# half its 0.9 um length)

test within-exact "an emitter exactly at the distance" -body {
    case enclosed --within 4.55
} -result {0 {ring ring_case: closed, 118 contacts, tied to VSS, inner 10.000 x 10.000 um, narrowest side 1.000 um, 1 emitters within 4.55 um (farthest 4.550 um)}}

test within-one-step "an emitter one 5 nm step past the distance" -body {
    case enclosed --within 4.545
} -result {1 {ring ring_case: FAIL (the emitter at (0.000, 0.000) is more than 4.545 um from the ring)}}

test within-outside "an emitter outside the ring" -body {
    case outside --within 50
} -result {1 {ring ring_case: FAIL (the emitter at (8.000, 0.000) is not inside the ring)}}

test within-none "no emitter to enclose" -body {
    case good --within 50
} -result {1 {ring ring_case: FAIL (no npn13G2 emitter (EmWind) to enclose)}}

test within-gap "an emitter inside a ring with a gap" -body {
    case gap_enclosed --within 50
} -result {1 {ring ring_case: FAIL (no closed p+ ring (Activ and pSD form no loop))}}

test within-other-net "an emitter inside a ring on VDD" -body {
    case other_net_enclosed --within 50
} -result {1 {ring ring_case: FAIL (no VSS label on the ring's Metal1)}}

test within-zero "a distance that is not positive" -body {
    lindex [case enclosed --within 0] 0
} -result 1

# bars of p+ across the ring: the upper window is 1.8 um from the bar and
# from the ring's top, the lower one 1.1 um from the bar

test barred-exact "a barred ring, the farther window exactly at the distance" -body {
    case barred --within 1.8
} -result {0 {ring ring_case: closed, 144 contacts, tied to VSS, inner 10.000 x 10.000 um, narrowest side 1.000 um, 2 holes, 2 emitters within 1.8 um (farthest 1.800 um)}}

test barred-swapped "the same windows listed the other way round" -body {
    case barred_swapped --within 1.8
} -result {0 {ring ring_case: closed, 144 contacts, tied to VSS, inner 10.000 x 10.000 um, narrowest side 1.000 um, 2 holes, 2 emitters within 1.8 um (farthest 1.800 um)}}

test barred-one-step "a barred ring, one 5 nm step past the farther window" -body {
    case barred --within 1.795
} -result {1 {ring ring_case: FAIL (the emitter at (0.000, 2.750) is more than 1.795 um from the ring)}}

test barred-swapped-one-step "the swapped windows one step past" -body {
    case barred_swapped --within 1.795
} -result {1 {ring ring_case: FAIL (the emitter at (0.000, 2.750) is more than 1.795 um from the ring)}}

test barred-on-bar "a window on the bar lies in no hole" -body {
    case barred_on_bar --within 50
} -result {1 {ring ring_case: FAIL (the emitter at (1.035, 0.000) is not inside the ring)}}

test barred-plain "a barred ring without the distance" -body {
    case barred
} -result {0 {ring ring_case: closed, 144 contacts, tied to VSS, inner 10.000 x 10.000 um, narrowest side 1.000 um, 2 holes}}

# a bar that joins neither side is no part of the ring: the window 1.1 um
# below it counts its 2.5 um to the ring's bottom

test bar-loose-exact "a loose bar, the window exactly at its distance to the ring" -body {
    case bar_loose --within 2.5
} -result {0 {ring ring_case: closed, 118 contacts, tied to VSS, inner 10.000 x 10.000 um, narrowest side 1.000 um, 1 emitters within 2.5 um (farthest 2.500 um)}}

test bar-loose-one-step "a loose bar, one step past" -body {
    case bar_loose --within 2.495
} -result {1 {ring ring_case: FAIL (the emitter at (0.000, -2.050) is more than 2.495 um from the ring)}}

cleanupTests

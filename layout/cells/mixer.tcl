# leaves of the block: the HBT leaves without rings, as the core ring
# encloses every HBT, and the resistor arrays with rings open at the top,
# which tie their dummies to VSS but close no second loop
sg13rf::generate hbt_pair mixer_pair -units 64 -nx 1 -ring 0
sg13rf::generate gilbert_quad mixer_quad -units 2 -nx 2 -ring 0
sg13rf::generate rppd_array mixer_degen -resistors 2 -units 20 -w 2.0 -l 4.0 -grouping parallel -ring 1 -open 1
sg13rf::generate rppd_array mixer_load -resistors 2 -units 2 -w 2.0 -l 3.8 -grouping parallel -ring 1 -open 1
sg13rf::generate rppd_array mixer_term -resistors 2 -units 26 -w 2.0 -l 4.0 -grouping parallel -ring 1 -open 1
sg13rf::generate rppd_array mixer_lobias -resistors 2 -units 4 -w 1.0 -l 4.5 -grouping series -ring 1 -open 1
sg13rf::generate nmos_mirror mixer_tail -ref 1 -ratio 20 -outputs 1 -w 10 -l 0.3 -nf 1 -ring 0
sg13rf::generate cmim_bank mixer_cap -rows 2 -columns 2 -w 18 -l 18 -ring 0
sg13rf::generate cmim_bank mixer_cap_lo -rows 1 -columns 2 -w 18 -l 18 -ring 0

# the bias HBTs: two diode-connected core devices of 4 and 32 units, the
# reference and the V_BE replica. A CORE_A unit ends each row of CORE_C on
# the same side, because device_rows finds no channel order for the stubs
# of CORE_A units in the middle of the rows or at alternating ends
proc hbt_row {nets} {
    set row {}
    foreach net $nets {
        lappend row [list npn $net $net VSS]
    }
    return $row
}
set eight [lrepeat 8 CORE_C]
# every other row is set off by half a unit, so the collector stubs of one
# row and the base stubs of the next meet in their shared channel apart
sg13rf::generate device_rows mixer_hbt_bias -rows [list \
    [hbt_row [concat $eight CORE_A REF_D]] \
    [concat {{space 3.35}} [hbt_row [concat $eight CORE_A]]] \
    [hbt_row [concat $eight CORE_A]] \
    [concat {{space 3.35}} [hbt_row [concat $eight CORE_A VBE]]]] \
    -ports {CORE_A CORE_C REF_D VBE VSS}

# a long rppd is drawn as a string of shorter ones, each turned to meet the
# next in one channel. The bodies add up to the schematic's length, which
# both LVS decks compare after merging the string, and each piece is a whole
# multiple of 0.01 um, because Magic reports lengths to that step and the
# kit's deck takes a sum off by 0.01 um as a different device. Each joint
# adds 2 rz/w of head resistance (rz = 35 ohm um, the kit's rzspec), about
# 1 % of each string, and the pieces are alike in length, so both resistors
# of each divider gain alike.
proc string_of {name w l top bottom pieces} {
    set piece [expr {double($l) / $pieces}]
    if {abs($piece * 100.0 - round($piece * 100.0)) > 1e-6} {
        error "$name: $l um does not split into $pieces pieces on the 0.01 um step"
    }
    set members {}
    set from $top
    for {set k 1} {$k <= $pieces} {incr k} {
        set to [expr {$k == $pieces ? $bottom : "${name}_$k"}]
        lappend members [list rppd $w [format %.2f $piece] $from $to [expr {($k + 1) % 2}]]
        set from $to
    }
    return $members
}

set core_row [list \
    {cell mixer_quad {OUTP OUTP up} {OUTN OUTN up} {LOP LOBP up} {LON LOBN up} {EA QEP down} {EB QEN down} {VSS VSS down}} \
    {cell mixer_pair {CA QEP down} {CB QEN down} {BA IFP down} {BB IFN down} {EA EP down} {EB EN down}} \
    {cell mixer_hbt_bias {CORE_A CORE_A down} {CORE_C CORE_C down} {REF_D REF_D down} {VBE VBE down} {VSS VSS down}}]

set tail_row [list \
    {tie {cell mixer_tail {G TAIL_REF up} {S VSS up} {DREF TAIL_REF up} {D1 TAIL up}}} \
    {cell mixer_degen {A1 EP up 0 1} {A2 EN up} {B1 TAIL down 0 1} {B2 TAIL down} {VSS VSS down}}]

# the LO coupling banks stand over the termination, their LOP and LON
# plates below the LOBP and LOBN ones. The LON bank keeps clear of the
# termination's VSS port at the right, which leaves on Metal5
set load_row [concat [list \
    {cell mixer_load {A1 LOAD up 0 1} {A2 LOAD up} {B1 OUTP down 0 1} {B2 OUTN down} {VSS VSS down}} \
    {over {cell mixer_cap_lo {TOP LOBP up} {BOT LOP down}}} \
    {over {cell mixer_cap_lo {TOP LOBN up} {BOT LON down}} 108} \
    {cell mixer_term {A1 LOP up 0 1} {A2 LON up} {B1 VSS down 0 1} {B2 VSS down} {VSS VSS down}} \
    {cell mixer_lobias {A1 LOBIAS up 0 1} {A2 LOBIAS up} {B1 LOBP up 0 1} {B2 LOBN up} {VSS VSS down}} \
    {rppd 0.5 10 QEP QE_SENSE} {rppd 0.5 10 QEN QE_SENSE}] \
    [string_of ROUTP 0.5 150 OUTP OUT_SENSE 6] \
    [string_of ROUTN 0.5 150 OUTN OUT_SENSE 6]]

# decoupling and Miller banks over the PMOS
set pmos_row [list \
    {over {cell mixer_cap {TOP LB_OUT up} {BOT VSS down}}} \
    {over {cell mixer_cap {TOP LOAD up} {BOT VSS down}} 44} \
    {over {cell mixer_cap {TOP LOAD up} {BOT VSS down}} 88} \
    {over {cell mixer_cap_lo {TOP PASS_GATE up} {BOT LOAD down}} 132} \
    {mos hv_pmos 10 4 1 CORE_N CORE_P VCC VCC} \
    {mos hv_pmos 10 4 1 CORE_P CORE_P VCC VCC} \
    {mos hv_pmos 10 4 1 REF CORE_P VCC VCC} \
    {mos hv_pmos 10 4 1 VBE CORE_P VCC VCC} \
    {mos hv_pmos 70 4 7 TAIL_REF CORE_P VCC VCC} \
    {mos hv_pmos 10 4 1 AMP_BIAS CORE_P VCC VCC} \
    {mos hv_pmos 30 4 3 LOBIAS CORE_P VCC VCC} \
    {mos hv_pmos 5 2 1 LB_X LB_X VCC VCC} \
    {mos hv_pmos 5 2 1 LB_OUT LB_X VCC VCC} \
    {mos hv_pmos 5 2 1 LN_X LN_X VCC VCC} \
    {mos hv_pmos 5 2 1 PASS_GATE LN_X VCC VCC} \
    {mos hv_pmos 10 0.5 1 VSS LB_OUT LOBIAS LOBIAS} \
    {mos hv_pmos 0.5 20 1 START_M REF_D VCC VCC} \
    {mos hv_pmos 0.5 20 1 START REF_D START_M VCC} \
    {mos hv_pmos 200 0.5 5 LOAD PASS_GATE VCC VCC} \
    {mos hv_pmos 200 0.5 5 LOAD PASS_GATE VCC VCC} \
    {mos hv_pmos 200 0.5 5 LOAD PASS_GATE VCC VCC} \
    {mos hv_pmos 200 0.5 5 LOAD PASS_GATE VCC VCC}]

set nmos_row [concat [list \
    {over {cell mixer_cap_lo {TOP LOBIAS up} {BOT VSS down}}} \
    {tie {mos hv_nmos 40 4 4 CORE_N CORE_N CORE_A}} \
    {tie {mos hv_nmos 40 4 4 CORE_P CORE_N CORE_B}} \
    {tie {mos hv_nmos 1 1 1 CORE_P START VSS}} \
    {tie {mos hv_nmos 2 1 1 START CORE_N VSS}} \
    {tie {mos hv_nmos 20 1 1 LB_X REF LB_TAIL}} \
    {tie {mos hv_nmos 20 1 1 LB_OUT QE_SENSE LB_TAIL}} \
    {tie {mos hv_nmos 20 1 1 LN_X OUT_SENSE LN_TAIL}} \
    {tie {mos hv_nmos 20 1 1 PASS_GATE LOAD_TARGET LN_TAIL}} \
    {tie {mos lv_nmos 8 2 1 AMP_BIAS AMP_BIAS VSS}} \
    {tie {mos lv_nmos 2 2 1 LB_TAIL AMP_BIAS VSS}} \
    {tie {mos lv_nmos 2 2 1 LN_TAIL AMP_BIAS VSS}} \
    {rppd 1 8.8 CORE_B CORE_C}] \
    [string_of RREF 1 48 REF REF_D 2] \
    [string_of RTARGETR 0.5 94 QE_SENSE LOAD_TARGET 5] \
    [string_of RTARGETV 0.5 290 VBE LOAD_TARGET 10] \
    [string_of ROUTB 0.5 72.5 OUT_SENSE VSS 5]]

sg13rf::generate device_rows mixer \
    -rows [list $tail_row $core_row $load_row $pmos_row $nmos_row] \
    -ring 1 -wide {VCC VSS LOAD} \
    -ports {VCC VSS IFP IFN LOP LON OUTP OUTN}

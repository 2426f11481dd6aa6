#!/usr/bin/env tclsh

# Hand check of the LO feedthrough figure (design review R5):
#
#   tclsh bench/study/offset_hand.tcl SHORT_FORM CONVERSION [OFFSET_MV]
#
# SHORT_FORM is the run folder of a short form with a known differential IF
# offset (OFFSET_MV, 1.6 mV by default) and no mismatch (its post.log gives
# gain_db and lo_feedthrough_dbc at the rated IF drive); CONVERSION the
# conversion bench's run folder at the same corner (its post.log gives
# gain_2485_db, the small-signal gain at the wanted output). The hand value
# is that of mismatch::fromOffset:
#   20 log10(2 V_os / V_IF) - (gain_2485_db - gain_db),
# the ratio of a DC offset's LO tone to the sideband of the IF, less the
# compression of the fundamental at the rated drive, which the offset's
# incremental gain suffers twice over.
# Prints both figures and their difference; exits 1 when they differ by
# more than 1 dB.

source [file join [file dirname [file normalize [info script]]] mismatch.tcl]

namespace eval offsethand {
    variable limit_db 1.0
}

proc offsethand::check {shortForm conversion offsetMv} {
    variable limit_db
    set short [mismatch::figures [file join $shortForm post.log] {gain_db lo_feedthrough_dbc}]
    set small [mismatch::figures [file join $conversion post.log] gain_2485_db]
    set compression [expr {[dict get $small gain_2485_db] - [dict get $short gain_db]}]
    set hand [mismatch::fromOffset $offsetMv $compression]
    set measured [dict get $short lo_feedthrough_dbc]
    set difference [expr {$measured - $hand}]
    list measured $measured hand $hand compression $compression difference $difference \
        within [expr {abs($difference) <= $limit_db}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {$argc < 2 || $argc > 3} {
        puts stderr "usage: tclsh bench/study/offset_hand.tcl SHORT_FORM CONVERSION \[OFFSET_MV\]"
        exit 2
    }
    lassign $argv shortForm conversion offsetMv
    if {$offsetMv eq {}} {
        set offsetMv 1.6
    }
    if {[catch {offsethand::check $shortForm $conversion $offsetMv} result]} {
        puts stderr "offset_hand: $result"
        exit 2
    }
    puts [format "LO feedthrough %.3f dBc, hand %.3f dBc (offset %.3g mV, compression %.3f dB), difference %+.3f dB: %s" \
        [dict get $result measured] [dict get $result hand] $offsetMv [dict get $result compression] \
        [dict get $result difference] [expr {[dict get $result within] ? "within 1 dB" : "over 1 dB"}]]
    exit [expr {[dict get $result within] ? 0 : 1}]
}

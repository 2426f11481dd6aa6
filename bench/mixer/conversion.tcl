#!/usr/bin/env tclsh

source [file join [file dirname [file normalize [info script]]] common.tcl]

namespace eval conversion {
    variable ifFrequency 20e6
    # wanted output of each run in MHz, as in the file name, and its LO in Hz
    variable bands {2400 2.38e9 2442 2.4225e9 2485 2.465e9}
    variable middle 2442
}

proc conversion::measure {folder} {
    variable ifFrequency
    variable bands
    variable middle

    set figures {}
    set gains {}
    # largest MOS terminal voltages over the three runs, thin oxide then thick
    set terminals {lv {0 0 0} hv {0 0 0}}
    foreach {band loFrequency} $bands {
        set path [file join $folder conversion_$band.dat]
        mixbench::named $path {
            set wave [mixmeas::waveform $path]
            set window [mixbench::window $wave $ifFrequency $loFrequency]
            lassign [mixbench::sidebands $window $ifFrequency $loFrequency] - wanted input
            set gain [mixmeas::gain $wanted $input]
            lappend figures gain_${band}_db $gain
            lappend gains $gain
            foreach oxide {lv hv} {
                set largest {}
                foreach old [dict get $terminals $oxide] new [mixmeas::terminals $wave [mixbench::triples $wave m$oxide]] {
                    lappend largest [expr {max($old, $new)}]
                }
                dict set terminals $oxide $largest
            }

            # supply and LO drive at the middle of the band
            if {$band == $middle} {
                set supply [expr {1e3 * [mixmeas::mean $wave supply [dict get $window start] [dict get $window span]]}]
                if {!($supply > 0)} {
                    error [format "mean VCC current of %.6g mA: the cell draws no current from VCC" $supply]
                }
                set loBase [lindex [mixmeas::tone $window lobase $loFrequency] 0]
            }
        }
    }

    lappend figures \
        gain_min_db [mixmeas::least $gains] \
        gain_flatness_db [mixmeas::flatness $gains] \
        supply_ma $supply \
        lo_base_peak_v $loBase
    foreach oxide {lv hv} {
        lassign [dict get $terminals $oxide] gs gd ds
        lappend figures ${oxide}_vgs_max_v $gs ${oxide}_vgd_max_v $gd ${oxide}_vds_max_v $ds
    }
    return $figures
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    mixbench::main conversion conversion::measure
}

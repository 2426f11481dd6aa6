# Generators of the SG13G2 RF cell library. Each cell type follows the
# convention of the kit's own device generators: TYPE_defaults, TYPE_check
# and TYPE_draw in one namespace, so that magic::gencell can place a cell too.

namespace eval sg13rf {
    variable kit ihp-sg13g2
    variable here [file dirname [file normalize [info script]]]
    variable devices {}
}

source [file join $sg13rf::here order.tcl]
source [file join $sg13rf::here geometry.tcl]
source [file join $sg13rf::here hbt.tcl]
source [file join $sg13rf::here rppd.tcl]
source [file join $sg13rf::here ring.tcl]
source [file join $sg13rf::here mos.tcl]
source [file join $sg13rf::here cmim.tcl]
source [file join $sg13rf::here rows.tcl]

package provide sg13rf 0.1

# netlist lines of the block generators, collected in ::lines

# name=value pairs from the command line in place of entries of ::size
proc sizes {generator pairs} {
    foreach pair $pairs {
        if {![regexp {^([a-z_]+)=(\S+)$} $pair -> name value] || ![info exists ::size($name)]} {
            puts stderr "$generator.tcl: '$pair' is not name=value for one of [lsort [array names ::size]]"
            exit 2
        }
        set ::size($name) $value
    }
}

proc line {args} {
    lappend ::lines [join $args " "]
}

proc units {name count args} {
    for {set unit 1} {$unit <= $count} {incr unit} {
        line X${name}_$unit {*}$args
    }
}

proc rppd {name a b width length} {
    line X$name $a $b VSS rppd w=${width}u l=${length}u b=0
}

# thick-oxide nmos pair under a pmos mirror of ::pmos, output at the drain of
# the device whose gate is minus; TAIL is the tail device and its size
proc amplifier {prefix plus minus output tail} {
    line XM${prefix}T ${prefix}_TAIL AMP_BIAS VSS VSS {*}$tail
    line XM${prefix}X ${prefix}_X $plus ${prefix}_TAIL VSS sg13_hv_nmos w=20u l=1u
    line XM${prefix}Y $output $minus ${prefix}_TAIL VSS sg13_hv_nmos w=20u l=1u
    line XM${prefix}PX ${prefix}_X ${prefix}_X VCC VCC sg13_hv_pmos $::pmos
    line XM${prefix}PY $output ${prefix}_X VCC VCC sg13_hv_pmos $::pmos
}

# ptat core: 4 and 32 diode-connected npn13G2 units held at equal
# emitter-side voltages by two thick-oxide nmos under a pmos mirror of
# SOURCE, with V_T ln 8 across XRCORE of LENGTH um
proc ptat_core {length source} {
    units QCOREA 4 CORE_A CORE_A VSS VSS npn13G2 Nx=1 $::hbt
    units QCOREB 32 CORE_C CORE_C VSS VSS npn13G2 Nx=1 $::hbt
    rppd RCORE CORE_B CORE_C 1 $length
    line XMCOREA CORE_N CORE_N CORE_A VSS sg13_hv_nmos w=40u l=4u
    line XMCOREB CORE_P CORE_N CORE_B VSS sg13_hv_nmos w=40u l=4u
    line XMCOREPA CORE_N CORE_P VCC VCC sg13_hv_pmos $source
    line XMCOREPB CORE_P CORE_P VCC VCC sg13_hv_pmos $source
}

# start-up: pulls the pmos gates down until the core conducts. The weak
# pull-up is two devices in series with their gates on GATE, a V_BE node,
# so that no gate or channel sees the whole supply
proc startup {gate} {
    line XMSTART CORE_P START VSS VSS sg13_hv_nmos w=1u l=1u
    line XMSTARTUP START_M $gate VCC VCC sg13_hv_pmos w=0.5u l=20u
    line XMSTARTUPB START $gate START_M VCC sg13_hv_pmos w=0.5u l=20u
    line XMSTARTOFF START CORE_N VSS VSS sg13_hv_nmos w=2u l=1u
}

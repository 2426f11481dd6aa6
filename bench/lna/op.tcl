#!/usr/bin/env tclsh

# usage: tclsh bench/lna/op.tcl [folder]

source [file join [file dirname [file normalize [info script]]] feasibility.tcl]

namespace eval op {
    # name: mos, hbt, res and cap sections, temperature in C, supply in V
    variable corners {
        typical   {mos_tt hbt_typ res_typ cap_typ 27 3.3}
        slow      {mos_ss hbt_wcs res_wcs cap_wcs 125 3.0}
        fast      {mos_ff hbt_bcs res_bcs cap_bcs -40 3.6}
        cold_high {mos_ss hbt_wcs res_wcs cap_wcs -40 3.6}
        hot_fast  {mos_ff hbt_bcs res_bcs cap_bcs 125 3.6}
    }

    # branch currents: the unit groups of schematic/lna.spice that carry them.
    # Every branch from VCC is one of the first eight, so they add up to the
    # supply current
    variable branches {
        load_ma            {XMPASS}
        core_ma            {XMCOREPA XMCOREPB}
        cb_replica_ma      {XMCB}
        ce_reference_ma    {XMCE}
        ce_cascode_bias_ma {XMTCE}
        target_ma          {XMTARGET}
        amplifier_ma       {XMAMP XMLNPX XMLNPY}
        startup_ma         {XMSTARTUP}
        cb_ma              {XQCB}
        ce_ma              {XQCE}
    }

    variable ports {VCC v(vcc) VSS 0 IN v(in) OUTP v(outp) OUTN v(outn)}
    variable models {npn13G2 sg13_hv_nmos sg13_hv_pmos sg13_lv_nmos}
}

# the kit devices of a netlist: instance, model and nodes, in its order
proc op::devices {text} {
    variable models
    set devices {}
    foreach line [split $text \n] {
        if {![string match X* [string toupper $line]]} continue
        set nodes {}
        set model {}
        foreach word [lrange $line 1 end] {
            if {[string first = $word] >= 0} break
            lappend nodes $word
        }
        set model [lindex $nodes end]
        if {$model ni $models} continue
        lappend devices [list [lindex $line 0] $model [lrange $nodes 0 end-1]]
    }
    if {$devices eq {}} {
        error "the netlist holds no kit device"
    }
    return $devices
}

# a node's voltage in a control line
proc op::voltage {name} {
    variable ports
    set name [string toupper $name]
    if {[dict exists $ports $name]} {
        return [dict get $ports $name]
    }
    return v(xdut.[string tolower $name])
}

# the operating-point vector of one device's current
proc op::current {instance model} {
    set instance [string tolower $instance]
    if {$model eq "npn13G2"} {
        return "@q.xdut.$instance.qnpn13g2\[ic\]"
    }
    return "@n.xdut.$instance.n[string tolower $model]\[ids\]"
}

# control lines that print the branch currents, every V_CE and |V_GS|,
# |V_DS|, and the largest of each
proc op::probes {devices} {
    variable branches
    set lines {}
    dict for {branch groups} $branches {
        set terms {}
        foreach device $devices {
            lassign $device instance model
            regsub {_[0-9]+$} $instance {} group
            if {$group in $groups} {
                lappend terms [current $instance $model]
            }
        }
        if {$terms eq {}} {
            error "no device of [join $groups {, }] for $branch"
        }
        lappend lines "let $branch = 1e3*abs([join $terms +])" "echo \"$branch = \$&$branch\""
    }

    set hbts {}
    set gates {}
    set drains {}
    foreach device $devices {
        lassign $device instance model nodes
        set name [string tolower $instance]
        lassign [lmap node $nodes {voltage $node}] first second third
        if {$model eq "npn13G2"} {
            lappend hbts vce_$name
            lappend lines "let vce_$name = $first - $third"
        } else {
            lappend gates vgs_$name
            lappend drains vds_$name
            lappend lines "let vgs_$name = abs($second - $third)" \
                "let vds_$name = abs($first - $third)"
        }
    }
    foreach {figure names} [list vce_max_v $hbts vgs_max_v $gates vds_max_v $drains] {
        lappend lines "let $figure = [lindex $names 0]"
        foreach name [lrange $names 1 end] {
            lappend lines "if $name > $figure" "let $figure = $name" end
        }
        lappend lines "echo \"$figure = \$&$figure\""
    }
    foreach name [concat $hbts $gates $drains] {
        lappend lines "echo \"$name = \$&$name\""
    }
    return $lines
}

# the corner's deck: the template with its paths and probes filled in
proc op::deck {template netlist root name} {
    variable corners
    set text [string map [list {$ROOT} $root] $template]
    set marker "* probes"
    set lines [split $text \n]
    set index [lsearch -exact $lines $marker]
    if {$index < 0} {
        error "the deck has no '$marker' line"
    }
    set lines [lreplace $lines $index $index {*}[probes [devices $netlist]]]
    feasibility::deck [join $lines \n] $name $corners
}

proc op::figures {log devices} {
    variable branches
    set names [concat supply_ma load_v in_v outp_v outn_v target_v [dict keys $branches] vce_max_v vgs_max_v vds_max_v]
    foreach device $devices {
        lassign $device instance model
        set name [string tolower $instance]
        if {$model eq "npn13G2"} {
            lappend names vce_$name
        } else {
            lappend names vgs_$name vds_$name
        }
    }
    mismatch::figures $log $names
}

# the device that holds the largest of PREFIX_*
proc op::largest {figures prefix} {
    set best {}
    set largest -1e99
    dict for {name value} $figures {
        if {[string match ${prefix}_* $name] && ![string match *_max_v $name] && $value > $largest} {
            set largest $value
            set best [string range $name [string length $prefix]+1 end]
        }
    }
    return $best
}

proc op::main {arguments} {
    variable corners
    variable branches
    lassign [feasibility::folder $arguments op] root folder
    foreach {name path} [list template [file join $root bench lna op.cir] netlist [file join $root schematic lna.spice]] {
        set channel [open $path r]
        set $name [chan read $channel]
        close $channel
    }
    set devices [devices $netlist]

    set columns [concat supply_ma load_v outp_v outn_v [dict keys $branches] vce_max_v vgs_max_v vds_max_v]
    puts [format "%-10s %s hbt" corner [join $columns " "]]
    foreach name [dict keys $corners] {
        set log [feasibility::run $folder $name [deck $template $netlist $root $name]]
        set figures [figures $log $devices]
        set values [lmap column $columns {format %.3f [dict get $figures $column]}]
        puts [format "%-10s %s %s" $name [join $values " "] [largest $figures vce]]
    }
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {op::main $::argv} message]} {
        puts stderr "op: $message"
        exit 1
    }
}

# Drawing helpers shared by the generators. Lengths are in microns and are
# snapped to the 5 nm manufacturing grid before they reach Magic.

proc sg13rf::Snap {value} {
    expr {round($value * 200.0) / 200.0}
}

proc sg13rf::Box {x0 y0 x1 y1} {
    box values [Snap $x0] [Snap $y0] [Snap $x1] [Snap $y1]
}

proc sg13rf::Paint {layer x0 y0 x1 y1} {
    Box $x0 $y0 $x1 $y1
    paint $layer
}

# a via drawn over the whole overlap less a small margin, so Magic fills it
# with as many cuts as fit
proc sg13rf::Via {type x0 y0 x1 y1} {
    Paint $type [expr {$x0 + 0.05}] [expr {$y0 + 0.05}] [expr {$x1 - 0.05}] [expr {$y1 - 0.05}]
}

proc sg13rf::Port {name layer x0 y0 x1 y1 index} {
    Box $x0 $y0 $x1 $y1
    label $name FreeSans 0.2 0 0 0 c $layer
    port make $index
}

# p+ substrate ring: psd of the given width with a 0.6 um contact strip
# down its middle and Metal1 over all of it, tied to net. Metal1 as wide as
# the ring keeps the corner contacts inside the M1.c1 endcap. A gap leaves
# the top side open by that much in its middle, so the ring is no loop.
proc sg13rf::Ring {x0 y0 x1 y1 width net index {gap 0}} {
    set inset [expr {($width - 0.6) / 2.0}]
    if {$inset < 0.2} {
        error "ring width must be at least 1.0 um, got $width"
    }
    set middle [expr {($x0 + $x1) / 2.0}]
    set sides [list \
        $x0 $y0 $x1 [expr {$y0 + $width}] \
        $x0 $y0 [expr {$x0 + $width}] $y1 \
        [expr {$x1 - $width}] $y0 $x1 $y1]
    if {$gap > 0} {
        lappend sides $x0 [expr {$y1 - $width}] [expr {$middle - $gap / 2.0}] $y1 \
            [expr {$middle + $gap / 2.0}] [expr {$y1 - $width}] $x1 $y1
    } else {
        lappend sides $x0 [expr {$y1 - $width}] $x1 $y1
    }
    foreach {a b c d} $sides {
        Paint psd $a $b $c $d
        Paint m1 $a $b $c $d
    }
    set i0 [expr {$x0 + $inset}]
    set j0 [expr {$y0 + $inset}]
    set i1 [expr {$x1 - $inset}]
    set j1 [expr {$y1 - $inset}]
    set strips [list \
        $i0 $j0 $i1 [expr {$j0 + 0.6}] \
        $i0 $j0 [expr {$i0 + 0.6}] $j1 \
        [expr {$i1 - 0.6}] $j0 $i1 $j1]
    if {$gap > 0} {
        lappend strips $i0 [expr {$j1 - 0.6}] [expr {$middle - $gap / 2.0 - 0.3}] $j1 \
            [expr {$middle + $gap / 2.0 + 0.3}] [expr {$j1 - 0.6}] $i1 $j1
    } else {
        lappend strips $i0 [expr {$j1 - 0.6}] $i1 $j1
    }
    foreach {a b c d} $strips {
        Paint psc $a $b $c $d
    }
    Port $net m1 $i0 $j0 [expr {$i0 + 0.6}] [expr {$j0 + 0.6}] $index
}

# options -name value over the defaults of a cell type; an unknown or
# valueless option is an error
proc sg13rf::Options {type arguments} {
    set params [${type}_defaults]
    if {[llength $arguments] % 2} {
        error "$type: option [lindex $arguments end] has no value"
    }
    foreach {option value} $arguments {
        set key [string trimleft $option -]
        if {[string index $option 0] ne "-" || ![dict exists $params $key]} {
            error "$type: unknown option $option (known: -[join [dict keys $params] { -}])"
        }
        dict set params $key $value
    }
    return $params
}

proc sg13rf::Whole {type name value least {most {}}} {
    if {![regexp {^-?[0-9]+$} $value]} {
        error "$type: $name must be a whole number, got '$value'"
    }
    if {$value < $least} {
        error "$type: $name must be at least $least, got $value"
    }
    if {$most ne {} && $value > $most} {
        error "$type: $name must be at most $most, got $value"
    }
    return $value
}

proc sg13rf::Flag {type name value} {
    if {$value ni {0 1}} {
        error "$type: $name must be 0 or 1, got '$value'"
    }
    return $value
}

proc sg13rf::RequireKit {} {
    variable kit
    if {[catch {tech name} name]} {
        error "no technology loaded: start Magic with the $kit magicrc"
    }
    if {$name ne $kit} {
        error "technology $name is loaded, the library needs $kit"
    }
}

# device views drawn by the kit's PCells, read once and kept read-only so
# that the GDS written later carries their layers unchanged
proc sg13rf::Devices {} {
    variable devices
    variable devices_read
    if {[info exists devices_read]} return
    if {$devices eq {}} {
        if {[info exists ::env(SG13RF_DEVICES)]} {
            set devices $::env(SG13RF_DEVICES)
        } else {
            set devices build/devices/npn13g2.gds
        }
    }
    if {![file readable $devices]} {
        error "no device views at $devices (make devices draws them)"
    }
    gds readonly true
    gds flatten false
    gds read $devices
    set devices_read 1
}

proc sg13rf::RequireCell {name} {
    Devices
    if {[lsearch -exact [cellname list allcells] $name] < 0} {
        error "no device view $name in $sg13rf::devices"
    }
}

# check, then draw a fresh cell and write its .mag and GDS below out
proc sg13rf::generate {type name args} {
    if {[info commands ${type}_draw] eq {}} {
        error "unknown cell type $type"
    }
    if {![regexp {^[A-Za-z][A-Za-z0-9_]*$} $name]} {
        error "bad cell name '$name'"
    }
    set out build
    if {[info exists ::env(SG13RF_OUT)]} { set out $::env(SG13RF_OUT) }
    set params [${type}_check [Options $type $args]]
    RequireKit

    if {[lsearch -exact [cellname list allcells] $name] >= 0} {
        error "cell $name exists already in this session"
    }

    # load reopens a saved .mag, so the old views go first
    file delete -force [file join $out mag $name.mag] [file join $out gds $name.gds]
    load $name -silent
    snap internal
    variable drawing $name
    ${type}_draw $params
    load $name -silent
    select top cell
    # Magic refuses a command over 2048 characters, which the rows of a
    # whole block exceed; such a cell keeps its parameters in its script
    if {[string length $params] < 1800} {
        property parameters $params
    }
    file mkdir [file join $out mag] [file join $out gds]
    cif *hier write disable
    gds write [file join $out gds $name.gds]

    # a type may mend what Magic leaves out of the GDS
    if {[info commands ${type}_gds] ne {}} {
        ${type}_gds [file join $out gds $name.gds] $name $params
    }

    # save names the cell after its path, so it is written from its folder
    set here [pwd]
    cd [file join $out mag]
    save $name
    cd $here
    return $params
}

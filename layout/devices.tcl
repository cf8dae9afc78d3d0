# Drawing helpers shared by the block scripts, all coordinates in um

# DEVICES
# The generator draws the device with its origin at the box, so the same box always gives the same geometry.
proc place_device {name device x y params {flip 0}} {
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$device $name {*}$params
    if {$flip} {
        select cell $name
        sideways
    }
    select clear
}

# SHAPES
proc paint_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# Paint a rectangle and its mirror image about the vertical line x = axis
proc paint_mirrored {layer axis x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    paint_rect $layer [expr {2 * $axis - $x2}] $y1 [expr {2 * $axis - $x1}] $y2
}

# VIAS
# Square pads of 0.5 um on every metal between the two layers, centred at x y
proc via_stack {x y from to} {
    set metals {locali metal1 metal2 metal3 metal4}
    set cuts {mcon via1 via2 via3}
    set cut_half {0.1 0.15 0.15 0.17}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    if {$first < 0 || $last <= $first} {
        error "via_stack: no stack from $from to $to"
    }
    for {set level $first} {$level <= $last} {incr level} {
        paint_rect [lindex $metals $level] [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
    for {set level $first} {$level < $last} {incr level} {
        set half [lindex $cut_half $level]
        paint_rect [lindex $cuts $level] [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    }
}

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# GEOMETRY

proc center {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# A strip of transistors on one diffusion, along x (a row) or up y (a column). Each item is
# "c" (a contact column) or a gate length; returns the span of each item along the strip, the
# contact cut for a contact and the poly for a gate. Gates get only their 0.13 um end caps.
proc mos_strip {type x y w items vertical} {
    if {$type eq "n"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }
    if {$vertical} {
        set start $y
        set across $x
    } else {
        set start $x
        set across $y
    }
    set spans {}
    set last [expr {[llength $items] - 1}]
    set position $start
    foreach item $items index [lsearch -all $items *] {
        if {$item eq "c"} {
            set lead [expr {$index == 0 ? 0.06 : 0.055}]
            set tail [expr {$index == $last ? 0.06 : 0.055}]
            set a1 [expr {$position + $lead}]
            set a2 [expr {$a1 + 0.17}]
            strip_rect $vertical locali $a1 [expr {$across - 0.02}] $a2 [expr {$across + $w + 0.02}]
            lappend spans [list $a1 $a2]
            set position [expr {$a2 + $tail}]
        } else {
            set a2 [expr {$position + $item}]
            strip_rect $vertical poly $position [expr {$across - 0.13}] $a2 [expr {$across + $w + 0.13}]
            lappend spans [list $position $a2]
            set position $a2
        }
    }
    strip_rect $vertical $diff $start $across $position [expr {$across + $w}]
    foreach item $items span $spans {
        if {$item eq "c"} {
            strip_rect $vertical $contact [lindex $span 0] [expr {$across + 0.06}] [lindex $span 1] [expr {$across + $w - 0.06}]
        }
    }
    return $spans
}

# A rectangle given along and across a strip
proc strip_rect {vertical layer a1 c1 a2 c2} {
    if {$vertical} {
        paint_rect $layer $c1 $a1 $c2 $a2
    } else {
        paint_rect $layer $a1 $c1 $a2 $c2
    }
}

proc mos_row {type x y w items} {
    return [mos_strip $type $x $y $w $items 0]
}

proc mos_column {type x y w items} {
    return [mos_strip $type $x $y $w $items 1]
}

# CONTACTS AND VIAS, CENTERED AT X Y

proc poly_contact {x y} {
    paint_rect poly [expr {$x - 0.165}] [expr {$y - 0.135}] [expr {$x + 0.165}] [expr {$y + 0.135}]
    paint_rect locali [expr {$x - 0.175}] [expr {$y - 0.085}] [expr {$x + 0.175}] [expr {$y + 0.085}]
    paint_rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc mcon_at {x y} {
    paint_rect metal1 [expr {$x - 0.145}] [expr {$y - 0.145}] [expr {$x + 0.145}] [expr {$y + 0.145}]
    paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
}

proc via1_at {x y} {
    paint_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2_at {x y} {
    paint_rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    paint_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3_at {x y} {
    paint_rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# TAPS, ROWS AND UNITS

# A tap strip: diffusion, contacts every pitch, li along it and mcon between contacts
proc tap_strip {type x1 x2 y {with_mcon 1}} {
    if {$type eq "p"} {
        set diff psd
        set contact psc
    } else {
        set diff nsd
        set contact nsc
    }
    paint_rect $diff $x1 [expr {$y - 0.17}] $x2 [expr {$y + 0.17}]
    paint_rect locali $x1 [expr {$y - 0.085}] $x2 [expr {$y + 0.085}]
    set count [expr {int(($x2 - $x1 - 0.41) / 0.72)}]
    set start [expr {($x1 + $x2) / 2.0 - $count * 0.36}]
    for {set index 0} {$index <= $count} {incr index} {
        set xc [expr {$start + $index * 0.72}]
        paint_rect $contact [expr {$xc - 0.085}] [expr {$y - 0.085}] [expr {$xc + 0.085}] [expr {$y + 0.085}]
        if {$with_mcon && $index < $count} {
            mcon_at [expr {$xc + 0.36}] $y
        }
    }
}

# A MIM unit drawn by hand: capm with its contact and top plate, on a bottom
# plate the caller paints with 0.2 um or more around it
proc mim_unit {x y w l} {
    paint_rect mimcap $x $y [expr {$x + $w}] [expr {$y + $l}]
    paint_rect metal4 [expr {$x + 0.195}] [expr {$y + 0.195}] [expr {$x + $w - 0.195}] [expr {$y + $l - 0.195}]
    paint_rect mimcc [expr {$x + 0.39}] [expr {$y + 0.39}] [expr {$x + $w - 0.39}] [expr {$y + $l - 0.39}]
}

# One transistor, contact column, gate, contact column, with its gate
# contact beside the left end: above the diffusion (side 1) or below (-1).
# Returns the centers of the left column, the right column and the contact.
proc side_fet {type x y w l side} {
    set spans [mos_row $type $x $y $w [list c $l c]]
    set gate [lindex $spans 1]
    set pad_x [expr {$x - 0.3}]
    if {$side > 0} {
        set pad_y [expr {$y + $w + 0.405}]
        paint_rect poly [lindex $gate 0] [expr {$y + $w}] [lindex $gate 1] [expr {$pad_y + 0.135}]
    } else {
        set pad_y [expr {$y - 0.405}]
        paint_rect poly [lindex $gate 0] [expr {$pad_y - 0.135}] [lindex $gate 1] $y
    }
    paint_rect poly [expr {$pad_x - 0.165}] [expr {$pad_y - 0.135}] [lindex $gate 1] [expr {$pad_y + 0.135}]
    poly_contact $pad_x $pad_y
    return [list [center [lindex $spans 0]] [center [lindex $spans 2]] [list $pad_x $pad_y]]
}

# Small drawing procedures for the analog blocks, coordinates in um

# PAINTING

proc paint_rect {layer x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

proc center {span} {
    return [expr {([lindex $span 0] + [lindex $span 1]) / 2.0}]
}

# A row of transistors on one diffusion. Each item is "c" (a contact column)
# or a gate length; returns the x span of each item, the contact cut for a
# column and the poly for a gate. Gates get only their 0.13 um end caps.
proc mos_row {type x y w items} {
    if {$type eq "n"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }
    set spans {}
    set last [expr {[llength $items] - 1}]
    set position $x
    foreach item $items index [lsearch -all $items *] {
        if {$item eq "c"} {
            set lead [expr {$index == 0 ? 0.06 : 0.055}]
            set tail [expr {$index == $last ? 0.06 : 0.055}]
            set x1 [expr {$position + $lead}]
            set x2 [expr {$x1 + 0.17}]
            paint_rect locali $x1 [expr {$y - 0.02}] $x2 [expr {$y + $w + 0.02}]
            lappend spans [list $x1 $x2]
            set position [expr {$x2 + $tail}]
        } else {
            set x2 [expr {$position + $item}]
            paint_rect poly $position [expr {$y - 0.13}] $x2 [expr {$y + $w + 0.13}]
            lappend spans [list $position $x2]
            set position $x2
        }
    }
    paint_rect $diff $x $y $position [expr {$y + $w}]
    foreach item $items span $spans {
        if {$item eq "c"} {
            paint_rect $contact [lindex $span 0] [expr {$y + 0.06}] [lindex $span 1] [expr {$y + $w - 0.06}]
        }
    }
    return $spans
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

# PORTS AND DEVICES

proc port_label {name layer x1 y1 x2 y2} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
}

# Place a generated device with its lower-left corner at x y
proc place_device {generator name x y args} {
    box values ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$generator $name {*}$args
}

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

# A column of transistors on one diffusion, built upwards: items as for mos_row,
# returns the y span of each item
proc mos_column {type x y w items} {
    if {$type eq "n"} {
        set diff ndiff
        set contact ndc
    } else {
        set diff pdiff
        set contact pdc
    }
    set spans {}
    set last [expr {[llength $items] - 1}]
    set position $y
    foreach item $items index [lsearch -all $items *] {
        if {$item eq "c"} {
            set lead [expr {$index == 0 ? 0.06 : 0.055}]
            set tail [expr {$index == $last ? 0.06 : 0.055}]
            set y1 [expr {$position + $lead}]
            set y2 [expr {$y1 + 0.17}]
            paint_rect locali [expr {$x - 0.02}] $y1 [expr {$x + $w + 0.02}] $y2
            lappend spans [list $y1 $y2]
            set position [expr {$y2 + $tail}]
        } else {
            set y2 [expr {$position + $item}]
            paint_rect poly [expr {$x - 0.13}] $position [expr {$x + $w + 0.13}] $y2
            lappend spans [list $position $y2]
            set position $y2
        }
    }
    paint_rect $diff $x $y [expr {$x + $w}] $position
    foreach item $items span $spans {
        if {$item eq "c"} {
            paint_rect $contact [expr {$x + 0.06}] [lindex $span 0] [expr {$x + $w - 0.06}] [lindex $span 1]
        }
    }
    return $spans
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

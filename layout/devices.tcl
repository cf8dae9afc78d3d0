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

# A via1 with square pads of 0.32 um on metal1 and metal2, centred at x y
proc via1_pad {x y} {
    paint_rect metal1 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    paint_rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    paint_rect metal2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# PORTS
proc port_label {name layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    label $name c $layer
}

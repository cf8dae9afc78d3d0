# Phase decode, enable gating and FINE inverter of the cell, drawn as one row of CMOS gates
source [file join [file dirname [info script]] devices.tcl]

load didtra_decode

# GRID
# Contact columns sit on even slots and gate columns on odd ones, 0.36 um apart, so that li can run
# up any column between its neighbours. Pfets hang from yp_top above the VDD rail, nfets stand on
# yn_bottom below the VSS rail, and every gate has its poly contact in the gap between them.
set pitch 0.36
set x0 0.325
set yp_top 3.32
set yn_bottom 4.22
set gap_y 3.77
set width 27.4
set height 5.96
set vdd_tap_y 0.35
set vss_tap_y 5.66

proc slot_x {slot} {
    return [expr {$::x0 + $slot * $::pitch}]
}

proc track_y {track} {
    return [expr {0.885 + 0.46 * $track}]
}

# GATES
# Start slot, pfet strip and nfet strip, left to right: a net is a contact column ("-" for a
# series node without contact) and {input W [L]} a gate of length 0.3 unless given.
# Neighbouring gates share a VDD and VSS column where both edges are supplies.
set gates {
    0   {enable_b {EN 0.84} VDD}
        {enable_b {EN 0.42} VSS}
    2   {VDD {PRE 1.68} - {enable_b 1.68} PRE_B}
        {VSS {PRE 0.42} PRE_B {enable_b 0.42} VSS}
    8   {VDD {SE 0.84} sense_request_b {EN 0.84} VDD}
        {sense_request_b {SE 0.84} - {EN 0.84} VSS}
    12  {VDD {PRE_B 0.84} PRE_LINE}
        {VSS {PRE_B 0.42} PRE_LINE}
    16  {VDD {HOLD 0.84} hold_enabled_b {EN 0.84} VDD}
        {hold_enabled_b {HOLD 0.84} - {EN 0.84} VSS}
    20  {VDD {hold_enabled_b 0.84} hold_enabled}
        {VSS {hold_enabled_b 0.42} hold_enabled}
    24  {VDD {PRE_LINE 0.84} settle_b {sense_request_b 0.84} VDD}
        {settle_b {PRE_LINE 0.84} - {sense_request_b 0.84} VSS}
    28  {VDD {settle_b 0.84} SETTLE}
        {VSS {settle_b 0.42} SETTLE}
    32  {settled_b {SETTLE 0.84} VDD}
        {settled_b {SETTLE 0.42} VSS}
    34  {VDD {PRE_LINE 1.68} - {hold_enabled_b 1.68} HOLD_LINE}
        {VSS {PRE_LINE 0.42} HOLD_LINE {hold_enabled_b 0.42} VSS}
    40  {VDD {PRE_LINE 0.84} SENSE_B {settled_b 0.84} VDD}
        {SENSE_B {PRE_LINE 0.84} - {settled_b 0.84} VSS}
    44  {VDD {SENSE_B 2} SENSE}
        {VSS {SENSE_B 1 0.15} SENSE}
    48  {FINE_B {FINE 0.84} VDD}
        {FINE_B {FINE 0.42} VSS}
    50  {VDD {PRE_B 2.52} - {SENSE 2.52} - {hold_enabled 2.52} RESET}
        {VSS {PRE_B 0.42} RESET {SENSE 0.42} VSS {hold_enabled 0.42} RESET}
    58  {ZERO {CHARGE_B 0.84} VDD}
        {ZERO {CHARGE_B 0.42} VSS}
    60  {VDD {PRE_LINE 2.52} - {ZERO 2.52} - {OUT 2.52} DRAIN}
        {VSS {PRE_LINE 0.42} DRAIN {ZERO 0.42} VSS {OUT 0.42} DRAIN}
    68  {CHARGE_B {hold_enabled 1.68} - {SENSE 1.68} VDD {PRE_LINE 0.84} CHARGE_B}
        {stack_down {hold_enabled 0.84} VSS {SENSE 0.84} stack_down {PRE_LINE 0.84} CHARGE_B}
}

# Metal1 track of each signal net, counted up from the VDD rail
set tracks {
    PRE_B 0  EN 1  HOLD_LINE 1  enable_b 2  SE 2  HOLD 2  settled_b 2  CHARGE_B 2
    PRE_LINE 3  PRE 4  hold_enabled 4  SETTLE 5  hold_enabled_b 6  SENSE_B 6  DRAIN 6
    stack_down 6  sense_request_b 7  SENSE 7  settle_b 8  FINE 8  RESET 8  FINE_B 9  ZERO 9
    OUT 9
}

# Where nets leave the decode: on metal2 down to the converter's ports below, on metal2 up
# from the top edge, or on their metal1 track to the right or left edge
set down {FINE 14.3 FINE_B 16.0 PRE_LINE 16.5 PRE_B 17.5 DRAIN 18.0 CHARGE_B 19.2 ZERO 19.7
    RESET 21.2 HOLD_LINE 25.3}
set up {EN 0.685 PRE 1.405 SE 3.565 HOLD 6.445 FINE 14.3}
set right {PRE_B CHARGE_B SETTLE SENSE RESET OUT}
set left {PRE_LINE}

# STRIPS
# Each gate's diffusion runs 0.125 um past the centres of its two contact columns, so a notch
# between widths keeps 0.085 um from the narrower gate's poly.
set terminals {}
proc strip {type start items} {
    global yp_top yn_bottom gap_y terminals
    set diff [expr {$type eq "p" ? "pdiff" : "ndiff"}]
    set contact [expr {$type eq "p" ? "pdc" : "ndc"}]
    set slot $start
    set widths {}
    foreach item $items {
        if {[llength $item] > 1} {
            set w [lindex $item 1]
            set length [expr {[llength $item] > 2 ? [lindex $item 2] : 0.3}]
            set x [slot_x $slot]
            if {$type eq "p"} {
                set y1 [expr {$yp_top - $w}]
                set y2 $yp_top
                paint_rect poly [expr {$x - $length / 2}] [expr {$y1 - 0.13}] [expr {$x + $length / 2}] $gap_y
            } else {
                set y1 $yn_bottom
                set y2 [expr {$yn_bottom + $w}]
                paint_rect poly [expr {$x - $length / 2}] $gap_y [expr {$x + $length / 2}] [expr {$y2 + 0.13}]
                lappend terminals [list [lindex $item 0] $slot g]
            }
            paint_rect $diff [expr {$x - $::pitch - 0.125}] $y1 [expr {$x + $::pitch + 0.125}] $y2
            dict lappend widths [expr {$slot - 1}] $w
            dict lappend widths [expr {$slot + 1}] $w
        }
        incr slot
    }
    set slot $start
    foreach item $items {
        if {[llength $item] == 1 && $item ne "-"} {
            set w [tcl::mathfunc::max {*}[dict get $widths $slot]]
            set x [slot_x $slot]
            if {$type eq "p"} {
                set y1 [expr {$yp_top - $w}]
                set y2 $yp_top
            } else {
                set y1 $yn_bottom
                set y2 [expr {$yn_bottom + $w}]
            }
            paint_rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.06}] [expr {$x + 0.085}] [expr {$y2 - 0.06}]
            paint_rect locali [expr {$x - 0.085}] [expr {$y1 - 0.02}] [expr {$x + 0.085}] [expr {$y2 + 0.02}]
            lappend terminals [list $item $slot $type [expr {$y1 - 0.02}] [expr {$y2 + 0.02}]]
        }
        incr slot
    }
}

foreach {start pfets nfets} $gates {
    strip p $start $pfets
    strip n $start $nfets
}

# Poly contacts in the gap, li upright so that li can pass in the next contact column
foreach terminal $terminals {
    lassign $terminal net slot kind
    if {$kind eq "g"} {
        set x [slot_x $slot]
        paint_rect poly [expr {$x - 0.135}] [expr {$gap_y - 0.165}] [expr {$x + 0.135}] [expr {$gap_y + 0.165}]
        paint_rect pc [expr {$x - 0.085}] [expr {$gap_y - 0.085}] [expr {$x + 0.085}] [expr {$gap_y + 0.085}]
        paint_rect locali [expr {$x - 0.085}] [expr {$gap_y - 0.165}] [expr {$x + 0.085}] [expr {$gap_y + 0.165}]
    }
}

# RAILS AND TAPS
paint_rect nwell 0 0 $width 3.6
paint_rect metal1 0 0 $width 0.55
paint_rect metal1 0 5.36 $width $height
foreach {diff contact y} [list nsd nsc $vdd_tap_y psd psc $vss_tap_y] {
    paint_rect $diff 0.2 [expr {$y - 0.17}] [expr {$width - 0.2}] [expr {$y + 0.17}]
    paint_rect locali 0.2 [expr {$y - 0.085}] [expr {$width - 0.2}] [expr {$y + 0.085}]
    for {set x 0.5} {$x < $width - 0.4} {set x [expr {$x + 0.72}]} {
        paint_rect $contact [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        paint_rect mcon [expr {$x + 0.275}] [expr {$y - 0.085}] [expr {$x + 0.445}] [expr {$y + 0.085}]
    }
}

# Supply contacts on li straight to their taps
foreach terminal $terminals {
    lassign $terminal net slot kind y1 y2
    set x [slot_x $slot]
    if {$net eq "VDD"} {
        paint_rect locali [expr {$x - 0.085}] [expr {$vdd_tap_y - 0.085}] [expr {$x + 0.085}] $y2
    } elseif {$net eq "VSS"} {
        paint_rect locali [expr {$x - 0.085}] $y1 [expr {$x + 0.085}] [expr {$vss_tap_y + 0.085}]
    }
}

# SIGNAL NETS
# Every terminal climbs its own column on li to the net's track, where an mcon joins it
set spans {}
foreach terminal $terminals {
    lassign $terminal net slot kind y1 y2
    if {![dict exists $tracks $net]} {
        continue
    }
    set x [slot_x $slot]
    set y [track_y [dict get $tracks $net]]
    if {$kind eq "g"} {
        set y1 [expr {$gap_y - 0.165}]
        set y2 [expr {$gap_y + 0.165}]
    }
    paint_rect locali [expr {$x - 0.085}] [expr {min($y1, $y - 0.085)}] [expr {$x + 0.085}] [expr {max($y2, $y + 0.085)}]
    paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    dict lappend spans $net $x
}
foreach {net x} [concat $down $up] {
    dict lappend spans $net $x
}
foreach net $right {
    dict lappend spans $net [expr {$width - 0.145}]
}
foreach net $left {
    dict lappend spans $net 0.145
}
dict for {net xs} $spans {
    set y [track_y [dict get $tracks $net]]
    paint_rect metal1 [expr {[tcl::mathfunc::min {*}$xs] - 0.145}] [expr {$y - 0.145}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.145}] [expr {$y + 0.145}]
}

# Metal2 to the edges, with via1 on the track
foreach {net x} $down {
    set y [track_y [dict get $tracks $net]]
    via1_at $x $y
    paint_rect metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] $y
}
foreach {net x} $up {
    set y [track_y [dict get $tracks $net]]
    via1_at $x $y
    paint_rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $height
}

# PORTS
port_label VDD metal1 0 0 0.6 0.55
port_label VSS metal1 0 5.36 0.6 $height
foreach {net x} $down {
    port_label $net metal2 [expr {$x - 0.1}] 0 [expr {$x + 0.1}] 0.3
}
foreach {net x} $up {
    port_label $net metal2 [expr {$x - 0.1}] [expr {$height - 0.3}] [expr {$x + 0.1}] $height
}
foreach net $right {
    set y [track_y [dict get $tracks $net]]
    port_label $net metal1 [expr {$width - 0.3}] [expr {$y - 0.145}] $width [expr {$y + 0.145}]
}
foreach net $left {
    set y [track_y [dict get $tracks $net]]
    port_label $net metal1 0 [expr {$y - 0.145}] 0.3 [expr {$y + 0.145}]
}

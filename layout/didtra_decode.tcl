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
set width 28.73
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
    0   {settle_stack {PRE_LINE 1.68} VDD {TRACK 1.68} settle_stack {RESET 1.68} settle_b}
        {settle_b {PRE_LINE 0.84} - {TRACK 0.84} VSS {RESET 0.42} settle_b}
    8   {PRE_B {ZERO 2.52} - {enable_b 2.52} - {SE 2.52} - {PRE 2.52} VDD}
        {VSS {ZERO 0.42} PRE_B {enable_b 0.42} VSS {SE 0.42} PRE_B {PRE 0.42} VSS}
    16  {VDD {EN 0.84} enable_b}
        {VSS {EN 0.42} enable_b}
    20  {track_b {TRACK 0.84} VDD}
        {track_b {TRACK 0.42} VSS}
    22  {VDD {SE 0.84} - {track_b 0.84} - {enable_b 0.84} settle_or_transfer}
        {VSS {SE 0.42} settle_or_transfer {track_b 0.42} VSS {enable_b 0.42} settle_or_transfer}
    30  {CHARGE_B {TRACK 1.68} - {SE 1.68} VDD {PRE 0.84} CHARGE_B {EN 0.84} VDD}
        {charge_stack {TRACK 0.84} CHARGE_B {SE 0.84} charge_stack {PRE 0.84} - {EN 0.84} VSS}
    38  {VDD {PRE_B 0.84} PRE_LINE}
        {VSS {PRE_B 0.42} PRE_LINE}
    42  {RESET {settle_or_transfer 2.52} - {PRE_B 2.52} - {ZERO 2.52} VDD}
        {RESET {settle_or_transfer 0.42} VSS {PRE_B 0.42} RESET {ZERO 0.42} VSS}
    48  {VDD {FINE 0.84} FINE_B}
        {VSS {FINE 0.42} FINE_B}
    52  {ZERO {CHARGE_B 0.84} VDD}
        {ZERO {CHARGE_B 0.42} VSS}
    54  {VDD {SE 0.84} SENSE_B {ZERO 0.84} VDD}
        {VSS {SE 0.84} - {ZERO 0.84} SENSE_B}
    60  {DRAIN {OUT 2.52} - {ZERO 2.52} - {PRE_LINE 2.52} VDD}
        {DRAIN {OUT 0.42} VSS {ZERO 0.42} DRAIN {PRE_LINE 0.42} VSS}
    66  {VDD {settle_b 0.84} SETTLE}
        {VSS {settle_b 0.42} SETTLE}
    70  {SENSE {SENSE_B 2} VDD}
        {SENSE {SENSE_B 1 0.15} VSS}
    74  {VDD {PRE_LINE 1.68} - {TRACK 1.68} FREEZE}
        {FREEZE {PRE_LINE 0.42} VSS {TRACK 0.42} FREEZE}
}

# Metal1 track of each decoded net, counted up from the VDD rail
set tracks {
    PRE_LINE 0  RESET 1  settle_stack 2  PRE_B 2  ZERO 3  SENSE 3  enable_b 4  CHARGE_B 4
    settle_or_transfer 5  OUT 5  track_b 6  DRAIN 6  SETTLE 6  settle_b 7  FREEZE 7
    charge_stack 8  FINE 8  SENSE_B 8  FINE_B 9
}

# A contact's li climbs its own column only on its own strip's side (tracks 0 to 6 over the pfets,
# 7 to 9 over the nfets) wherever the other strip has a contact of another net in that column.

# The cell's inputs feed gates along the whole row, so each runs on a metal3 rail over the gates
# and drops to every gate it drives: input, gate slot, metal1 track of the drop and the slot of
# its vias, which moves off the gate where a converter control leaves on metal2 close by. The
# first drop of each input also takes it up to the top edge.
set rails {PRE 2.1 TRACK 2.9 SE 3.7 EN 4.5}
set drops {
    TRACK 3 1 3  TRACK 21 5 21  TRACK 31 6 31  TRACK 77 9 73
    SE 13 5 13  SE 23 8 23  SE 33 9 33  SE 55 5 56
    PRE 15 6 15  PRE 35 6 35
    EN 17 5 17  EN 37 9 37
}

# Where nets leave the decode: on metal2 down to the converter's ports below, on metal2 up
# from the top edge, or on their metal1 track to the right or left edge
set down {FINE 14.3 FINE_B 16.0 PRE_LINE 16.5 PRE_B 17.5 DRAIN 18.0 CHARGE_B 19.2 ZERO 19.7
    RESET 21.2 FREEZE 25.3}
set up {FINE 14.3}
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
set drop_tracks {}
foreach {net slot track via_slot} $drops {
    dict set drop_tracks "$net $slot" $track
}
foreach terminal $terminals {
    lassign $terminal net slot kind y1 y2
    if {[dict exists $rails $net]} {
        if {![dict exists $drop_tracks "$net $slot"]} {
            error "no drop for $net at slot $slot"
        }
        set y [track_y [dict get $drop_tracks "$net $slot"]]
    } elseif {[dict exists $tracks $net]} {
        set y [track_y [dict get $tracks $net]]
    } else {
        continue
    }
    set x [slot_x $slot]
    if {$kind eq "g"} {
        set y1 [expr {$gap_y - 0.165}]
        set y2 [expr {$gap_y + 0.165}]
    }
    paint_rect locali [expr {$x - 0.085}] [expr {min($y1, $y - 0.085)}] [expr {$x + 0.085}] [expr {max($y2, $y + 0.085)}]
    paint_rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    if {![dict exists $rails $net]} {
        dict lappend spans $net $x
    }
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

# RAILS
# Each drop: metal1 from the gate to its vias, via1 on the track, metal2 to the rail and via2
set rail_spans {}
foreach {net slot track via_slot} $drops {
    set x [slot_x $slot]
    set via_x [slot_x $via_slot]
    set y [track_y $track]
    set rail_y [dict get $rails $net]
    paint_rect metal1 [expr {min($x, $via_x) - 0.145}] [expr {$y - 0.145}] [expr {max($x, $via_x) + 0.145}] [expr {$y + 0.145}]
    via1_at $via_x $y
    paint_rect metal2 [expr {$via_x - 0.185}] [expr {min($y, $rail_y)}] [expr {$via_x + 0.185}] [expr {max($y, $rail_y)}]
    via2_at $via_x $rail_y
    dict lappend rail_spans $net $via_x
}
dict for {net xs} $rail_spans {
    set y [dict get $rails $net]
    paint_rect metal3 [expr {[tcl::mathfunc::min {*}$xs] - 0.25}] [expr {$y - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$xs] + 0.25}] [expr {$y + 0.15}]
}

# Inputs up to the top edge from their first drop
set inputs {}
foreach net [dict keys $rails] {
    set first [lsearch -exact $drops $net]
    lassign [lrange $drops $first [expr {$first + 3}]] net slot track via_slot
    set x [slot_x $via_slot]
    paint_rect metal2 [expr {$x - 0.1}] [expr {min([track_y $track], [dict get $rails $net])}] [expr {$x + 0.1}] $height
    lappend inputs $net $x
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
foreach {net x} [concat $up $inputs] {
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

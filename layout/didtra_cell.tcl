# DIDTRA cell: the four blocks and the phase decode placed, wired and written as build/layout/didtra_cell.gds
set layout_dir [file dirname [file normalize [info script]]]
foreach block {didtra_precharge didtra_transfer didtra_schmitt didtra_converter didtra_decode} {
    source [file join $layout_dir $block.tcl]
}
# The decode's script runs last, so width is its own
set decode_width $width
source [file join $layout_dir devices.tcl]

load didtra_cell

# FLOORPLAN
# Left column, bottom up: Schmitt, converter, decode on the converter's top edge, where the
# converter takes its controls. Right column: the pair stack, transfer block below and precharge
# block turned upside down above it. A strip on the far left carries PRE_LINE down to the
# Schmitt, a channel between the columns carries N4 and the stack's controls, and a lane on the
# far right carries CHARGE_B and the N3 dummy wire.
set column_x 1.4
set converter_y 9.2
set converter_top [expr {$converter_y + 30.64}]
set stack_x [expr {$column_x + 31.2}]
set stack_y $converter_y
set abutment_y [expr {$stack_y + 20.0}]
set stack_top [expr {$abutment_y + 16.3}]
set stack_right [expr {$stack_x + 26.6}]
set right_lane 59.95
set height 46.6

proc place_block {cell x y {orientation ""}} {
    box ${x}um ${y}um ${x}um ${y}um
    getcell $cell {*}$orientation
}
place_block didtra_schmitt $column_x 0
place_block didtra_converter $column_x $converter_y
place_block didtra_decode $column_x $converter_top
place_block didtra_transfer $stack_x $stack_y
place_block didtra_precharge $stack_x $abutment_y v

# Cell y of a point of the upside-down precharge block
proc precharge_y {y} {
    return [expr {$::stack_top - $y}]
}

# Cell y of a decode track
proc decode_y {track} {
    return [expr {$::converter_top + 0.885 + 0.46 * $track}]
}

# A vertical metal2 lane
proc lane2 {x y1 y2} {
    paint_rect metal2 [expr {$x - 0.1}] [expr {min($y1, $y2)}] [expr {$x + 0.1}] [expr {max($y1, $y2)}]
}

# Metal1 to metal3 at x y, with pads no wider than a 0.33 um metal3 lane
proc lane_via {x y} {
    via1_at $x $y
    paint_rect metal2 [expr {$x - 0.185}] [expr {$y - 0.185}] [expr {$x + 0.185}] [expr {$y + 0.185}]
    paint_rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    paint_rect metal3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
}

# A metal3 lane 0.33 um wide centred at x, with metal1 at both ends
proc lane3 {x y1 y2} {
    paint_rect metal3 [expr {$x - 0.165}] [expr {min($y1, $y2) - 0.165}] [expr {$x + 0.165}] [expr {max($y1, $y2) + 0.165}]
    lane_via $x $y1
    lane_via $x $y2
}

# Metal1 along a decode track from the decode's right edge
proc exit_m1 {track x} {
    set y [decode_y $track]
    paint_rect metal1 [expr {$::column_x + $::decode_width - 0.3}] [expr {$y - 0.145}] $x [expr {$y + 0.145}]
}

# POWER
# VSS: the Schmitt's rail runs right under the converter and up to a bridge between the converter
# and transfer rails; the decode and precharge rails meet at the top; a metal3 strap in the
# channel joins the two bridges.
paint_rect metal1 [expr {$column_x + 17.0}] 0 30.4 0.48
paint_rect metal1 30.0 0 30.4 [expr {$converter_y + 0.48}]
paint_rect metal1 [expr {$column_x + 28.0}] $converter_y $stack_x [expr {$converter_y + 0.48}]
paint_rect metal1 [expr {$column_x + 27.0}] [expr {$stack_top - 0.3}] $stack_x $stack_top
set vss_bottom [expr {$converter_y + 0.24}]
set vss_top [expr {$stack_top - 0.15}]
paint_rect metal3 30.035 $vss_bottom 30.365 [expr {$vss_top + 0.165}]
paint_rect metal3 29.435 [expr {$vss_top - 0.165}] 30.365 [expr {$vss_top + 0.165}]
lane_via 30.2 $vss_bottom
lane_via 29.6 $vss_top

# VDD: the stack rails and the Schmitt rail reach the converter's VDD strap on its right edge
set strap_x [expr {$column_x + 28.26}]
paint_rect metal1 [expr {$strap_x - 0.16}] [expr {$abutment_y + 0.05}] $stack_x [expr {$abutment_y + 0.45}]
via1_at $strap_x [expr {$abutment_y + 0.25}]
via1_at [expr {$column_x + 17.2}] 8.35
paint_rect metal2 [expr {$column_x + 17.04}] 8.15 31.05 8.45
paint_rect metal2 30.75 8.15 31.05 [expr {$converter_y + 3.5}]
paint_rect metal2 [expr {$column_x + 27.4}] [expr {$converter_y + 3.1}] 31.05 [expr {$converter_y + 3.5}]

# N4 AND THE N3 DUMMY
# N4 leaves the transfer block on its left side and climbs the channel between the converter's VDD
# strap and a VDD shield, under the metal3 VSS strap, away from the control lanes; it drops into the
# converter's N4 port. N3 gets a dummy wire on the right of the same layer, width and length, so
# that N3 and N4 carry equal routing: the same 0.85 um inside the transfer block, then its own run
# down the right lane between two VSS shields at the same spacing.
set n4_y [expr {$stack_y + 19.55}]
set n4_lane 30.2
set n4_top [expr {$converter_top + 0.25}]
set n4_port [expr {$column_x + 25.745}]
set n3_start [expr {$stack_x + 25.75}]
paint_rect metal2 $n4_lane [expr {$n4_y - 0.15}] [expr {$stack_x + 0.85}] [expr {$n4_y + 0.15}]
paint_rect metal2 [expr {$n4_lane - 0.15}] [expr {$n4_y - 0.15}] [expr {$n4_lane + 0.15}] [expr {$n4_top + 0.15}]
paint_rect metal2 [expr {$n4_port - 0.15}] [expr {$n4_top - 0.15}] [expr {$n4_lane + 0.15}] [expr {$n4_top + 0.15}]
paint_rect metal2 [expr {$n4_port - 0.15}] [expr {$converter_top - 0.15}] [expr {$n4_port + 0.15}] $n4_top
set n4_length [expr {($stack_x + 0.85 - $n4_lane) + ($n4_top - $n4_y) + ($n4_lane - $n4_port) + ($n4_top - $converter_top)}]
set dummy_bottom [expr {$n4_y - ($n4_length - ($right_lane - $n3_start))}]
paint_rect metal2 $n3_start [expr {$n4_y - 0.15}] [expr {$right_lane + 0.15}] [expr {$n4_y + 0.15}]
paint_rect metal2 [expr {$right_lane - 0.15}] $dummy_bottom [expr {$right_lane + 0.15}] [expr {$n4_y + 0.15}]

# Shields: VDD on the right of N4, VSS on both sides of the N3 dummy
paint_rect metal2 30.55 [expr {$abutment_y + 0.09}] 30.75 [expr {$n4_top + 0.31}]
via1_at 30.65 [expr {$abutment_y + 0.25}]
set shield_bottom [expr {$stack_y + 0.3}]
paint_rect metal1 [expr {$stack_right - 0.2}] [expr {$shield_bottom - 0.16}] [expr {$right_lane + 0.66}] [expr {$shield_bottom + 0.16}]
foreach x [list [expr {$right_lane - 0.5}] [expr {$right_lane + 0.5}]] {
    paint_rect metal2 [expr {$x - 0.1}] $shield_bottom [expr {$x + 0.1}] [expr {$n4_y - 0.45}]
    via1_at $x $shield_bottom
}

# CONTROLS INTO THE STACK
# Decode tracks: RESET 1, PRE_B 2, SENSE 3, CHARGE_B 4, OUT 5, SETTLE 6. PRE_B, SENSE and SETTLE
# enter the stack on its left side, RESET through the precharge's top edge and CHARGE_B through its
# right side, both along the top of the stack.
set pre_b_entry [precharge_y 15.395]
set sense_entry [precharge_y 12.45]
set settle_entry [expr {$stack_y + 11.015}]
exit_m1 2 31.31
lane2 31.15 [decode_y 2] $pre_b_entry
via1_at 31.15 [decode_y 2]
via1_at 31.15 $pre_b_entry
paint_rect metal1 31.15 [expr {$pre_b_entry - 0.115}] $stack_x [expr {$pre_b_entry + 0.115}]
exit_m1 3 31.81
lane2 31.65 [decode_y 3] $sense_entry
via1_at 31.65 [decode_y 3]
via1_at 31.65 $sense_entry
paint_rect metal1 31.65 [expr {$sense_entry - 0.15}] $stack_x [expr {$sense_entry + 0.15}]
exit_m1 6 30.99
lane3 30.83 [decode_y 6] $settle_entry
paint_rect metal1 30.83 [expr {$settle_entry - 0.115}] $stack_x [expr {$settle_entry + 0.115}]

set reset_track [expr {$stack_top + 0.3}]
set reset_port [expr {$stack_x + 13.3}]
exit_m1 1 30.36
lane2 30.2 [decode_y 1] $reset_track
via1_at 30.2 [decode_y 1]
paint_rect metal2 30.05 [expr {$reset_track - 0.15}] [expr {$reset_port + 0.15}] [expr {$reset_track + 0.15}]
paint_rect metal2 [expr {$reset_port - 0.15}] [expr {$stack_top - 0.3}] [expr {$reset_port + 0.15}] $reset_track

set charge_track [expr {$stack_top + 0.75}]
set charge_entry [precharge_y 15.395]
exit_m1 4 29.16
lane2 29.0 [decode_y 4] $charge_track
via1_at 29.0 [decode_y 4]
paint_rect metal2 28.85 [expr {$charge_track - 0.15}] [expr {$right_lane + 0.15}] [expr {$charge_track + 0.15}]
lane2 $right_lane $charge_track $charge_entry
via1_at $right_lane $charge_entry
paint_rect metal1 [expr {$stack_right - 0.2}] [expr {$charge_entry - 0.115}] $right_lane [expr {$charge_entry + 0.115}]

# SCHMITT
# VL runs straight up the left edge from the Schmitt to the converter. OUT leaves the Schmitt's
# right edge under the converter and climbs the channel to the decode; PRE_LINE comes down the
# strip on the far left, 1.34 um clear of the converter's MIM array.
paint_rect metal2 $column_x 6.59 [expr {$column_x + 0.3}] [expr {$converter_y + 1.395}]
set out_y 5.05
paint_rect metal2 [expr {$column_x + 17.2}] [expr {$out_y - 0.15}] 31.645 [expr {$out_y + 0.15}]
exit_m1 5 31.62
lane3 31.46 $out_y [decode_y 5]
paint_rect metal2 24.9 0 25.2 $out_y
set pre_line_y [decode_y 0]
paint_rect metal1 0.05 [expr {$pre_line_y - 0.145}] [expr {$column_x + 0.3}] [expr {$pre_line_y + 0.145}]
lane3 0.3 4.495 $pre_line_y
paint_rect metal2 0.3 4.345 [expr {$column_x + 0.3}] 4.645
paint_rect metal2 0 5.45 [expr {$column_x + 0.3}] 5.65

# PLATE
# N1 reaches the top edge on metal4 from the top plate of Cx of N1, for the sensor plate above
paint_rect metal4 [expr {$stack_x + 8.9}] [precharge_y 5.5] [expr {$stack_x + 9.9}] $height

# CELL INPUTS
# From the decode's top edge to the cell's top edge
set inputs {TRACK 1.405 SE 5.005 PRE 5.725 EN 6.445 FINE 14.3}
foreach {name x} $inputs {
    set x [expr {$column_x + $x}]
    paint_rect metal2 [expr {$x - 0.1}] [expr {$converter_top + 5.96}] [expr {$x + 0.1}] $height
}

# PORTS
port_label VDD metal1 [expr {$stack_x - 0.6}] [expr {$abutment_y + 0.05}] $stack_x [expr {$abutment_y + 0.45}]
port_label VSS metal1 [expr {$stack_x - 0.6}] [expr {$stack_top - 0.3}] $stack_x $stack_top
port_label PLATE metal4 [expr {$stack_x + 8.9}] [expr {$height - 0.3}] [expr {$stack_x + 9.9}] $height
foreach {name x} $inputs {
    set x [expr {$column_x + $x}]
    port_label $name metal2 [expr {$x - 0.1}] [expr {$height - 0.3}] [expr {$x + 0.1}] $height
}
port_label VDDV metal2 0 5.45 0.3 5.65
port_label OUT metal2 24.9 0 25.2 0.3
port makeall

box 0 0 0 0
gds write [file join $layout_dir .. build layout didtra_cell.gds]

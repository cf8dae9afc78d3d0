# Transfer block: the pair Q1 and Q2, their drain switches, Cp1 of N3 and N4 and the load dummy on N3
source [file join [file dirname [info script]] devices.tcl]

load didtra_transfer

# Everything that belongs to N1 and N4 on the left mirrors N2 and N3 on the right about x = 13.3 um.
# The pair row is DL Q1a Q2a Q2b Q1b DR, common-centroid: the two halves of each of Q1 and Q2 are
# mirror images about the centre line, so both devices have their centroid on it, and the shorted
# dummies DL and DR close the row on the outer sides. The pair's wiring is balanced instead of
# mirrored: N3 and N4, and drain1 and drain2, each run on tracks of equal length with equal drops.
set axis 13.3
set width 26.6
set height 20.0
set mirror [expr {2 * $axis}]

# Metal2 drops from the four devices of the pair row (taps at tap_y) down to the lower track.
# The outer two join the upper track and the inner two the lower one.
proc track_drops {xs tap_y upper_y lower_y} {
    foreach x $xs {
        via1_at $x $tap_y
        paint_rect metal2 [expr {$x - 0.16}] [expr {$lower_y - 0.16}] [expr {$x + 0.16}] [expr {$tap_y + 0.16}]
    }
    foreach x [list [lindex $xs 0] [lindex $xs 3]] {
        via1_at $x $upper_y
    }
    foreach x [lrange $xs 1 2] {
        via1_at $x $lower_y
    }
}

# RAILS
paint_rect metal1 0 0 $width 0.6
paint_rect metal1 0 19.4 $width $height

# MIM CAPACITORS
# First terminal on the top plate: N3, N4 and dummy_gate
set mim sky130_fd_pr__cap_mim_m3_1
place_device xcp4 $mim 0.3 8.15 {w 11 l 11}
place_device xcp3 $mim 13.44 8.15 {w 11 l 11} 1
paint_rect metal3 13.16 8.15 13.44 19.55
place_device xcd2 $mim 4.5 2.1 {w 4.5 l 4.5} 1
place_device xcd1 $mim 14.4 0.6 {w 5.33 l 5.33}

# TRANSISTORS
# The end dummies have L 1 um: beside Q1a and Q1b they show the same diffusion, contacts and gate
# edge as a half would, and the shorter row stays clear of MD1's n-well
set row_y 15.6
set half {w 2 l 2 nf 1 topc 0 botc 1 viagt 100}
set end_dummy {w 2 l 1 nf 1 topc 0 botc 1 viagt 100}
set drain_switch {w 1 l 0.3 nf 1 topc 0 botc 1 viagt 100}
place_device xdl sky130_fd_pr__nfet_01v8 4.01 $row_y $end_dummy
place_device xq1a sky130_fd_pr__nfet_01v8 6.44 $row_y $half
place_device xq2a sky130_fd_pr__nfet_01v8 9.87 $row_y $half
place_device xq2b sky130_fd_pr__nfet_01v8 13.3 $row_y $half
place_device xq1b sky130_fd_pr__nfet_01v8 16.73 $row_y $half
place_device xdr sky130_fd_pr__nfet_01v8 20.16 $row_y $end_dummy
place_device xms1 sky130_fd_pr__pfet_01v8 11.57 10.5 $drain_switch
place_device xms2 sky130_fd_pr__pfet_01v8 13.3 10.5 $drain_switch
place_device xmd1 sky130_fd_pr__pfet_01v8 23.6 17.7 {w 0.42 l 0.25 nf 1 topc 0 botc 1 viagt 100}
place_device xmd3 sky130_fd_pr__nfet_01v8 15.0 0.3 {w 0.42 l 4 nf 1 botc 0 viagb 100}

# MD2 lies on its side under Cd2, gate contact towards the centre
place_device xmd2 sky130_fd_pr__pfet_01v8 0 0 {w 8 l 0.5 nf 1 topc 0 botc 1 viagt 100}
select cell xmd2
clockwise 90
sideways
move to 3.3um 0.9um
select clear

# PAIR ROW
# Neighbouring guard rings share a side; their metal1 tops are joined into one VSS strip
paint_rect metal1 4.035 18.745 [expr {$mirror - 4.035}] 18.975
paint_mirrored metal1 $axis 4.465 18.3 4.695 18.9
paint_mirrored metal1 $axis 5.755 18.3 5.985 18.9
paint_mirrored metal1 $axis 4.465 15.995 4.87 16.5
paint_mirrored metal1 $axis 5.58 15.995 5.985 16.5

# Sources: N1 on the inner columns of Q1a and Q1b, N2 on those of Q2a and Q2b
# Their metal2 tracks over the row are mirror images, each with a stub beyond its last column.
foreach x {9.30 17.30} {
    via1_at $x 17.95
}
foreach x {12.73 13.87} {
    via1_at $x 17.3
}
paint_rect metal2 5.99 17.8 17.46 18.1
paint_rect metal2 5.99 17.8 6.29 $height
paint_rect metal2 9.14 17.15 20.61 17.45
paint_rect metal2 20.31 17.15 20.61 $height

# Drains: drain1 on the outer columns of Q1a and Q1b, drain2 on those of Q2a and Q2b
# Every drain column reaches down to the lower drain track and both switch links up to the upper one,
# so the two nets carry the same metal. drain1 runs under the row next to N4, drain2 at the bottom next to N3.
set drain1_y 15.5
set drain2_y 13.55
paint_rect metal1 6.6 [expr {$drain1_y - 0.1}] [expr {$mirror - 6.6}] [expr {$drain1_y + 0.1}]
paint_rect metal1 6.6 [expr {$drain2_y - 0.1}] [expr {$mirror - 6.6}] [expr {$drain2_y + 0.1}]
track_drops {7.01 10.44 16.16 19.59} 16.55 $drain1_y $drain2_y
paint_mirrored metal1 $axis 12.615 11.6 12.935 12.1
paint_mirrored via1 $axis 12.645 11.72 12.905 11.98
paint_mirrored metal2 $axis 12.615 11.6 12.935 [expr {$drain1_y + 0.16}]
via1_at 12.775 $drain1_y
via1_at 13.825 $drain2_y

# DRAIN SWITCHES
# Their n-well ties climb the centre line on metal2 up to the row and on metal1 between Q2a and Q2b,
# which leaves metal2 over the row to the source tracks
paint_rect metal1 11.595 12.695 [expr {$mirror - 11.595}] 12.925
paint_rect metal1 [expr {$axis - 0.16}] 12.65 [expr {$axis + 0.16}] 12.97
paint_rect via1 [expr {$axis - 0.13}] 12.68 [expr {$axis + 0.13}] 12.94
paint_rect metal2 [expr {$axis - 0.15}] 12.62 [expr {$axis + 0.15}] 16.11
via1_at $axis 16.11
paint_rect metal1 [expr {$axis - 0.15}] 16.11 [expr {$axis + 0.15}] 18.44
via1_at $axis 18.44
paint_rect metal2 [expr {$axis - 0.15}] 18.44 [expr {$axis + 0.15}] 19.5
via_stack $axis 19.5 metal1 metal2

# SETTLE steps down on the right, closer to the source link of MS1, so that it couples
# about as much to N3 as to N4
paint_rect metal1 0 10.9 15.53 11.13
paint_rect metal1 15.3 9.95 15.53 11.13
paint_rect metal1 15.3 9.95 $width 10.18

# N3 AND N4
# Top plates of Cp1 come down outside the bottom plates into trunks along the block sides
paint_mirrored metal4 $axis 0.75 6.0 1.75 8.9
via_stack 1.0 6.25 metal2 metal4
via_stack [expr {$mirror - 1.0}] 6.25 metal2 metal4
paint_mirrored metal2 $axis 0.85 6.0 1.15 19.7
paint_mirrored metal2 $axis 0.85 19.4 3.89 19.7
paint_mirrored metal2 $axis 3.59 19.4 3.89 $height

# Gates: Q1's on N4 along the upper track, Q2's on N3 along the lower one
# The two tracks are mirror images, and every gate drop runs on metal2 down to the lower track.
set n4_y 14.85
set n3_y 14.2
paint_rect metal1 0.75 [expr {$n4_y - 0.1}] [expr {$mirror - 7.905}] [expr {$n4_y + 0.1}]
paint_rect metal1 7.905 [expr {$n3_y - 0.1}] [expr {$mirror - 0.75}] [expr {$n3_y + 0.1}]
via_stack 1.0 $n4_y metal1 metal2
via_stack [expr {$mirror - 1.0}] $n3_y metal1 metal2
track_drops {8.155 11.585 15.015 18.445} 16.11 $n4_y $n3_y

# Sources of MS2 (N4) and MS1 (N3) cross the centre on metal1 at two heights
via_stack 1.0 9.55 metal1 metal2
paint_rect metal1 1.0 9.4 14.62 9.7
via_stack 14.46 9.55 metal1 metal2
paint_rect metal2 14.3 9.55 14.62 12.1
paint_rect metal1 14.3 11.6 14.62 12.1
paint_rect via1 14.33 11.72 14.59 11.98
via_stack [expr {$mirror - 1.0}] 8.95 metal1 metal2
paint_rect metal1 [expr {$mirror - 14.62}] 8.8 [expr {$mirror - 1.0}] 9.1
via_stack [expr {$mirror - 14.46}] 8.95 metal1 metal2
paint_rect metal2 [expr {$mirror - 14.62}] 8.95 [expr {$mirror - 14.3}] 12.1
paint_rect metal1 [expr {$mirror - 14.62}] 11.6 [expr {$mirror - 14.3}] 12.1
paint_rect via1 [expr {$mirror - 14.59}] 11.72 [expr {$mirror - 14.33}] 11.98

# VSS
# Cp1 bottom plates and the pair's guard rings reach the rail through one strap on the left
via_stack 12.3 8.15 metal1 metal3
via_stack 14.3 8.15 metal2 metal3
paint_rect metal2 12.3 7.9 14.3 8.4
paint_rect metal1 2.6 8.0 12.3 8.3
via_stack 2.6 8.15 metal1 metal2
via_stack 2.6 0.3 metal1 metal2
via_stack 2.6 18.86 metal1 metal2
paint_rect metal2 2.45 0.3 2.75 18.86
paint_rect metal1 2.6 18.745 6.5 18.975

# LOAD DUMMY
# MD1 taps N3 where N4 leaves the block on the other side, so N3 and N4 run the same length
paint_rect metal1 24.595 18.55 25.6 18.85
via_stack 25.6 18.7 metal1 metal2

# MD1's gate to VSS through DR's outer column
paint_rect metal1 21.905 18.1 24.585 18.33

# An n-well strip along the top edge over MD1, wide enough to merge with the precharge block's
# n-well across the abutment
paint_rect nwell 21.585 19.1 25.545 $height

# dummy_input from MD1 to the bottom plate of Cd1
paint_rect metal1 24.0 18.5 24.32 19.0
paint_rect via1 24.03 18.62 24.29 18.88
paint_rect metal2 24.0 18.5 24.32 19.0
paint_rect metal2 24.01 5.25 24.31 18.75
paint_rect metal2 20.6 5.25 24.31 5.75
via_stack 20.6 5.5 metal2 metal3

# dummy_gate: top plates of Cd1 and Cd2, gate of MD2, drain of MD3
paint_rect metal4 10.0 2.75 15.0 3.25
via_stack 13.0 3.0 metal2 metal4
paint_rect metal1 12.2 1.9 12.52 2.4
paint_rect via1 12.23 2.02 12.49 2.28
paint_rect metal2 12.2 1.9 12.52 3.25
paint_rect metal2 12.2 2.75 15.73 3.25
paint_rect metal1 15.41 0.79 15.73 1.18
paint_rect via1 15.44 0.855 15.7 1.115
paint_rect metal2 15.41 0.79 15.73 3.25

# MD3 source and gate to VSS
paint_rect metal1 19.745 0.3 19.975 0.8
paint_rect metal1 19.6 0.775 19.975 1.585

# MD2 source, drain and guard ring to VDD, and Cd2 bottom plate with them
paint_rect metal1 3.45 1.62 4.2 2.64
via_stack 5.0 2.5 metal1 metal2
via_stack 4.3 6.3 metal2 metal3
paint_rect metal2 3.25 6.05 5.15 6.55
paint_rect metal2 4.85 2.5 5.15 19.5
via_stack 5.0 19.5 metal1 metal2

# PORTS
# N4, N1, N2 and N3 leave the top edge at 9.56 and 7.16 um either side of the centre line, as in
# the precharge block. Cp1 comes to 0.45 um of that edge, which leaves room for Cd2 below it;
# the precharge block keeps its MIMs 1.5 um inside its own edge, so they stay clear across the abutment.
port_label VDD metal1 0 19.4 0.6 $height
port_label VSS metal1 0 0 0.6 0.6
port_label N4 metal2 3.59 19.7 3.89 $height
port_label N3 metal2 [expr {$mirror - 3.89}] 19.7 [expr {$mirror - 3.59}] $height
port_label N1 metal2 5.99 19.7 6.29 $height
port_label N2 metal2 [expr {$mirror - 6.29}] 19.7 [expr {$mirror - 5.99}] $height
port_label SETTLE metal1 0 10.9 0.3 11.13

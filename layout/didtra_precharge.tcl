# Precharge block: reset switches, Cs, Cx and Cr of N1 and N2, and the pull-ups of N3 and N4
source [file join [file dirname [info script]] devices.tcl]

load didtra_precharge

# N1 is drawn on the left and N2 on the right as mirror images about x = 13.3 um,
# Cs, Cx, reset switch and every wire included. Cr alone sits above Cx of N2, beside Cs.
set axis 13.3
set width 26.6
set height 16.3
set mirror [expr {2 * $axis}]

# RAILS
paint_rect metal1 0 0 $width 0.6
paint_rect metal1 0 15.7 $width $height

# MIM CAPACITORS
# The first terminal of each MIM (N1 or N2) is its top plate.
set mim sky130_fd_pr__cap_mim_m3_1
place_device xcx1 $mim 2.84 0.6 {w 8 l 8} 1
place_device xcx2 $mim 13.9 0.6 {w 8 l 8}
place_device xcs1 $mim 5.84 10.2 {w 5 l 5}
place_device xcs2 $mim 13.9 10.2 {w 5 l 5} 1
place_device xcr $mim 21.9 10.2 {w 2 l 2.64}

# TRANSISTORS
set reset_switch {w 0.42 l 0.5 nf 1 botc 0 viagb 100}
set pull_up {w 1 l 0.15 nf 1 botc 0 viagt 100}
place_device xmn1 sky130_fd_pr__nfet_01v8 2.96 0.3 $reset_switch
place_device xmn2 sky130_fd_pr__nfet_01v8 21.71 0.3 $reset_switch
place_device xmp4 sky130_fd_pr__pfet_01v8 3.17 13.6 $pull_up
place_device xmp3 sky130_fd_pr__pfet_01v8 21.85 13.6 $pull_up

# RESET SWITCHES
# Sources (outer side) to the guard ring, drains (inner side) up to N1 and N2
paint_mirrored locali $axis 3.445 0.35 3.615 0.8
paint_mirrored metal1 $axis 4.16 0.79 4.48 1.18
paint_mirrored via1 $axis 4.19 0.855 4.45 1.115
paint_mirrored metal2 $axis 4.16 0.79 4.48 1.18

# Gates joined on metal1 to the RESET port
paint_mirrored metal1 $axis 3.72 1.355 3.99 2.7
paint_rect metal1 3.72 2.4 [expr {$mirror - 3.72}] 2.7
via_stack $axis 2.55 metal1 metal2
paint_rect metal2 [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] 2.8

# N1 AND N2
# Top plates of Cs and Cx meet on metal4. They come down to metal2 outside Cx, past its bottom
# plate tab, and the metal2 runs on to the drain of the reset switch and up to the port.
paint_mirrored metal4 $axis 7.94 8.3 8.94 10.9
paint_mirrored metal4 $axis 4.7 8.3 5.7 9.8
paint_mirrored metal4 $axis 1.84 9.3 5.7 9.8
paint_mirrored metal4 $axis 1.84 8.05 2.34 9.8
via_stack 2.09 8.3 metal2 metal4
via_stack [expr {$mirror - 2.09}] 8.3 metal2 metal4
paint_mirrored metal2 $axis 1.84 8.1 4.52 8.5
paint_mirrored metal2 $axis 4.12 0.79 4.52 12.4
paint_mirrored metal2 $axis 4.12 12.0 6.34 12.4
paint_mirrored metal2 $axis 5.94 12.0 6.34 $height

# Cr top plate to the N2 link
paint_rect metal4 22.5 9.3 23.5 10.9

# BOTTOM PLATES
# Cx and Cr to VSS through their tab side, Cs bottom plates joined on metal3 to SENSE
via_stack 3.1 0.95 metal2 metal3
via_stack [expr {$mirror - 3.1}] 0.95 metal2 metal3
via_stack 25.4 12.6 metal2 metal3
paint_mirrored metal2 $axis 2.9 0.3 3.3 0.95
paint_rect metal2 25.25 0.3 25.55 12.6
via_stack 3.1 0.3 metal1 metal2
via_stack [expr {$mirror - 3.1}] 0.3 metal1 metal2
via_stack 25.4 0.3 metal1 metal2
paint_rect metal3 12.7 10.2 13.9 15.6
via_stack $axis 12.45 metal1 metal3

# SENSE bar spans the block so that N1 and N2 cross it alike
paint_rect metal1 0 12.3 $width 12.6

# PULL-UPS
# Sources (inner side) to the guard ring, drains (outer side) up to N4 and N3, gates out to the sides
paint_mirrored locali $axis 4.14 14.4 4.74 14.75
paint_mirrored metal1 $axis 3.58 14.3 3.9 14.8
paint_mirrored via1 $axis 3.61 14.42 3.87 14.68
paint_mirrored metal2 $axis 3.58 14.3 3.9 $height
paint_rect metal1 0 15.28 4.105 15.51
paint_rect metal1 [expr {$mirror - 4.105}] 15.28 $width 15.51

# N-wells reach the top edge, to merge with the transfer block's n-well across the abutment
paint_mirrored nwell $axis 2.905 16.0 5.015 $height

# PORTS
# N4, N1, N2 and N3 leave the top edge at 9.56 and 7.16 um either side of the centre line, as in
# the transfer block, so that this block turned upside down abuts the transfer block's top edge.
# The MIM bottom plates stay 0.7 um inside that edge for the same abutment.
port_label VDD metal1 0 15.7 0.6 $height
port_label VSS metal1 0 0 0.6 0.6
port_label N1 metal2 5.94 16.0 6.34 $height
port_label N2 metal2 [expr {$mirror - 6.34}] 16.0 [expr {$mirror - 5.94}] $height
port_label N4 metal2 3.58 16.0 3.9 $height
port_label N3 metal2 [expr {$mirror - 3.9}] 16.0 [expr {$mirror - 3.58}] $height
port_label SENSE metal1 [expr {$width - 0.3}] 12.3 $width 12.6
port_label RESET metal2 [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] 0.3
port_label PRE_B metal1 0 15.28 0.3 15.51
port_label CHARGE_B metal1 [expr {$width - 0.3}] 15.28 $width 15.51

# Precharge block: reset switches, Cs, Cx and Cr of N1 and N2, and the pull-ups of N3 and N4
source [file join [file dirname [info script]] devices.tcl]

load didtra_precharge

# N1 is drawn on the left and N2 on the right as mirror images about x = 10.76 um,
# Cs, Cx, reset switch and every wire included. Cr alone sits beside Cx of N2.
set axis 10.76
set width 26.6
set height 15.9
set mirror [expr {2 * $axis}]

# RAILS
paint_rect metal1 0 0 $width 0.6
paint_rect metal1 0 15.3 $width $height

# MIM CAPACITORS
# The first terminal of each MIM (N1 or N2) is its top plate.
set mim sky130_fd_pr__cap_mim_m3_1
place_device xcx1 $mim 0.3 0.6 {w 8 l 8} 1
place_device xcx2 $mim 11.36 0.6 {w 8 l 8}
place_device xcs1 $mim 3.3 10.2 {w 5 l 5}
place_device xcs2 $mim 11.36 10.2 {w 5 l 5} 1
place_device xcr $mim 22.42 5.96 {w 2 l 2.64}

# TRANSISTORS
set reset_switch {w 0.42 l 0.5 nf 1 botc 0 viagb 100}
set pull_up {w 1 l 0.15 nf 1 botc 0 viagt 100}
place_device xmn1 sky130_fd_pr__nfet_01v8 0.42 0.3 $reset_switch
place_device xmn2 sky130_fd_pr__nfet_01v8 19.17 0.3 $reset_switch
place_device xmp4 sky130_fd_pr__pfet_01v8 0.63 13.2 $pull_up
place_device xmp3 sky130_fd_pr__pfet_01v8 19.31 13.2 $pull_up

# RESET SWITCHES
# Sources (outer side) to the guard ring, drains (inner side) up to N1 and N2
paint_mirrored locali $axis 0.905 0.35 1.075 0.8
paint_mirrored metal1 $axis 1.62 0.79 1.94 1.18
paint_mirrored via1 $axis 1.65 0.855 1.91 1.115
paint_mirrored metal2 $axis 1.62 0.79 1.94 1.18

# Gates joined on metal1 to the RESET port
paint_mirrored metal1 $axis 1.18 1.355 1.45 2.7
paint_rect metal1 1.18 2.4 [expr {$mirror - 1.18}] 2.7
via_stack $axis 2.55 metal1 metal2
paint_rect metal2 [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] 2.8

# N1 AND N2
# Top plates of Cs and Cx meet on metal4 and come down to metal2 outside the bottom plates
paint_mirrored metal4 $axis 5.4 8.3 6.4 10.9
paint_mirrored metal4 $axis 1.53 8.3 2.5 10.83
via_stack 1.78 10.58 metal2 metal4
via_stack [expr {$mirror - 1.78}] 10.58 metal2 metal4
paint_mirrored metal2 $axis 1.58 0.79 1.98 12.4
paint_mirrored metal2 $axis 1.58 12.0 3.8 12.4
paint_mirrored metal2 $axis 3.4 12.0 3.8 $height

# Cr top plate to the N2 pad
paint_rect metal4 [expr {$mirror - 2.03}] 10.33 23.3 10.83
paint_rect metal4 22.8 8.3 23.3 10.83

# BOTTOM PLATES
# Cx and Cr to VSS through their tab side, Cs bottom plates joined on metal3 to SENSE
via_stack 0.56 0.95 metal2 metal3
via_stack [expr {$mirror - 0.56}] 0.95 metal2 metal3
via_stack 25.3 6.5 metal2 metal3
paint_mirrored metal2 $axis 0.36 0.3 0.76 0.95
paint_rect metal2 25.1 0.3 25.5 6.5
via_stack 0.56 0.3 metal1 metal2
via_stack [expr {$mirror - 0.56}] 0.3 metal1 metal2
via_stack 25.3 0.3 metal1 metal2
paint_rect metal3 10.16 10.2 11.36 15.6
via_stack $axis 12.45 metal1 metal3

# SENSE bar spans the block so that N1 and N2 cross it alike
paint_rect metal1 0 12.3 $width 12.6

# PULL-UPS
# Sources (inner side) to the guard ring, drains (outer side) up to N4 and N3, gates out to the sides
paint_mirrored locali $axis 1.6 14.0 2.2 14.35
paint_mirrored metal1 $axis 1.04 13.9 1.36 14.4
paint_mirrored via1 $axis 1.07 14.02 1.33 14.28
paint_mirrored metal2 $axis 1.04 13.9 1.36 $height
paint_rect metal1 0 14.88 1.565 15.11
paint_rect metal1 [expr {$mirror - 1.565}] 14.88 $width 15.11

# PORTS
# N4, N1, N2 and N3 leave the top edge at 9.56 and 7.16 um either side of the centre line, as in
# the transfer block, so that this block turned upside down abuts the transfer block's top edge.
port_label VDD metal1 0 15.3 0.6 $height
port_label VSS metal1 0 0 0.6 0.6
port_label N1 metal2 3.4 15.6 3.8 $height
port_label N2 metal2 [expr {$mirror - 3.8}] 15.6 [expr {$mirror - 3.4}] $height
port_label N4 metal2 1.04 15.6 1.36 $height
port_label N3 metal2 [expr {$mirror - 1.36}] 15.6 [expr {$mirror - 1.04}] $height
port_label SENSE metal1 [expr {$width - 0.3}] 12.3 $width 12.6
port_label RESET metal2 [expr {$axis - 0.15}] 0 [expr {$axis + 0.15}] 0.3
port_label PRE_B metal1 0 14.88 0.3 15.11
port_label CHARGE_B metal1 [expr {$width - 0.3}] 14.88 $width 15.11

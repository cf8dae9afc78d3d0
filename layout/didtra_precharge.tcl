# Precharge block: reset switches, Cs, Cx and Cr of N1 and N2, and the pull-ups of N3 and N4
source [file join [file dirname [info script]] devices.tcl]

load didtra_precharge

# N1 is drawn on the left and N2 on the right as mirror images about x = 13.3 um,
# Cs, Cx, reset switch and every wire included. Cr alone sits beside Cx of N2 and shares its
# bottom plate, and a bare metal3 plate on the N1 side mirrors it over the N1 trunk.
set axis 13.3
set width 26.6
set height 16.3
set mirror [expr {2 * $axis}]

# RAILS
paint_rect metal1 0 0 $width 0.6
paint_rect metal1 0 15.7 $width $height

# MIM CAPACITORS
# The first terminal of each MIM (N1 or N2) is its top plate. Cr is turned with its tab down.
set mim sky130_fd_pr__cap_mim_m3_1
place_device xcx1 $mim 4.84 0.6 {w 6 l 6} 1
place_device xcx2 $mim 13.9 0.6 {w 6 l 6}
place_device xcs1 $mim 5.84 9.4 {w 5 l 5} 1
place_device xcs2 $mim 13.9 9.4 {w 5 l 5}
place_device xcr $mim 0 0 {w 4 l 4}
select cell xcr
clockwise 90
move to 21.75um 0.6um
select clear
paint_rect metal3 0.45 0.6 4.85 6.46

# Bottom-plate strips of Cx2 and Cr joined on metal4
paint_rect metal4 21.7 0.62 21.85 1.1

# TRANSISTORS
set reset_switch {w 0.42 l 0.5 nf 1 botc 0 viagb 100}
set pull_up {w 1 l 0.3 nf 1 botc 0 viagt 100}
place_device xmn1 sky130_fd_pr__nfet_01v8 2.96 0.3 $reset_switch
place_device xmn2 sky130_fd_pr__nfet_01v8 21.71 0.3 $reset_switch
place_device xmp4 sky130_fd_pr__pfet_01v8 3.17 13.6 $pull_up
place_device xmp3 sky130_fd_pr__pfet_01v8 21.7 13.6 $pull_up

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
# Top plates of Cx and Cs meet on metal4 and come down to metal2 between the Cx and Cs rows,
# 1.34 um clear of every MIM, onto the trunk that runs from the reset switch up to the port.
# The stub below the N1 via mirrors the Cr top plate link of N2.
paint_mirrored metal4 $axis 7.94 6.3 8.94 9.9
paint_mirrored metal4 $axis 4.07 7.65 8.94 8.15
paint_mirrored metal4 $axis 3.9 5.8 4.4 8.15
via_stack 4.32 7.9 metal2 metal4
via_stack [expr {$mirror - 4.32}] 7.9 metal2 metal4
paint_mirrored metal2 $axis 4.12 0.79 4.52 12.4
paint_mirrored metal2 $axis 4.12 12.0 6.34 12.4
paint_mirrored metal2 $axis 5.94 12.0 6.34 $height

# BOTTOM PLATES
# Cx, Cr and the bare plate to VSS through the Cx tabs, Cs bottom plates joined on metal3 to SENSE
via_stack 5.6 0.95 metal2 metal3
via_stack [expr {$mirror - 5.6}] 0.95 metal2 metal3
paint_mirrored metal2 $axis 5.4 0.3 5.8 0.95
via_stack 5.6 0.3 metal1 metal2
via_stack [expr {$mirror - 5.6}] 0.3 metal1 metal2
paint_rect metal3 12.7 9.4 13.9 14.8
via_stack $axis 12.45 metal1 metal3

# SENSE bar spans the block so that N1 and N2 cross it alike
paint_rect metal1 0 12.3 $width 12.6

# PULL-UPS
# Sources (inner side) to the guard ring, drains (outer side) up to N4 and N3, gates out to the sides
paint_mirrored locali $axis 4.29 14.4 4.89 14.75
paint_mirrored metal1 $axis 3.58 14.3 3.9 14.8
paint_mirrored via1 $axis 3.61 14.42 3.87 14.68
paint_mirrored metal2 $axis 3.58 14.3 3.9 $height
paint_rect metal1 0 15.28 4.18 15.51
paint_rect metal1 [expr {$mirror - 4.18}] 15.28 $width 15.51

# N-wells reach the top edge, to merge with the transfer block's n-well across the abutment
paint_mirrored nwell $axis 2.905 16.0 5.165 $height

# PORTS
# N4, N1, N2 and N3 leave the top edge at 9.56 and 7.16 um either side of the centre line, as in
# the transfer block, so that this block turned upside down abuts the transfer block's top edge.
# The MIM bottom plates stay 1.5 um inside that edge, clear of the transfer block's MIMs.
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

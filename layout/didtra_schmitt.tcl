# Schmitt trigger, its contrast node VDDV and the coupling capacitor Cv
source [file join [file dirname [file normalize [info script]]] devices.tcl]

load didtra_schmitt
box values 0 0 0 0

set width 17.5
set height 8.6

# RAILS AND TAPS
port_label VSS metal1 0 0 $width 0.48
tap_strip p 0.3 [expr {$width - 0.3}] 0.3
port_label VDD metal1 0 8.1 $width $height
tap_strip n 2.0 15.0 8.25
paint_rect nwell 1.82 5.16 15.18 $height

# DEGENERATION NFETS
# Fold the four L 16 um devices into rows under one poly sheet (VDD); the
# series nodes alternate between the left and right ends.
foreach y {0.75 1.44 2.13 2.82} {
    mos_row n 0.6 $y 0.42 {c 16 c}
}
paint_rect poly 0.885 0.62 16.885 3.37
paint_rect locali 0.66 1.42 0.83 2.57
paint_rect locali 16.94 2.11 17.11 3.26
paint_rect locali 16.94 0.73 17.11 1.88
paint_rect poly 16.41 3.37 16.74 3.72
poly_contact 16.575 3.585
paint_rect locali 16.4 3.5 17.2 3.67
mcon_at 17.05 3.585
paint_rect metal1 16.95 3.44 17.15 8.1

# NFET ROW
set cut [mos_row n 0.14 3.8 0.42 {c 1 c}]
set sink [mos_row n 1.98 3.8 0.42 {c 1 c 0.5 c 1 c 1 c}]
set outdown [mos_row n 12.93 3.8 1.0 {c 0.15 c}]
set n6down [mos_row n 14.095 3.8 0.64 {c 0.15 c}]

# PFET ROW
set pullup [mos_row p 2.0 5.34 0.42 {c 0.5 c 0.5 c 0.5 c 0.5 c 1 c 1 c 1 c 1 c}]
set keeper [mos_row p 10.8 5.34 0.42 {c 1 c 1 c}]
set n6up [mos_row p 13.92 5.34 0.42 {c 0.5 c}]

# VSS
paint_rect locali 1.48 3.43 14.325 3.6
foreach span [list [lindex $cut 2] [lindex $sink 2] [lindex $outdown 0] [lindex $n6down 0]] {
    paint_rect locali [lindex $span 0] 3.43 [lindex $span 1] 3.8
}
foreach x {8.05 12.0} {
    mcon_at $x 3.515
    paint_rect metal1 [expr {$x - 0.1}] 0.3 [expr {$x + 0.1}] 3.6
}

# VDD
foreach span [list [lindex $pullup 2] [lindex $pullup 6] [lindex $keeper 2] [lindex $n6up 0]] {
    set x [center $span]
    mcon_at $x 5.55
    paint_rect metal1 [expr {$x - 0.1}] 5.55 [expr {$x + 0.1}] 8.1
}

# SERIES NODES
# sink5 runs on li up the left edge, sink1 on metal1 over the poly sheet
paint_rect locali 0.2 0.76 0.83 0.93
paint_rect locali 0.2 0.76 0.37 3.86
set x [center [lindex $sink 6]]
mcon_at $x 4.01
mcon_at 0.745 3.03
paint_rect metal1 [expr {$x - 0.1}] 3.45 [expr {$x + 0.1}] 4.01
paint_rect metal1 0.645 3.45 [expr {$x + 0.1}] 3.65
paint_rect metal1 0.645 3.03 0.845 3.65

# PULL-UP NODE
paint_rect locali 2.06 4.98 10.47 5.15
foreach index {0 4 8 12 16} {
    set span [lindex $pullup $index]
    paint_rect locali [lindex $span 0] 4.98 [lindex $span 1] 5.34
}

# TRIP
mcon_at [center [lindex $sink 4]] 4.01
mcon_at [center [lindex $sink 8]] 4.01
mcon_at [center [lindex $pullup 10]] 5.55
paint_rect metal1 4.085 4.395 6.83 4.595
paint_rect metal1 4.085 4.01 4.285 4.595
paint_rect metal1 6.46 3.865 6.83 5.695
foreach span [list [lindex $pullup 10] [lindex $pullup 14] [lindex $keeper 0]] {
    paint_rect locali [lindex $span 0] 5.76 [lindex $span 1] 6.55
}
paint_rect locali 6.46 6.38 14.54 6.55
paint_rect poly 14.38 4.44 14.53 5.34
paint_rect poly 14.205 5.76 14.705 6.25
poly_contact 14.455 6.115
paint_rect locali 14.37 6.1 14.54 6.55

# N6
paint_rect poly 13.215 4.8 13.365 5.34
paint_rect poly 11.085 5.76 12.085 6.16
paint_rect poly 12.365 5.76 13.365 6.16
paint_rect poly 11.085 5.89 13.365 6.16
poly_contact 11.585 6.115
mcon_at 11.585 6.115
paint_rect metal1 11.485 6.115 11.685 7.25
via1_at 11.585 7.25
mcon_at [center [lindex $n6up 2]] 5.55
mcon_at [center [lindex $n6down 2]] 4.12
paint_rect metal1 14.57 3.975 14.945 7.25
via1_at 14.845 7.25
paint_rect poly 0.425 4.22 1.425 4.63
poly_contact 0.925 4.495
mcon_at 0.925 4.495
paint_rect metal1 0.825 4.495 1.025 7.25
via1_at 0.925 7.25
paint_rect metal2 0.925 7.15 14.845 7.35

# PRE
paint_rect poly 2.265 4.22 3.265 4.63
paint_rect poly 3.545 4.22 4.045 4.63
paint_rect poly 2.265 4.36 4.045 4.63
poly_contact 2.8 4.495
mcon_at 2.8 4.495
via1_at 2.8 4.495
paint_rect metal2 0 4.395 2.8 4.595
port_label PRE metal2 0 4.395 0.3 4.595

# VL
paint_rect poly 4.325 4.22 5.325 4.63
paint_rect poly 5.605 4.22 6.605 4.63
paint_rect poly 4.325 4.36 7.565 4.63
poly_contact 7.4 4.495
mcon_at 7.4 4.495
foreach index {9 11 13 15} {
    set span [lindex $pullup $index]
    paint_rect poly [lindex $span 0] 5.76 [lindex $span 1] 6.16
}
paint_rect poly 5.405 5.89 10.245 6.16
poly_contact 7.4 6.115
mcon_at 7.4 6.115
paint_rect metal1 7.3 4.495 7.5 6.75
via1_at 7.4 6.75
paint_rect metal2 0 6.65 7.4 6.85
port_label VL metal2 0 6.65 0.3 6.85

# VDDV
foreach index {1 3 5 7} {
    set span [lindex $pullup $index]
    paint_rect poly [lindex $span 0] 5.76 [lindex $span 1] 6.16
}
paint_rect poly 1.97 5.89 5.125 6.16
poly_contact 2.135 6.115
mcon_at 2.135 6.115
mcon_at [center [lindex $sink 0]] 4.01
paint_rect metal1 2.035 4.01 2.235 6.115
via1_at 2.135 5.55
paint_rect metal2 0 5.45 2.135 5.65

# OUT
set x [center [lindex $outdown 2]]
paint_rect locali [expr {$x - 0.085}] 4.78 [expr {$x + 0.085}] 5.36
mcon_at $x 5.07
paint_rect metal1 $x 4.925 14.01 5.215
via1_at 13.85 5.07
paint_rect metal2 10.72 4.97 $width 5.17
port_label OUT metal2 [expr {$width - 0.3}] 4.97 $width 5.17

# CV
# The top plate (VDDV) leaves on metal4 to a via stack 1.4 um from the MIM, as capm.11 asks
place_device Cv sky130_fd_pr__cap_mim_m3_1 1.8 0.3 {w 7.5 l 7.5 nx 1 ny 1}
paint_rect metal4 0.1 5.3 2.4 5.8
via3_at 0.35 5.55
via2_at 0.35 5.55
port_label VDDV metal2 0 5.45 0.3 5.65
via2_at 10.91 5.07

box values 0 0 0 0

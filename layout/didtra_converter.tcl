# Converter: Q5 and its coupling, the switches, the mirror and the load bank
source [file join [file dirname [file normalize [info script]]] devices.tcl]

# MIRROR SIZES
set diode_count 15
set output_count 9
set mirror_width 1.5
set mirror_length 2

# LOAD ARRAY SIZES
set load_count 3
set fine_count 20
set unit_size 4
set array_columns 4

# COUPLING SIZES
set cg5_size 4.5
set cc_size 5.33

load didtra_converter
box values 0 0 0 0

# MIRROR ORDER
# Spread the output units evenly through the diode units, then split the
# sequence into a lower row and an upper row read backwards.
set total [expr {$diode_count + $output_count}]
set sequence {}
for {set index 0} {$index < $total} {incr index} {
    set before [expr {int(floor(($index + 0.5) * $output_count / double($total)))}]
    set after [expr {int(floor(($index + 1.5) * $output_count / double($total)))}]
    lappend sequence [expr {$after > $before ? "VL" : "MD"}]
}
set lower_count [expr {($total + 1) / 2}]
set rows [list [lrange $sequence 0 [expr {$lower_count - 1}]] \
               [lreverse [lrange $sequence $lower_count end]]]

# MIRROR GEOMETRY
# The lower row has its drains at the bottom, the upper row at the top; the
# sources of both face a p-tap strip between them.
set pitch [expr {$mirror_width + 0.27}]
set first_x [expr {1.4 + $mirror_width}]
set row_height [expr {$mirror_length + 0.57}]
set lower_y 1.15
set lower_top [expr {$lower_y + $row_height}]
set tap_y [expr {$lower_top + 0.44}]
set upper_y [expr {$lower_top + 0.88}]
set upper_top [expr {$upper_y + $row_height}]
set drain_y [list [expr {$lower_y + 0.145}] [expr {$upper_top - 0.145}]]
set gate_y [list [expr {$lower_y + 0.285 + $mirror_length / 2.0}] [expr {$upper_y + 0.285 + $mirror_length / 2.0}]]
set track_y [list [expr {$lower_y - 0.38}] [expr {$upper_top + 0.38}]]
set widest [expr {max([llength [lindex $rows 0]], [llength [lindex $rows 1]])}]
set last_x [expr {$first_x + ($widest - 1) * $pitch + $mirror_width}]
set gate_left [expr {$first_x - 0.275}]
set gate_right [expr {$last_x + 0.275}]
set dummy_left [expr {$first_x - 0.8 - $mirror_width}]
set dummy_right [expr {$last_x + 0.8}]
set array_rows [expr {($load_count + $fine_count + $array_columns - 1) / $array_columns}]
set unit_pitch [expr {$unit_size + 0.84}]
set array_x 0.3
set array_y 1.9
set array_right [expr {$array_x + 0.4 + $array_columns * $unit_pitch - 0.84}]
set array_top [expr {$array_y + 0.4 + $array_rows * $unit_pitch - 0.84}]
# Keep the outline that the cell's straps were drawn against, whatever the MIM on G5
set width [expr {max(28.56, $dummy_right + $mirror_width + 0.8, $array_right + 1.34 + $cg5_size + 1.4)}]

# VL rises to the switches at riser_x
set riser_x 13.0
foreach row $rows base [list $lower_y $upper_y] drain $drain_y gate $gate_y track $track_y {
    set x $first_x
    set vl_span [list [expr {$base == $lower_y ? 0 : $riser_x}] $riser_x]
    foreach kind $row {
        mos_column n $x $base $mirror_width [list c $mirror_length c]
        paint_rect metal1 [expr {$x + 0.1}] [expr {$drain - 0.145}] [expr {$x + $mirror_width - 0.1}] [expr {$drain + 0.145}]
        foreach offset {-0.3 0.3} {
            paint_rect mcon [expr {$x + $mirror_width / 2.0 + $offset - 0.085}] [expr {$drain - 0.085}] \
                [expr {$x + $mirror_width / 2.0 + $offset + 0.085}] [expr {$drain + 0.085}]
        }
        set middle [expr {$x + $mirror_width / 2.0}]
        if {$kind eq "VL"} {
            via1_at $middle $drain
            set vl_span [list [expr {min([lindex $vl_span 0], $middle)}] [expr {max([lindex $vl_span 1], $middle)}]]
        } else {
            paint_rect metal1 [expr {$middle - 0.1}] [expr {min($drain, $track)}] [expr {$middle + 0.1}] [expr {max($drain, $track)}]
        }
        set x [expr {$x + $pitch}]
    }
    paint_rect poly [expr {$gate_left - 0.165}] [expr {$gate - $mirror_length / 2.0}] [expr {$gate_right + 0.165}] [expr {$gate + $mirror_length / 2.0}]

    # Dummies, every terminal on VSS through li on the outer side
    foreach dummy [list $dummy_left $dummy_right] side {-1 1} {
        set spans [mos_column n $dummy $base $mirror_width [list c $mirror_length c]]
        set outer [expr {$side < 0 ? $dummy - 0.45 : $dummy + $mirror_width + 0.28}]
        set pad [expr {$side < 0 ? $dummy - 0.275 : $dummy + $mirror_width + 0.275}]
        paint_rect poly [expr {min($pad - 0.165, $dummy - 0.13)}] [expr {$gate - $mirror_length / 2.0}] \
            [expr {max($pad + 0.165, $dummy + $mirror_width + 0.13)}] [expr {$gate + $mirror_length / 2.0}]
        poly_contact $pad $gate
        foreach index {0 2} {
            set span [lindex $spans $index]
            paint_rect locali [expr {min($outer, $dummy)}] [expr {[lindex $span 0] - 0.08}] \
                [expr {max($outer + 0.17, $dummy + $mirror_width)}] [expr {[lindex $span 1] + 0.08}]
        }
        paint_rect locali $outer 0.215 [expr {$outer + 0.17}] [expr {$base + $row_height}]
    }

    # Gate contacts and the MD track
    foreach pad [list $gate_left $gate_right] {
        poly_contact $pad $gate
        mcon_at $pad $gate
    }
    paint_rect metal1 [expr {$gate_left - 0.145}] [expr {$track - 0.1}] [expr {$gate_right + 0.145}] [expr {$track + 0.1}]
    paint_rect metal2 [lindex $vl_span 0] [expr {$drain - 0.1}] [lindex $vl_span 1] [expr {$drain + 0.1}]
}
foreach pad [list $gate_left $gate_right] {
    paint_rect metal1 [expr {$pad - 0.145}] [lindex $track_y 0] [expr {$pad + 0.145}] [lindex $track_y 1]
}

# VSS
port_label VSS metal1 0 0 $width 0.48
tap_strip p 0.3 [expr {$width - 0.3}] 0.3
paint_rect psd [expr {$dummy_left - 0.45}] [expr {$tap_y - 0.17}] [expr {$dummy_right + $mirror_width + 0.45}] [expr {$tap_y + 0.17}]
paint_rect locali [expr {$dummy_left - 0.45}] [expr {$lower_top - 0.31}] [expr {$dummy_right + $mirror_width + 0.45}] [expr {$upper_y + 0.31}]
for {set x [expr {$dummy_left + 0.2}]} {$x < $dummy_right + $mirror_width} {set x [expr {$x + 0.72}]} {
    paint_rect psc [expr {$x - 0.085}] [expr {$tap_y - 0.085}] [expr {$x + 0.085}] [expr {$tap_y + 0.085}]
}

# VL leaves on the left from the lower row, which lies outside the array
port_label VL metal2 0 [expr {[lindex $drain_y 0] - 0.1}] 0.3 [expr {[lindex $drain_y 0] + 0.1}]

# LOAD ARRAY
# One bottom plate (VSS) under equal units; the load units (VL) take the
# middle of the lowest row and leave downwards, the fine units (BANK) join
# their neighbours on metal4 and leave to the right from the top row.
paint_rect metal3 $array_x $array_y $array_right $array_top

set order {}
for {set column 0} {$column < $array_columns} {incr column} {
    lappend order [list [expr {abs($column - ($array_columns - 1) / 2.0)}] $column]
}
set slots {}
for {set row 0} {$row < $array_rows} {incr row} {
    foreach entry [lsort -real -index 0 $order] {
        lappend slots [list $row [lindex $entry 1]]
    }
}
# Magic's own array command hides Tcl's, so the unit nets are kept in a dict
set unit_net [dict create]
set load_slots [lrange $slots 0 [expr {$load_count - 1}]]
foreach slot $slots index [lsearch -all $slots *] {
    if {$index < $load_count} {
        dict set unit_net $slot VL
    } elseif {$index < $load_count + $fine_count} {
        dict set unit_net $slot BANK
    }
}
foreach slot [dict keys $unit_net] {
    lassign $slot row column
    set x [expr {$array_x + 0.2 + $column * $unit_pitch}]
    set y [expr {$array_y + 0.2 + $row * $unit_pitch}]
    mim_unit $x $y $unit_size $unit_size
    set right [list $row [expr {$column + 1}]]
    set above [list [expr {$row + 1}] $column]
    if {[dict exists $unit_net $right] && [dict get $unit_net $right] eq [dict get $unit_net $slot]} {
        paint_rect metal4 [expr {$x + $unit_size - 0.2}] [expr {$y + $unit_size / 2.0 - 0.5}] \
            [expr {$x + $unit_pitch + 0.2}] [expr {$y + $unit_size / 2.0 + 0.5}]
    }
    if {[dict exists $unit_net $above] && [dict get $unit_net $above] eq [dict get $unit_net $slot]} {
        paint_rect metal4 [expr {$x + $unit_size / 2.0 - 0.5}] [expr {$y + $unit_size - 0.2}] \
            [expr {$x + $unit_size / 2.0 + 0.5}] [expr {$y + $unit_pitch + 0.2}]
    }
}

# Load exit and its via stack 1.4 um below the capm
set columns {}
foreach slot $load_slots {
    lappend columns [lindex $slot 1]
}
set load_x [expr {$array_x + 0.2 + ([tcl::mathfunc::min {*}$columns] + [tcl::mathfunc::max {*}$columns] + 1) * $unit_pitch / 2.0 - 0.42}]
paint_rect metal4 [expr {$load_x - 0.15}] 0.2 [expr {$load_x + 0.15}] [expr {$array_y + 0.2 + $unit_size / 2.0}]
via3_at $load_x 0.45
via2_at $load_x 0.45
paint_rect metal2 [expr {$load_x - 0.1}] 0.45 [expr {$load_x + 0.1}] [lindex $drain_y 0]

# Fine exit from the top row, rightmost column
set corner [list [expr {$array_rows - 1}] [expr {$array_columns - 1}]]
while {![dict exists $unit_net $corner] || [dict get $unit_net $corner] ne "BANK"} {
    lset corner 0 [expr {[lindex $corner 0] - 1}]
}
set bank_y [expr {$array_y + 0.2 + [lindex $corner 0] * $unit_pitch + $unit_size / 2.0}]
set bank_x [expr {$array_right + 1.39}]
paint_rect metal4 [expr {$array_right - 0.6}] [expr {$bank_y - 0.25}] [expr {$bank_x + 0.25}] [expr {$bank_y + 0.25}]
via3_at $bank_x $bank_y
via2_at $bank_x $bank_y

# Plate to the VSS rail through tabs below the array, clear of the load via stack
for {set x 2.0} {$x < $array_right - 0.5} {set x [expr {$x + 4.0}]} {
    if {abs($x - $load_x) < 1.2} {
        continue
    }
    paint_rect metal3 [expr {$x - 0.3}] 0.2 [expr {$x + 0.3}] $array_y
    via2_at $x 0.45
    via1_at $x 0.3
}

# CG5 AND CC
# CG5 (VDD below) sits low in the right column and Cc (X below) above it;
# both have G5 on top, joined on metal4, and a 0.8 um plate margin on the
# right for their bottom-plate vias.
set mim_x [expr {$array_right + 1.34}]
set cg5_y 2.1
set cc_y [expr {$cg5_y + $cg5_size + 1.54}]
paint_rect metal3 [expr {$mim_x - 0.2}] [expr {$cg5_y - 0.2}] [expr {$mim_x + $cg5_size + 0.8}] [expr {$cg5_y + $cg5_size + 0.2}]
mim_unit $mim_x $cg5_y $cg5_size $cg5_size
paint_rect metal3 [expr {$mim_x - 0.2}] [expr {$cc_y - 0.2}] [expr {$mim_x + $cc_size + 0.8}] [expr {$cc_y + $cc_size + 0.2}]
mim_unit $mim_x $cc_y $cc_size $cc_size
paint_rect metal4 [expr {$mim_x + 1.5}] [expr {$cg5_y + $cg5_size - 0.3}] [expr {$mim_x + 3.5}] [expr {$cc_y + 0.3}]
set q5_x 21.0
set g5_x [expr {$q5_x + 2.485}]
set g5_y [expr {$cc_y + $cc_size + 1.59}]
paint_rect metal4 [expr {$g5_x - 0.25}] [expr {$cc_y + $cc_size - 0.3}] [expr {$g5_x + 0.25}] [expr {$g5_y + 0.25}]
via3_at $g5_x $g5_y
via2_at $g5_x $g5_y
set vdd_via_x [expr {$mim_x + $cg5_size + 0.45}]
set x_via_x [expr {$mim_x + $cc_size + 0.45}]
foreach y [list [expr {$cg5_y + 1.0}] [expr {$cg5_y + $cg5_size / 2.0}] [expr {$cg5_y + $cg5_size - 1.0}]] {
    via2_at $vdd_via_x $y
}
foreach y [list [expr {$cc_y + 1.0}] [expr {$cc_y + $cc_size / 2.0}] [expr {$cc_y + $cc_size - 1.0}]] {
    via2_at $x_via_x $y
}

# SWITCH ROWS
# Every switch is its own diffusion with its gate contact at the left end;
# the nfets face the pfets across four metal1 tracks (G5, D5, VL, BANK),
# which their contacts reach on li.
set height [expr {max(25.8, $array_top + 0.14)}]
set tap_row [expr {$upper_top + 0.79}]
set n_y [expr {$tap_row + 0.44}]
set p_y [expr {$n_y + 3.55}]
set ntap_y [expr {$p_y + 2.5}]
set tracks [dict create G5 [expr {$n_y + 1.3}] D5 [expr {$n_y + 1.75}] VL [expr {$n_y + 2.2}] BANK [expr {$n_y + 2.65}]]
tap_strip p 0.15 [expr {$dummy_right + $mirror_width + 0.45}] $tap_row 0
foreach outer [list [expr {$dummy_left - 0.45}] [expr {$dummy_right + $mirror_width + 0.28}]] {
    paint_rect locali $outer $upper_top [expr {$outer + 0.17}] $tap_row
}

set bank_n [side_fet n 14.6 $n_y 0.42 0.15 1]
set mirror_reset [side_fet n 16.8 $n_y 0.42 0.15 1]
set drain_switch [side_fet n 18.3 $n_y 0.42 0.15 1]
set zero_n [side_fet n 20.0 $n_y 0.42 0.15 1]
set reset_switch [side_fet n 21.5 $n_y 0.42 4 1]
set bank_hold [side_fet p 14.6 $p_y 0.42 0.5 -1]
set bank_p [side_fet p 16.3 $p_y 0.42 0.3 -1]
set vl_hold [side_fet p 17.8 $p_y 0.42 0.5 -1]
set zero_p [side_fet p 19.5 $p_y 0.42 0.3 -1]
set hold [side_fet p 25.6 $p_y 0.42 0.25 -1]

# Q5 in four fingers of 2 um, gates joined below, its contact under the G5 via stack
set q5 [mos_row p $q5_x $p_y 2.0 {c 0.5 c 0.5 c 0.5 c 0.5 c}]
set q5_pad [list $g5_x [expr {$p_y - 0.405}]]
foreach index {1 3 5 7} {
    set span [lindex $q5 $index]
    paint_rect poly [lindex $span 0] [expr {$p_y - 0.54}] [lindex $span 1] $p_y
}
paint_rect poly [lindex [lindex $q5 1] 0] [expr {$p_y - 0.54}] [lindex [lindex $q5 7] 1] [expr {$p_y - 0.27}]
poly_contact {*}$q5_pad

paint_rect nwell 14.42 [expr {$p_y - 0.18}] 26.6 [expr {$ntap_y + 0.35}]
tap_strip n 14.8 26.3 $ntap_y

# Contacts to the tracks
set up [list [lindex $bank_n 0] BANK [lindex $bank_n 1] VL [lindex $drain_switch 0] D5 \
    [lindex $zero_n 0] G5 [lindex $zero_n 1] D5 [lindex $reset_switch 0] G5]
foreach {x net} $up {
    paint_rect locali [expr {$x - 0.085}] [expr {$n_y + 0.42}] [expr {$x + 0.085}] [expr {[dict get $tracks $net] + 0.085}]
    mcon_at $x [dict get $tracks $net]
}
set down [list [lindex $bank_hold 0] BANK [lindex $bank_p 0] VL [lindex $bank_p 1] BANK \
    [lindex $vl_hold 1] VL [lindex $zero_p 0] G5 \
    [center [lindex $q5 0]] D5 [center [lindex $q5 4]] D5 [center [lindex $q5 8]] D5]
foreach {x net} $down {
    paint_rect locali [expr {$x - 0.085}] [expr {[dict get $tracks $net] - 0.085}] [expr {$x + 0.085}] $p_y
    mcon_at $x [dict get $tracks $net]
}
mcon_at {*}$q5_pad
via1_at {*}$q5_pad

# MZEROP's D5 joins MZERON's on li, whose mcon it would crowd
set x [lindex $zero_p 1]
set y [dict get $tracks D5]
paint_rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] $p_y
paint_rect locali [expr {$x - 0.085}] [expr {$y - 0.085}] [lindex $zero_n 1] [expr {$y + 0.085}]
foreach {net x1 x2} [list G5 19.1 [expr {$g5_x + 0.16}] D5 18.3 24.4 VL 12.84 18.7 BANK 14.5 [expr {$bank_x + 0.16}]] {
    paint_rect metal1 $x1 [expr {[dict get $tracks $net] - 0.1}] $x2 [expr {[dict get $tracks $net] + 0.1}]
}

# VSS, MD and VDD contacts of the switches
foreach x [list [lindex $mirror_reset 1] [lindex $reset_switch 1]] {
    paint_rect locali [expr {$x - 0.085}] $tap_row [expr {$x + 0.085}] $n_y
}
foreach x [list [lindex $mirror_reset 0] [lindex $drain_switch 1]] {
    mcon_at $x [expr {$n_y + 0.21}]
    paint_rect metal1 [expr {$x - 0.1}] [lindex $track_y 1] [expr {$x + 0.1}] [expr {$n_y + 0.21}]
}
foreach x [list [lindex $bank_hold 1] [lindex $vl_hold 0] [center [lindex $q5 2]] [center [lindex $q5 6]]] {
    paint_rect locali [expr {$x - 0.085}] [expr {$p_y + 0.42}] [expr {$x + 0.085}] $ntap_y
}

# Nets arriving on metal2
paint_rect metal2 [expr {$riser_x - 0.1}] [lindex $drain_y 0] [expr {$riser_x + 0.1}] [dict get $tracks VL]
via1_at $riser_x [dict get $tracks VL]
paint_rect metal2 [expr {$g5_x - 0.1}] [dict get $tracks G5] [expr {$g5_x + 0.1}] [expr {max($g5_y, [lindex $q5_pad 1])}]
via1_at $g5_x [dict get $tracks G5]
paint_rect metal2 [expr {$bank_x - 0.1}] [dict get $tracks BANK] [expr {$bank_x + 0.1}] $bank_y
via1_at $bank_x [dict get $tracks BANK]
set x [lindex $hold 1]
mcon_at $x [expr {$p_y + 0.21}]
via1_at $x [expr {$p_y + 0.21}]
paint_rect metal2 [expr {$x - 0.16}] [expr {min($cc_y + 0.815, $p_y + 0.05)}] [expr {$x_via_x + 0.185}] [expr {max($cc_y + $cc_size - 0.815, $p_y + 0.37)}]

# VDD
paint_rect metal1 14.8 [expr {$ntap_y - 0.145}] [expr {$width - 0.2}] [expr {$ntap_y + 0.145}]
port_label VDD metal1 0 [expr {$height - 0.5}] $width $height
paint_rect metal2 [expr {$vdd_via_x - 0.185}] [expr {$cg5_y + 1.0 - 0.185}] [expr {$width - 0.2}] [expr {$cg5_y + $cg5_size - 1.0 + 0.185}]
paint_rect metal2 [expr {$width - 0.4}] [expr {$cg5_y + 1.0 - 0.185}] [expr {$width - 0.2}] [expr {$height - 0.25}]
via1_at [expr {$width - 0.36}] $ntap_y
via1_at [expr {$width - 0.36}] [expr {$height - 0.25}]

# INPUT PORTS ON THE TOP EDGE
set x [lindex $hold 0]
mcon_at $x [expr {$p_y + 0.21}]
via1_at $x [expr {$p_y + 0.21}]
set inputs [list FINE [lindex $bank_n 2] FINE [lindex $bank_hold 2] PRE [lindex $mirror_reset 2] \
    DRAIN [lindex $drain_switch 2] ZERO [lindex $zero_n 2] RESET [lindex $reset_switch 2] \
    FINE_B [lindex $bank_p 2] PRE_B [lindex $vl_hold 2] ZERO_B [lindex $zero_p 2] FREEZE [lindex $hold 2] \
    N4 [list $x [expr {$p_y + 0.21}]]]
foreach {name pad} $inputs {
    lassign $pad x y
    if {$name ne "N4"} {
        mcon_at $x $y
        via1_at $x $y
    }
    paint_rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $height
}
set labelled {}
foreach {name pad} $inputs {
    if {$name in $labelled} {
        continue
    }
    lappend labelled $name
    set x [lindex $pad 0]
    port_label $name metal2 [expr {$x - 0.1}] [expr {$height - 0.3}] [expr {$x + 0.1}] $height
}

box values 0 0 0 0

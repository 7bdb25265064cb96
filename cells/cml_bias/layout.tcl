set cell cml_bias

source cells/common.tcl
addpath build/devices
drc off
snap internal
load $cell -silent

# frame
set width 13.44
set height 45.36

# wires, extended past the end vias for the endcap rules
proc m2_track {y x1 x2} {
    paint_box metal2 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.1}]
}

# a row of count vias across x, for the paths that carry the follower's current
proc via_row {layer x y count} {
    for {set i 0} {$i < $count} {incr i} {
        via $layer [expr {$x + ($i - ($count - 1) / 2.0) * 0.42}] $y
    }
}

proc m3_line {x y1 y2 {count 1}} {
    set half [expr {0.1 + ($count - 1) * 0.21}]
    paint_box metal3 [expr {$x - $half}] [expr {min($y1, $y2) - 0.145}] [expr {$x + $half}] [expr {max($y1, $y2) + 0.145}]
}

proc m3_track {y x1 x2} {
    paint_box metal3 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.1}]
}

# metal3 landing on a metal1 bar
proc bar_stack {x ybar {count 1}} {
    via_row via1 $x $ybar $count
    via_row via2 $x $ybar $count
    set half [expr {0.38 + ($count - 1) * 0.21}]
    paint_box metal2 [expr {$x - $half}] [expr {$ybar - 0.1}] [expr {$x + $half}] [expr {$ybar + 0.1}]
}

proc place {cell x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $cell child 0 0
}

# terminal heights, relative to an emitter centre
set bar_c 1.13
set bar_b -1.14

# npn13G2 substrate ring, relative to the first emitter centre
set ring_left -3.15
set ring_low -3.13
set ring_high 3.58
set nx1_right 3.15
set nx2_right 5.00
set pitch 7.11

# resistors stand upright with their tops level; a head's contacts are
# centred 0.28 outside the body
set body_low 0.68
set body_high [expr {$body_low + 44.0}]
set head 0.28
set rr_x 10.0
set rp_x 11.8
set rr_centre [expr {$rr_x + 0.5}]
set rp_centre [expr {$rp_x + 0.25}]
set nre_y [expr {$body_low - $head}]
set vss_y [expr {$body_high + $head}]
set rp_low [expr {$body_high - 26.0}]
set rp_head_y [expr {$rp_low - $head}]

place zv_rppd_w1_l44 $rr_x $body_low
place zv_rppd_w0p5_l26 $rp_x $rp_low

# transistor column, the reference at the bottom with its base level
# with the pull-down's head
set cx 3.67
set y_r [expr {$rp_head_y - $bar_b}]
set y_c [expr {$y_r + $pitch}]
set y_h [expr {$y_c + $pitch}]
set y_d [expr {$y_h + $pitch}]

place npn13G2 $cx $y_r
place npn13G2 $cx $y_c
place zv_npn13g2_nx2 $cx $y_h
place zv_npn13g2_nx2 $cx $y_d

# substrate rings joined, ties along the top side of the top ring
set ring_x1 [expr {$cx + $ring_left}]
set narrow_x2 [expr {$cx + $nx1_right}]
set wide_x2 [expr {$cx + $nx2_right}]
foreach y [list $y_r $y_c] {
    paint_box psd $ring_x1 [expr {$y + $ring_high}] $narrow_x2 [expr {$y + $pitch + $ring_low}]
}
paint_box psd $ring_x1 [expr {$y_h + $ring_high}] $wide_x2 [expr {$y_d + $ring_low}]

# the ties stay inside the ring, where the kit cell's pSD gives the
# enclosure that npnG2.c asks of a substrate tie
set tie [expr {$y_d + $ring_high}]
paint_box psc [expr {$ring_x1 + 0.1}] [expr {$tie - 0.4}] [expr {$wide_x2 - 0.1}] [expr {$tie - 0.1}]
paint_box metal1 $ring_x1 [expr {$tie - 0.45}] $wide_x2 [expr {$vss_y + 0.15}]

# VSS bus over the ties and both resistor tops
paint_box metal1 $ring_x1 [expr {$vss_y - 0.15}] [expr {$rp_x + 0.48}] [expr {$vss_y + 0.15}]
foreach x [list 2.0 6.0 $rr_centre $rp_centre] {
    stack_to_m4 $x $vss_y
}

# QC base and collector together, out to the IREF pin
set x_iref [expr {$cx + 0.6}]
bar_stack $x_iref [expr {$y_c + $bar_c}]
bar_stack $x_iref [expr {$y_c + $bar_b}]
m3_line $x_iref [expr {$y_c + $bar_b}] [expr {$y_c + $bar_c}]
m3_track [expr {$y_c + $bar_c}] [expr {$edge_margin + 0.145}] $x_iref

# QH base straight down onto the QC collector
paint_box metal1 [expr {$cx - 0.15}] [expr {$y_c + $bar_c}] [expr {$cx + 0.15}] [expr {$y_h + $bar_b}]

# QC emitter onto the QR collector
set x_nr [expr {$cx - 0.6}]
via via2 $x_nr $y_c
m3_line $x_nr $y_c [expr {$y_r + $bar_c}]
bar_stack $x_nr [expr {$y_r + $bar_c}]

# QD emitter onto the QH collector
set x_nh [expr {$cx + 0.75}]
via_row via2 $x_nh $y_d 2
m3_line $x_nh $y_d [expr {$y_h + $bar_c}] 2
bar_stack $x_nh [expr {$y_h + $bar_c}] 2

# QR emitter down to the head of RR
via via2 $rr_centre $y_r
m2_track $y_r [expr {$cx + 0.8}] $rr_centre
m3_line $rr_centre $y_r $nre_y
via via1 $rr_centre $nre_y
via via2 $rr_centre $nre_y
paint_box metal2 [expr {$rr_centre - 0.38}] [expr {$nre_y - 0.1}] [expr {$rr_centre + 0.38}] [expr {$nre_y + 0.1}]

# VBIAS: QR base, RP head and QH emitter onto the spine at the right edge
set x_spine [expr {$width - $edge_margin - 0.3}]
via via1 [expr {$cx + 0.6}] $rp_head_y
via via1 $rp_centre $rp_head_y
paint_box metal2 [expr {$cx + 0.455}] [expr {$rp_head_y - 0.1}] [expr {$x_spine + 0.145}] [expr {$rp_head_y + 0.1}]
via via2 $x_spine $rp_head_y
paint_box metal2 [expr {$cx + 2.6}] [expr {$y_h - 0.36}] [expr {$x_spine + 0.145}] [expr {$y_h + 0.36}]
via via2 $x_spine [expr {$y_h - 0.21}]
via via2 $x_spine [expr {$y_h + 0.21}]

# QD base and collector to the VCC strap
set x_vcc [expr {$cx + 2.35}]
bar_stack $x_vcc [expr {$y_d + $bar_b}] 2
bar_stack $x_vcc [expr {$y_d + $bar_c}] 2
m3_line $x_vcc [expr {$y_d + $bar_b}] [expr {$y_d + $bar_c}] 2
via_row via3 $x_vcc [expr {$y_d + $bar_c}] 2

# supply straps
set vcc_low [expr {$y_d + $bar_c - 0.8}]
set vcc_high [expr {$y_d + $bar_c + 0.8}]
set vss_low [expr {$vss_y - 1.2}]
set vss_high [expr {$vss_y + 0.28}]

# ports

set iref_y [expr {$y_c + $bar_c}]
track_pin IREF metal3 $edge_margin [expr {$edge_margin + $pin_length}] $iref_y 58
pin VBIAS metal3 [expr {$width - $edge_margin - 0.6}] [expr {$rp_head_y - 0.145}] [expr {$width - $edge_margin}] [expr {$y_h + 0.36}] signal output
pin VCC metal4 0 $vcc_low $width $vcc_high power inout
pin VSS metal4 0 $vss_low $width $vss_high ground inout

save_cell $cell $width $height
quit -noprompt

set cell cml_dff_di_1

source cells/common.tcl
addpath build/devices
drc off
snap internal
load $cell -silent

# frame
set width 54.24
set height 37.80
set left 0.32
set master_upper 31.91
set slave_upper [expr {$height - $master_upper}]
set row_pitch 7.11
set lower [expr {-$row_pitch}]

# band-local coordinates: x from the row start, y from the upper row
# centre, positive towards the band's own VCC edge
proc gx {band x} {
    return [expr {$::left + $x}]
}

proc gy {band y} {
    if {$band eq "m"} {
        return [expr {$::master_upper + $y}]
    }
    return [expr {$::slave_upper - $y}]
}

proc paint_local {band layer x1 y1 x2 y2} {
    paint_box $layer [gx $band $x1] [gy $band $y1] [gx $band $x2] [gy $band $y2]
}

proc via_local {band layer x y} {
    via $layer [gx $band $x] [gy $band $y]
}

# wires, extended past the end vias for the endcap rules
proc m2_track {band y x1 x2} {
    set xa [expr {min($x1, $x2) - 0.145}]
    set xb [expr {max($x1, $x2) + 0.145}]
    paint_local $band metal2 $xa [expr {$y - 0.1}] $xb [expr {$y + 0.1}]
}

proc m3_line {band x y1 y2} {
    set ya [expr {min($y1, $y2) - 0.145}]
    set yb [expr {max($y1, $y2) + 0.145}]
    paint_local $band metal3 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
}

proc m1_stub {band x y1 y2} {
    set ya [expr {min($y1, $y2) - 0.145}]
    set yb [expr {max($y1, $y2) + 0.145}]
    paint_local $band metal1 [expr {$x - 0.15}] $ya [expr {$x + 0.15}] $yb
}

# terminal heights, relative to an emitter centre
set bar_c 1.13
set bar_b -1.14

# bar up or down to a metal2 track; the stub stops at the bar's centre
proc bar_to_track {band x ybar ytrack} {
    if {$ytrack > $ybar} {
        paint_local $band metal1 [expr {$x - 0.15}] $ybar [expr {$x + 0.15}] [expr {$ytrack + 0.145}]
    } else {
        paint_local $band metal1 [expr {$x - 0.15}] [expr {$ytrack - 0.145}] [expr {$x + 0.15}] $ybar
    }
    via_local $band via1 $x $ytrack
}

# metal3 landing on a metal1 bar
proc bar_stack {band x ybar} {
    via_local $band via1 $x $ybar
    via_local $band via2 $x $ybar
    paint_local $band metal2 [expr {$x - 0.38}] [expr {$ybar - 0.1}] [expr {$x + 0.38}] [expr {$ybar + 0.1}]
}

# metal3 landing on a metal2 emitter
proc emitter_via {band x ycentre} {
    via_local $band via2 $x $ycentre
}

proc place {band cell x y} {
    box [um [gx $band $x]] [um [gy $band $y]] [um [gx $band $x]] [um [gy $band $y]]
    if {$band eq "m"} {
        getcell $cell child 0 0
    } else {
        getcell $cell v child 0 0
    }
}

# resistors lie along x, origin at the left end of the body; the body
# spans y from top - w to top
proc place_resistor {cell x top} {
    box [um $x] [um $top] [um $x] [um $top]
    getcell $cell 90 child 0 0
}

# pitches of the npn13G2 footprints
set nx1_width 6.70
set ring_low -3.13
set ring_high 3.58

# upper row slots and lower row positions (emitter centres)
set slots {}
for {set i 0} {$i < 8} {incr i} {
    lappend slots [expr {3.35 + $nx1_width * $i}]
}
set lower_x {3.35 10.05 16.75 23.45 30.15 36.85 45.40}
set lower_cells {npn13G2 npn13G2 npn13G2 npn13G2 npn13G2 zv_npn13g2_nx2 zv_npn13g2_nx2}
set upper_boundaries {6.7 13.4 20.1 26.8 33.5 40.2 46.9}
set lower_boundaries {6.7 13.4 20.1 26.8 33.5 42.05}
set row_end_lower 50.6

# channel tracks
set track_t {1.55 2.18 2.81 3.44}
set track_i {-1.60 -2.30 -2.86 -3.42 -3.98 -4.54}
set track_b_bar [expr {$lower + $bar_b}]
set track_b {}
foreach offset {-1.60 -2.30} {
    lappend track_b [expr {$lower + $offset}]
}

# one latch: transistor rows, substrate ties and the routing that both
# latches share
proc latch {band} {
    global slots lower_x lower_cells lower nx1_width ring_low ring_high
    global upper_boundaries lower_boundaries row_end_lower
    global bar_c bar_b track_i track_b track_b_bar

    foreach x $slots {
        place $band npn13G2 $x 0
    }
    foreach x $lower_x cell $lower_cells {
        place $band $cell $x $lower
    }

    # substrate ring mesh
    foreach b $upper_boundaries {
        paint_local $band psd [expr {$b - 0.2}] $ring_low [expr {$b + 0.2}] $ring_high
    }
    foreach b $lower_boundaries {
        paint_local $band psd [expr {$b - 0.2}] [expr {$lower + $ring_low}] [expr {$b + 0.2}] [expr {$lower + $ring_high}]
    }
    paint_local $band psd 0.2 [expr {$ring_low - 0.4}] [expr {$row_end_lower - 0.2}] $ring_low

    # tie row and VSS bus under the lower row
    set tie [expr {$lower + $ring_low}]
    paint_local $band psc 0.3 [expr {$tie + 0.1}] [expr {$row_end_lower - 0.3}] [expr {$tie + 0.4}]
    paint_local $band metal1 0.2 [expr {$tie - 0.37}] [expr {$row_end_lower - 0.2}] [expr {$tie + 0.4}]

    # pair emitters joined in metal2
    foreach {a b} {0 1 2 3 4 5 6 7} {
        set xa [lindex $slots $a]
        set xb [lindex $slots $b]
        paint_local $band metal2 [expr {$xa + 0.8}] -0.785 [expr {$xb - 0.8}] 0.77
    }
    foreach {a b} {1 2 3 4} {
        set xa [lindex $lower_x $a]
        set xb [lindex $lower_x $b]
        paint_local $band metal2 [expr {$xa + 0.8}] [expr {$lower - 0.785}] [expr {$xb - 0.8}] [expr {$lower + 0.77}]
    }

    # upper pairs straight down onto their clock collectors
    foreach x {10.3 16.2} {
        emitter_via $band $x 0
        m3_line $band $x 0 [expr {$lower + $bar_c}]
        bar_stack $band $x [expr {$lower + $bar_c}]
    }

    # emitters over a track onto a lower collector: the upper pairs onto
    # their clock collectors, then the clock pairs onto the tail collectors
    foreach {track x_emitter y_emitter x_collector} [list \
            2 33.5 0 23.9  3 46.9 0 30.6  4 13.4 $lower 38.0  5 26.8 $lower 46.5] {
        set yt [lindex $track_i $track]
        emitter_via $band $x_emitter $y_emitter
        m3_line $band $x_emitter $y_emitter $yt
        via_local $band via2 $x_emitter $yt
        m2_track $band $yt $x_emitter $x_collector
        bar_to_track $band $x_collector [expr {$lower + $bar_c}] $yt
    }

    # clock bases, CKL_N on the first track and CKL on the second in both
    # latches
    set ya [lindex $track_b 0]
    set yb [lindex $track_b 1]
    foreach x {10.05 23.45} {
        bar_to_track $band $x [expr {$lower + $bar_b}] $ya
    }
    foreach x {16.75 30.15} {
        bar_to_track $band $x [expr {$lower + $bar_b}] $yb
    }

    # tail bases, extended to the VBIAS pin at the right edge
    foreach x {38.0 46.5} {
        via_local $band via1 $x $track_b_bar
    }
    set x_spine [expr {$::width - $::left - $::edge_margin - 0.15}]
    paint_local $band metal2 37.855 [expr {$track_b_bar - 0.1}] [expr {$x_spine + 0.145}] [expr {$track_b_bar + 0.1}]
    via_local $band via2 $x_spine $track_b_bar
}

latch m
latch s

# follower emitters, clock tracks and follower loads
set ya [lindex $track_b 0]
set yb [lindex $track_b 1]
m2_track m $ya 3.9 23.45
m2_track m $yb 2.6 30.15
m2_track s $ya 3.9 23.45
m2_track s $yb 2.6 30.15

# each follower's emitter rises on metal3 to its clock track in both latches
foreach {band x track} [list m 2.6 $yb s 3.9 $ya] {
    emitter_via $band $x $lower
    via_local m via2 $x $track
    via_local s via2 $x $track
    set ends [list [gy $band $lower] [gy m $track] [gy s $track]]
    paint_box metal3 [expr {[gx m $x] - 0.1}] [expr {[tcl::mathfunc::min {*}$ends] - 0.145}] \
        [expr {[gx m $x] + 0.1}] [expr {[tcl::mathfunc::max {*}$ends] + 0.145}]
}

# middle resistor rows
set row_m 20.42
set row_s [expr {$height - $row_m}]

proc resistor_pair_row {centre re_head} {
    global left
    set top1 [expr {$centre + 0.5}]
    set top05 [expr {$centre + 0.25}]
    set x_re [expr {$left + $re_head + 0.28}]
    place_resistor zv_rppd_w0p5_l22 $x_re $top05
    set x_a [expr {$left + 36.3 + 0.28}]
    place_resistor zv_rppd_w1_l3p6 $x_a $top1
    set x_b [expr {$left + 45.0 + 0.28}]
    place_resistor zv_rppd_w1_l3p6 $x_b $top1
    return [list [expr {$x_re - 0.28}] [expr {$x_re + 22.28}] [expr {$x_a - 0.28}] [expr {$x_a + 3.88}] [expr {$x_b - 0.28}] [expr {$x_b + 3.88}]]
}

foreach band {m s} centre [list $row_m $row_s] re_head {2.6 3.9} {
    lassign [resistor_pair_row $centre $re_head] re_sig re_vss a_sig a_vss b_sig b_vss
    head_stack $re_sig $centre
    head_stack $a_sig $centre
    head_stack $b_sig $centre
    set bus [gy $band [expr {$lower + $ring_low}]]
    foreach x [list $re_vss $a_vss $b_vss] {
        paint_box metal1 [expr {$x - 0.15}] $centre [expr {$x + 0.15}] $bus
    }
    foreach x {36.3 45.0} {
        emitter_via $band $x $lower
        set yl [gy $band $lower]
        paint_box metal3 [expr {[gx $band $x] - 0.1}] [expr {min($yl, $centre) - 0.145}] [expr {[gx $band $x] + 0.1}] [expr {max($yl, $centre) + 0.145}]
    }
    foreach x {8.0 12.0 20.5 29.0 33.0 41.5 47.5} {
        stack_to_m4 [gx $band $x] [gy $band [expr {$lower + $ring_low - 0.135}]]
    }
}

# collector nets above each upper row: track, collector slots, the
# boundary that carries its load resistor, and the end of the track. The
# storage pairs are turned so that no two redundant nodes of the same
# polarity (MA and MB, Q and SB) have neighbouring collectors; the
# complementary nets sit on the inner pair of tracks.
set collector_nets {
    m MB   0 {3 5} 26.8 {}
    m MA   1 {1 7} 13.4 {}
    m MA_N 2 {0 6} 6.7  {}
    m MB_N 3 {2 4} 20.1 {}
    s SB   0 {1 7} 13.4 {}
    s Q    1 {3 5} 20.1 edge
    s Q_N  2 {2 4} 26.8 edge
    s SB_N 3 {0 6} 6.7  {}
}

# storage bases (and, from the master, the slave's data bases) hang off
# the collector tracks
set base_lines {
    m MA   17.25
    m MA_N 23.95
    m MB   44.05
    m MB_N 50.75
    s Q    2.85
    s Q_N  9.55
    s SB   29.65
    s SB_N 36.35
}

set load_top_m [expr {$master_upper + 3.78 + 0.31 + 1.2}]
set load_top_s [expr {$height - $load_top_m + 1.0}]

foreach {band net track collector_slots boundary end} $collector_nets {
    set y [lindex $track_t $track]
    set track_of($band,$net) $y
    set xs [list $boundary]
    foreach slot $collector_slots {
        set x [lindex $slots $slot]
        bar_to_track $band $x $bar_c $y
        lappend xs $x
    }
    foreach {line_band line_net x} $base_lines {
        if {$line_band eq $band && $line_net eq $net} {
            lappend xs $x
        }
    }
    set x1 [tcl::mathfunc::min {*}$xs]
    set x2 [tcl::mathfunc::max {*}$xs]
    if {$end eq "edge"} {
        paint_local $band metal2 [expr {$x1 - 0.145}] [expr {$y - 0.1}] [expr {53.76 + $pin_length / 2 - $left}] [expr {$y + 0.1}]
    } else {
        m2_track $band $y $x1 $x2
    }

    # load resistor: net head on the slot boundary, VCC head to the strap
    set top [expr {$band eq "m" ? $load_top_m : $load_top_s}]
    set x [expr {[gx $band $boundary] + 0.28}]
    place_resistor zv_rppd_w1_l2p05 $x $top
    set head [expr {$top - 0.5}]
    set local_head [expr {$band eq "m" ? $head - $master_upper : $slave_upper - $head}]
    m1_stub $band $boundary $local_head $y
    via_local $band via1 $boundary $y
    stack_to_m4 [expr {$x + 2.05 + 0.28}] $head
}

foreach {band net x} $base_lines {
    set y $track_of($band,$net)
    via_local $band via2 $x $y
    bar_stack $band $x $bar_b
    if {$band eq "s"} {
        m3_line s $x $y $bar_b
    } else {
        # master lines run on to the slave's data bases
        bar_stack s $x $bar_b
        paint_box metal3 [expr {[gx m $x] - 0.1}] [expr {[gy s $bar_b] - 0.145}] [expr {[gx m $x] + 0.1}] [expr {[gy m $y] + 0.145}]
    }
}

# data inputs
set yd [lindex $track_i 0]
set ydn [lindex $track_i 1]
bar_to_track m [lindex $slots 0] $bar_b $yd
bar_to_track m [lindex $slots 4] $bar_b $yd
bar_to_track m [lindex $slots 1] $bar_b $ydn
bar_to_track m [lindex $slots 5] $bar_b $ydn
paint_local m metal2 [expr {$edge_margin - $left}] [expr {$yd - 0.1}] [expr {[lindex $slots 4] + 0.145}] [expr {$yd + 0.1}]
paint_local m metal2 [expr {$edge_margin - $left}] [expr {$ydn - 0.1}] [expr {[lindex $slots 5] + 0.145}] [expr {$ydn + 0.1}]

# clock inputs on the follower bases
foreach band {m s} {
    via_local $band via1 3.0 $track_b_bar
    paint_local $band metal2 [expr {$edge_margin - $left}] [expr {$track_b_bar - 0.1}] 3.145 [expr {$track_b_bar + 0.1}]
}

# follower collectors from the VCC straps
foreach band {m s} {
    set strap_y [expr {$band eq "m" ? $load_top_m - 0.5 : $load_top_s - 0.5}]
    set x [gx $band 4.0]
    via via3 $x $strap_y
    bar_stack $band 4.0 [expr {$lower + $bar_c}]
    set yc [gy $band [expr {$lower + $bar_c}]]
    paint_box metal3 [expr {$x - 0.1}] [expr {min($yc, $strap_y) - 0.145}] [expr {$x + 0.1}] [expr {max($yc, $strap_y) + 0.145}]
}

# VCC spines joining the two straps
foreach x {6.0 52.5} {
    set xg [gx m $x]
    via via3 $xg [expr {$load_top_m - 0.5}]
    via via3 $xg [expr {$load_top_s - 0.5}]
    paint_box metal3 [expr {$xg - 0.1}] [expr {$load_top_s - 0.645}] [expr {$xg + 0.1}] [expr {$load_top_m - 0.355}]
}

# supply straps
set vss_top [gy m [expr {$lower + $ring_low + 0.5}]]
set vss_bottom [expr {$height - $vss_top}]
set vcc_low [expr {$load_top_m - 1.4}]
set vcc_high [expr {$load_top_m + 0.2}]
paint_box metal4 0 $vcc_low $width $vcc_high
paint_box metal4 0 [expr {$height - $vcc_high}] $width [expr {$height - $vcc_low}]
paint_box metal4 0 $vss_bottom $width $vss_top

# ports

# left pins centred on the Metal2 track at 0.42, right ones on the track at 53.76;
# neighbouring pins are two Metal3 tracks apart
proc edge_pin {name band y track side {class input}} {
    if {$side eq "left"} {
        set x0 $::edge_margin
    } else {
        set x0 [expr {53.76 - $::pin_length / 2}]
    }
    track_pin $name metal2 $x0 [expr {$x0 + $::pin_length}] [gy $band $y] $track signal $class
}

edge_pin D m $yd 63 left
edge_pin D_N m $ydn 61 left
edge_pin CK m $track_b_bar 49 left
edge_pin CK_N s $track_b_bar 29 left
edge_pin Q s $track_of(s,Q) 8 right output
edge_pin Q_N s $track_of(s,Q_N) 6 right output
pin VCC metal4 0 $vcc_low $width $vcc_high power inout
pin VSS metal4 0 $vss_bottom $width $vss_top ground inout
# VBIAS spine at the right edge, joining both latches' tail bases
pin VBIAS metal3 [expr {$width - $edge_margin - 0.3}] [expr {[gy s $track_b_bar] - 0.145}] [expr {$width - $edge_margin}] [expr {[gy m $track_b_bar] + 0.145}]
pin VCC metal4 0 [expr {$height - $vcc_high}] $width [expr {$height - $vcc_low}] power inout

save_cell $cell $width $height
quit -noprompt

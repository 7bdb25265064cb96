set cell cml_dff_gfc_1

source cells/common.tcl
addpath build/devices
drc off
snap internal
load $cell -silent

# frame, with the rows and straps of cml_dff_di_1
set width 101.76
set height 37.80
set left 0.32
set master_upper 31.91
set slave_upper [expr {$height - $master_upper}]
set lower -7.11

# band-local coordinates: x from the row start, y from the upper row
# centre, positive towards the band's own VCC edge
proc gx {x} {
    return [expr {$::left + $x}]
}

proc gy {band y} {
    if {$band eq "m"} {
        return [expr {$::master_upper + $y}]
    }
    return [expr {$::slave_upper - $y}]
}

proc paint_local {band layer x1 y1 x2 y2} {
    paint_box $layer [gx $x1] [gy $band $y1] [gx $x2] [gy $band $y2]
}

proc via_local {band layer x y} {
    via $layer [gx $x] [gy $band $y]
}

# wires, extended past the end vias for the endcap rules
proc m2_track {band y x1 x2} {
    set xa [expr {min($x1, $x2) - 0.145}]
    set xb [expr {max($x1, $x2) + 0.145}]
    paint_local $band metal2 $xa [expr {$y - 0.1}] $xb [expr {$y + 0.1}]
}

proc m3_global {x y1 y2} {
    set ya [expr {min($y1, $y2) - 0.145}]
    set yb [expr {max($y1, $y2) + 0.145}]
    paint_box metal3 [expr {$x - 0.1}] $ya [expr {$x + 0.1}] $yb
}

proc m3_line {band x y1 y2} {
    m3_global [gx $x] [gy $band $y1] [gy $band $y2]
}

proc m2_global {y x1 x2} {
    paint_box metal2 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.1}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.1}]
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

# metal3 from a bar or an emitter to a metal2 track
proc bar_line {band x ybar ytrack} {
    bar_stack $band $x $ybar
    m3_line $band $x $ybar $ytrack
    via_local $band via2 $x $ytrack
}

# collector bar straight up to the VCC strap
proc vcc_line {band x ybar} {
    bar_stack $band $x $ybar
    m3_line $band $x $ybar $::strap_via
    via_local $band via3 $x $::strap_via
}

proc emitter_line {band x yemitter ytrack} {
    via_local $band via2 $x $yemitter
    m3_line $band $x $yemitter $ytrack
    via_local $band via2 $x $ytrack
}

# base and collector of a diode-connected device, joined beside the emitter
proc diode_strap {band x y side} {
    set xa [expr {$x + $side * 0.6}]
    set xb [expr {$x + $side * 0.9}]
    paint_local $band metal1 $xa [expr {$y + $::bar_b}] $xb [expr {$y + $::bar_c}]
}

proc place {band cell x y} {
    box [um [gx $x]] [um [gy $band $y]] [um [gx $x]] [um [gy $band $y]]
    if {$band eq "m"} {
        getcell $cell child 0 0
    } else {
        getcell $cell v child 0 0
    }
}

# resistors lie along x; left_head is the centre of the left contact bar
proc place_resistor {cell left_head centre w} {
    set x [expr {$left_head + 0.28}]
    set top [expr {$centre + $w / 2.0}]
    box [um $x] [um $top] [um $x] [um $top]
    getcell $cell 90 child 0 0
}

# rows: the upper row holds the pass pairs, cascodes and storage pairs of
# both halves with three OR followers between them; the lower row holds the
# pass diodes, clock pairs and tails, the clamps, one OR follower, and the
# clock follower at its left end
set slots {}
for {set i 0} {$i < 15} {incr i} {
    lappend slots [expr {3.35 + 6.70 * $i}]
}
set ring_low -3.13
set ring_high 3.58
set row_end_lower 97.5
set lower_boundaries {6.7 15.25 21.95 28.65 35.35 42.05 48.75 55.45 62.15 68.85 75.55 82.25 88.95}

# tracks: above the upper row, between the rows, below the lower row
set track_t {1.55 2.18 2.81 3.44}
set track_i {-1.60 -2.16 -2.72 -3.28 -3.84 -4.40 -4.96 -5.52}
set track_ckc [expr {$lower - 1.60}]
set track_ckc_n [expr {$lower - 2.16}]
set bar_level [expr {$lower + $bar_b}]
set strap_via 4.1
set load_head 4.79

# the two halves of a latch sit at opposite ends, so that no single strike
# reaches both: A on the right, B mirrored on the left
set halves {
     1 {P1 9 P2 10 C2 11 C1 12 S1 13 S2 14} {V 72.2 KP 78.9 KH 85.6 T 92.3}
    -1 {P1 5 P2 4 C2 3 C1 2 S1 1 S2 0} {V 32.0 KP 25.3 KH 18.6 T 10.05}
}

proc half {band sgn upper lower_x} {
    global slots track_t track_i bar_c bar_b lower track_ckc track_ckc_n load_head
    array set u $upper
    array set l $lower_x
    foreach key [array names u] {
        set x($key) [lindex $slots $u($key)]
    }
    foreach key [array names l] {
        set x($key) $l($key)
    }
    foreach key {P1 P2 C2 C1 S1 S2} {
        place $band npn13G2 $x($key) 0
    }
    foreach key {V KP KH} {
        place $band npn13G2 $x($key) $lower
    }
    place $band zv_npn13g2_nx2 $x(T) $lower
    set t_mid [expr {$x(T) + 0.925}]

    lassign $track_t t_out t_out_n t_k t_k_n
    lassign $track_i i_d i_d_n i_f i_f_n i_p i_s i_v i_t

    # collectors on the load and cascode tracks
    bar_to_track $band $x(P1) $bar_c $t_out_n
    bar_to_track $band $x(P2) $bar_c $t_out
    bar_to_track $band $x(C2) $bar_c $t_out
    bar_to_track $band $x(C1) $bar_c $t_out_n
    bar_to_track $band $x(S1) $bar_c $t_k_n
    bar_to_track $band $x(S2) $bar_c $t_k

    # cascode emitters up onto the storage collectors
    set xe2 [expr {$x(C2) + $sgn * 0.45}]
    set xe1 [expr {$x(C1) + $sgn * 0.45}]
    emitter_line $band $xe2 0 $t_k
    emitter_line $band $xe1 0 $t_k_n
    m2_track $band $t_k $xe2 $x(S2)
    m2_track $band $t_k_n $xe1 $x(S1)

    # pass and storage emitters joined
    foreach {a b} {P1 P2 S1 S2} {
        set xa [expr {min($x($a), $x($b)) + 0.8}]
        set xb [expr {max($x($a), $x($b)) - 0.8}]
        paint_local $band metal2 $xa -0.785 $xb 0.77
    }

    # data and storage bases
    if {$band eq "m"} {
        bar_to_track $band $x(P1) $bar_b $i_d
        bar_to_track $band $x(P2) $bar_b $i_d_n
    }
    bar_to_track $band $x(S1) $bar_b $i_f
    bar_to_track $band $x(S2) $bar_b $i_f_n

    # loads above the cascodes: net head on the slot boundary, VCC head over
    # the cascode base line
    foreach {key track} [list C2 $t_out C1 $t_out_n] {
        set vcc_x [expr {$x($key) - $sgn * 0.74}]
        set net_x [expr {$x($key) - $sgn * 3.35}]
        set head [gy $band $load_head]
        place_resistor zv_rppd_w1_l2p05 [gx [expr {min($vcc_x, $net_x)}]] $head 1.0
        paint_local $band metal1 [expr {$net_x - 0.15}] [expr {$track - 0.145}] [expr {$net_x + 0.15}] $load_head
        via_local $band via1 $net_x $track
        stack_to_m4 [gx $vcc_x] $head
        bar_stack $band $vcc_x $bar_b
        m3_line $band $vcc_x $bar_b $load_head
        lappend ::track_span($band,$track,$sgn) $net_x $x($key)
    }
    lappend ::track_span($band,$t_out,$sgn) $x(P2)
    lappend ::track_span($band,$t_out_n,$sgn) $x(P1)

    # pass emitters down to the pass diode
    set xp [expr {$x(P1) + $sgn * 0.45}]
    emitter_line $band $xp 0 $i_p
    m2_track $band $i_p $xp $x(V)
    bar_to_track $band $x(V) [expr {$lower + $bar_c}] $i_p
    diode_strap $band $x(V) $lower $sgn

    # pass diode emitter onto the pass-side clock collector
    set xv [expr {$x(V) - $sgn * 0.45}]
    emitter_line $band $xv $lower $i_v
    m2_track $band $i_v $xv $x(KP)
    bar_to_track $band $x(KP) [expr {$lower + $bar_c}] $i_v

    # storage emitters onto the hold-side clock collector
    set xs [expr {$x(S2) + $sgn * 0.45}]
    emitter_line $band $xs 0 $i_s
    m2_track $band $i_s $xs $x(KH)
    bar_to_track $band $x(KH) [expr {$lower + $bar_c}] $i_s

    # clock pair emitters onto the tail
    set xa [expr {min($x(KP), $x(KH)) + 0.8}]
    set xb [expr {max($x(KP), $x(KH)) - 0.8}]
    paint_local $band metal2 $xa [expr {$lower - 0.785}] $xb [expr {$lower + 0.77}]
    set xk [expr {$x(KH) + $sgn * 0.45}]
    emitter_line $band $xk $lower $i_t
    m2_track $band $i_t $xk $t_mid
    bar_to_track $band $t_mid [expr {$lower + $bar_c}] $i_t

    # clock bases: the master's pass side takes CKC_N, the slave's CKC
    set yp [expr {$band eq "m" ? $track_ckc_n : $track_ckc}]
    set yh [expr {$band eq "m" ? $track_ckc : $track_ckc_n}]
    bar_to_track $band $x(KP) [expr {$lower + $bar_b}] $yp
    bar_to_track $band $x(KH) [expr {$lower + $bar_b}] $yh
    lappend ::clock_span($band) $x(KP) $x(KH)

    set ::tail_mid($band,$sgn) $t_mid
}

foreach band {m s} {
    foreach {sgn upper lower_x} $halves {
        half $band $sgn $upper $lower_x
    }
}

# middle devices: OR followers in the upper row, clamps and one OR
# follower in the lower row; the B half's on the left, the A half's on the right
set middle {
    43.55 0      or    B 1 f_n
    50.25 0      or    B 0 f
    56.95 0      or    A 0 f
    38.7  -7.11  clamp B 1 {}
    45.4  -7.11  clamp B 0 {}
    52.1  -7.11  clamp A 0 {}
    58.8  -7.11  clamp A 1 {}
    65.5  -7.11  or    A 1 f_n
}

foreach band {m s} {
    foreach {x y kind side which feed} $middle {
        set sgn [expr {$side eq "A" ? 1 : -1}]
        set track [lindex $track_t $which]
        place $band npn13G2 $x $y
        lappend track_span($band,$track,$sgn) $x

        # collector up to the VCC strap
        vcc_line $band [expr {$x - 0.15}] [expr {$y + $bar_c}]
        if {$kind eq "clamp"} {
            diode_strap $band $x $y 1
            emitter_line $band [expr {$x + 0.45}] $y $track
            lappend track_span($band,$track,$sgn) [expr {$x + 0.45}]
        } else {
            bar_line $band [expr {$x - 0.75}] [expr {$y + $bar_b}] $track
            lappend track_span($band,$track,$sgn) [expr {$x - 0.75}]
            set feed_y [lindex $track_i [expr {$feed eq "f" ? 2 : 3}]]
            emitter_line $band [expr {$x + 0.45}] $y $feed_y
        }
    }
}

# master outputs on to the slave's pass bases, straight down the cell
foreach {slot offset track} {9 -0.6 0  10 -0.6 1  5 0.6 0  4 0.6 1} {
    set x [expr {[lindex $slots $slot] + $offset}]
    set yt [lindex $track_t $track]
    set sgn [expr {$slot > 7 ? 1 : -1}]
    via_local m via2 $x $yt
    lappend track_span(m,$yt,$sgn) $x
    bar_stack s $x $bar_b
    m3_global [gx $x] [gy m $yt] [gy s $bar_b]
}

# output tracks; the slave's A outputs run on to the right edge
set q_end [expr {$width - 0.18 - $left}]
foreach band {m s} {
    foreach track [lrange $track_t 0 1] {
        foreach sgn {1 -1} {
            set xs $track_span($band,$track,$sgn)
            set x1 [tcl::mathfunc::min {*}$xs]
            set x2 [tcl::mathfunc::max {*}$xs]
            if {$band eq "s" && $sgn == 1} {
                paint_local s metal2 [expr {$x1 - 0.145}] [expr {$track - 0.1}] $q_end [expr {$track + 0.1}]
            } else {
                m2_track $band $track $x1 $x2
            }
        }
    }
}

# data and OR-output tracks between the rows
set x_d1 [expr {$edge_margin - $left}]
paint_local m metal2 $x_d1 [expr {[lindex $track_i 0] - 0.1}] [expr {[lindex $slots 9] + 0.145}] [expr {[lindex $track_i 0] + 0.1}]
paint_local m metal2 $x_d1 [expr {[lindex $track_i 1] - 0.1}] [expr {[lindex $slots 10] + 0.145}] [expr {[lindex $track_i 1] + 0.1}]
foreach band {m s} {
    m2_track $band [lindex $track_i 2] [lindex $slots 1] [lindex $slots 13]
    m2_track $band [lindex $track_i 3] [lindex $slots 0] [lindex $slots 14]
}

# substrate ring mesh, tie row and VSS bus under the lower row
foreach band {m s} {
    for {set i 1} {$i < 15} {incr i} {
        set b [expr {6.7 * $i}]
        paint_local $band psd [expr {$b - 0.2}] $ring_low [expr {$b + 0.2}] $ring_high
    }
    foreach b $lower_boundaries {
        paint_local $band psd [expr {$b - 0.2}] [expr {$lower + $ring_low}] [expr {$b + 0.2}] [expr {$lower + $ring_high}]
    }
    paint_local $band psd 0.2 [expr {$ring_low - 0.4}] [expr {$row_end_lower - 0.2}] $ring_low
    set tie [expr {$lower + $ring_low}]
    paint_local $band psc 0.3 [expr {$tie + 0.1}] [expr {$row_end_lower - 0.3}] [expr {$tie + 0.4}]
    paint_local $band metal1 0.2 [expr {$tie - 0.37}] [expr {$row_end_lower - 0.2}] [expr {$tie + 0.4}]
    foreach x {6.0 17.0 28.0 44.0 50.0 56.0 77.0 84.0 96.2} {
        stack_to_m4 [gx $x] [gy $band [expr {$tie - 0.135}]]
    }
}

# clock followers at the left end of the lower rows
foreach band {m s} {
    place $band npn13G2 3.35 $lower
    vcc_line $band 4.1 [expr {$lower + $bar_c}]
    via_local $band via1 3.0 $bar_level
    paint_local $band metal2 [expr {$edge_margin - $left}] [expr {$bar_level - 0.1}] 3.145 [expr {$bar_level + 0.1}]
}

# clock tracks under the lower rows
foreach band {m s} {
    set xs $clock_span($band)
    m2_track $band $track_ckc 1.18 [tcl::mathfunc::max {*}$xs]
    m2_track $band $track_ckc_n 1.78 [tcl::mathfunc::max {*}$xs]
}

# resistor rows between the latches: row, cell, length, width, left head
# and the nets of the two heads
set row_m 20.42
set row_s [expr {$height - $row_m}]
set resistors [list \
    $row_m zv_rppd_w1_l3p7   3.7  1.0 2.92  CKB   CKC \
    $row_m zv_rppd_w1_l3p6   3.6  1.0 8.51  VSS   MEB \
    $row_m zv_rppd_w0p5_l9   9.0  0.5 13.73 CKC   VSS \
    $row_m zv_rppd_w0p5_l32  32.0 0.5 24.35 MF    VSS \
    $row_m zv_rppd_w0p5_l32  32.0 0.5 57.97 VSS   MF_N \
    $row_m zv_rppd_w1_l3p6   3.6  1.0 92.07 MEA   VSS \
    $row_s zv_rppd_w1_l3p7   3.7  1.0 4.22  CKB_N CKC_N \
    $row_s zv_rppd_w1_l3p6   3.6  1.0 9.92  SEB   VSS \
    $row_s zv_rppd_w0p5_l9   9.0  0.5 15.14 CKC_N VSS \
    $row_s zv_rppd_w0p5_l32  32.0 0.5 25.76 SF    VSS \
    $row_s zv_rppd_w0p5_l32  32.0 0.5 59.38 VSS   SF_N \
    $row_s zv_rppd_w1_l3p6   3.6  1.0 93.0  SEA   VSS]

set channel(CKC) 19.6
set channel(CKC_N) 18.2
set channel(VBIAS) 18.9
foreach {row name length w head net1 net2} $resistors {
    place_resistor $name $head $row $w
    set band [expr {$row == $row_m ? "m" : "s"}]
    set bus [gy $band [expr {$lower + $ring_low}]]
    foreach x [list $head [expr {$head + $length + 0.56}]] net [list $net1 $net2] {
        if {$net eq "VSS"} {
            paint_box metal1 [expr {$x - 0.15}] $row [expr {$x + 0.15}] $bus
            continue
        }
        head_stack $x $row
        if {[info exists channel($net)]} {
            m3_global $x $row $channel($net)
            via via2 $x $channel($net)
        } else {
            set head_of($net) $x
        }
    }
}

# clock follower emitters, tail emitters and OR outputs onto their heads
foreach {band net x y} [list \
        m CKB [expr {$head_of(CKB) - $left}] $lower \
        s CKB_N [expr {$head_of(CKB_N) - $left}] $lower \
        m MEB [expr {$head_of(MEB) - $left}] $lower \
        m MEA [expr {$head_of(MEA) - $left}] $lower \
        s SEB [expr {$head_of(SEB) - $left}] $lower \
        s SEA [expr {$head_of(SEA) - $left}] $lower] {
    via_local $band via2 $x $y
    m3_global [gx $x] [gy $band $y] [expr {$band eq "m" ? $row_m : $row_s}]
}
foreach {band net track} [list m MF 2 m MF_N 3 s SF 2 s SF_N 3] {
    set x [expr {$head_of($net) - $left}]
    set y [lindex $track_i $track]
    via_local $band via2 $x $y
    m3_global [gx $x] [gy $band $y] [expr {$band eq "m" ? $row_m : $row_s}]
}

# clock crossings on the left: CKC and CKC_N join both latches' clock
# tracks, the channel tracks between the resistor rows and the shunt RCD,
# which lies above the master's upper row
set x_ckc 1.5
set x_ckc_n 2.1
set rcd_row [gy m $load_head]
place_resistor zv_rppd_w1_l5p87 $x_ckc $rcd_row 1.0
head_stack $x_ckc $rcd_row
set rcd_n [expr {$x_ckc + 5.87 + 0.56}]
via via1 $rcd_n $rcd_row
paint_box metal2 [expr {$rcd_n - 0.1}] [expr {$rcd_row - 0.38}] [expr {$rcd_n + 0.1}] [expr {$rcd_row + 0.38}]
m2_global $rcd_row $x_ckc_n $rcd_n
via via2 $x_ckc_n $rcd_row
foreach {x track} [list $x_ckc $track_ckc $x_ckc_n $track_ckc_n] {
    via via2 $x [gy m $track]
    via via2 $x [gy s $track]
    m3_global $x $rcd_row [gy s $track]
}
m2_global $channel(CKC) $x_ckc 13.73
m2_global $channel(CKC_N) $x_ckc_n 15.14
via via2 $x_ckc $channel(CKC)
via via2 $x_ckc_n $channel(CKC_N)

# VBIAS: the spine at the right edge, the A tails straight off it, the B
# tails through the channel between the resistor rows
set x_spine [expr {$width - $edge_margin - 0.15}]
foreach band {m s} {
    set xt [gx $tail_mid($band,1)]
    via via1 $xt [gy $band $bar_level]
    m2_global [gy $band $bar_level] $xt $x_spine
    via via2 $x_spine [gy $band $bar_level]
    bar_stack $band $tail_mid($band,-1) $bar_level
}
set xb [gx $tail_mid(m,-1)]
m3_global $xb [gy m $bar_level] [gy s $bar_level]
via via2 $xb $channel(VBIAS)
m2_global $channel(VBIAS) $xb $x_spine
via via2 $x_spine $channel(VBIAS)

# VCC spines joining the two straps
foreach x [list 0.9 [expr {$width - 1.0}]] {
    via via3 $x [gy m $strap_via]
    via via3 $x [gy s $strap_via]
    m3_global $x [gy m $strap_via] [gy s $strap_via]
}

# supply straps
set vss_top [gy m [expr {$lower + $ring_low + 0.5}]]
set vss_bottom [expr {$height - $vss_top}]
set vcc_low 35.80
set vcc_high 37.40
paint_box metal4 0 $vcc_low $width $vcc_high
paint_box metal4 0 [expr {$height - $vcc_high}] $width [expr {$height - $vcc_low}]
paint_box metal4 0 $vss_bottom $width $vss_top

# ports
proc edge_pin {name band y track side {class input}} {
    if {$side eq "left"} {
        set x0 $::edge_margin
    } else {
        set x0 [expr {$::width - 0.48 - $::pin_length / 2}]
    }
    track_pin $name metal2 $x0 [expr {$x0 + $::pin_length}] [gy $band $y] $track signal $class
}

edge_pin D m [lindex $track_i 0] 63 left
edge_pin D_N m [lindex $track_i 1] 61 left
edge_pin CK m $bar_level 49 left
edge_pin CK_N s $bar_level 29 left
edge_pin Q s [lindex $track_t 0] 9 right output
edge_pin Q_N s [lindex $track_t 1] 7 right output
pin VCC metal4 0 $vcc_low $width $vcc_high power inout
pin VSS metal4 0 $vss_bottom $width $vss_top ground inout
pin VBIAS metal3 [expr {$width - $edge_margin - 0.3}] [expr {[gy s $bar_level] - 0.145}] [expr {$width - $edge_margin}] [expr {[gy m $bar_level] + 0.145}]
pin VCC metal4 0 [expr {$height - $vcc_high}] $width [expr {$height - $vcc_low}] power inout

save_cell $cell $width $height
quit -noprompt

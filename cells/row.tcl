# procs for the row cells that abut sg13g2_stdcell; coordinates are in microns

set row_height 3.78

# device rows: NMOS Activ from its bottom edge, PMOS Activ down from its top
# edge, one contact row in each
set nmos_bottom 0.70
set nmos_narrow_bottom 0.74
set pmos_top 3.04
set pmos_wide_top 3.07
set nmos_contact 0.91
set pmos_contact 2.87

# clock tracks below and above the devices, 0.22 from the rails (M1.e)
set track_low 0.52
set track_high 3.26

# metal1 rows between the device rows; mid_wire is for wires only, mid_low
# takes poly contacts under any PMOS, mid_mid under PMOS up to 0.85 wide and
# mid_high under 0.42 wide PMOS only
set mid_wire 1.26
set mid_low 1.66
set mid_mid 2.00
set mid_high 2.34

proc nmos_span {width} {
    global nmos_bottom nmos_narrow_bottom
    if {$width < 0.5} {
        return [list $nmos_narrow_bottom [expr {$nmos_narrow_bottom + $width}]]
    }
    return [list $nmos_bottom [expr {$nmos_bottom + $width}]]
}

proc pmos_span {width} {
    global pmos_top pmos_wide_top
    if {$width > 1.1} {
        return [list 2.075 3.195]
    }
    set top [expr {$width > 0.9 ? $pmos_wide_top : $pmos_top}]
    return [list [expr {$top - $width}] $top]
}

proc device_span {type width} {
    if {$type eq "n"} {
        return [nmos_span $width]
    }
    return [pmos_span $width]
}

# frame: rails, tap strips, well
proc row_frame {width} {
    global row_height
    paint_box metal1 0 -0.22 $width 0.22
    paint_box metal1 0 [expr {$row_height - 0.22}] $width [expr {$row_height + 0.22}]
    paint_box psd 0 -0.15 $width 0.15
    paint_box nwell -0.24 1.75 [expr {$width + 0.24}] 4.17
    paint_box nsd 0 [expr {$row_height - 0.15}] $width [expr {$row_height + 0.15}]
    for {set x 0.24} {$x < $width} {set x [expr {$x + 0.48}]} {
        paint_box psc [expr {$x - 0.08}] -0.08 [expr {$x + 0.08}] 0.08
        paint_box nsc [expr {$x - 0.08}] [expr {$row_height - 0.08}] [expr {$x + 0.08}] [expr {$row_height + 0.08}]
    }
}

# pSD as the kit draws it, which Magic would not derive from the devices
proc row_psd {width} {
    return [list -0.07 -0.18 [expr {$width + 0.07}] 0.18 -0.07 1.76 [expr {$width + 0.07}] 3.60]
}

# Magic 8.3.629 saves a MASKHINTS property without its value, so the values
# are written into the saved file here, in the file's own units
proc write_mask_hints {path layer rects} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set scale 100
    if {[regexp -line {^magscale 1 2$} $text]} {
        set scale 200
    }
    set values {}
    foreach value $rects {
        lappend values [expr {round($value * $scale)}]
    }
    set line "string MASKHINTS_$layer [join $values]"
    if {![regsub -line "^string MASKHINTS_$layer.*\$" $text $line text]} {
        regsub -line {^<< end >>$} $text "$line\n<< end >>" text
    }
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

# one diffusion strip: gates {x width}, contacts at x, legs {x1 x2} down to
# the substrate tap (NMOS) or up to the well tap (PMOS). A PMOS leg ends in
# 0.03 of n+ below the tap strip, because the kit's cells end their pSD there.
proc strip {type gates contacts {legs {}}} {
    global nmos_contact pmos_contact row_height
    set diffusion [expr {$type eq "n" ? "ndiff" : "pdiff"}]
    set contact [expr {$type eq "n" ? "ndc" : "pdc"}]
    set yc [expr {$type eq "n" ? $nmos_contact : $pmos_contact}]

    # Activ around each gate and across each gap, at the narrower device's span
    set previous {}
    foreach gate $gates {
        lassign $gate x width
        lassign [device_span $type $width] y1 y2
        paint_box $diffusion [expr {$x - 0.295}] $y1 [expr {$x + 0.295}] $y2
        if {$previous ne ""} {
            lassign $previous xp wp
            lassign [device_span $type [expr {min($width, $wp)}]] g1 g2
            paint_box $diffusion $xp $g1 $x $g2
        }
        set previous $gate
    }
    foreach x $contacts {
        paint_box $diffusion [expr {$x - 0.15}] [expr {$yc - 0.15}] [expr {$x + 0.15}] [expr {$yc + 0.15}]
        paint_box $contact [expr {$x - 0.08}] [expr {$yc - 0.08}] [expr {$x + 0.08}] [expr {$yc + 0.08}]
    }
    foreach leg $legs {
        lassign $leg x1 x2
        if {$type eq "n"} {
            paint_box ndiff $x1 0.15 $x2 0.80
        } else {
            paint_box pdiff $x1 3.00 $x2 3.60
            paint_box nsd $x1 3.60 $x2 [expr {$row_height - 0.15}]
        }
    }
}

proc gate_poly {x y1 y2} {
    paint_box poly [expr {$x - 0.065}] $y1 [expr {$x + 0.065}] $y2
}

# the metal1 is left to the wire that lands
proc poly_contact {x y} {
    paint_box poly [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    paint_box pc [expr {$x - 0.08}] [expr {$y - 0.08}] [expr {$x + 0.08}] [expr {$y + 0.08}]
}

# metal1 wires on a centreline, 0.16 wide; by default the ends run 0.13 past
# the points, so that a contact at an end keeps its 0.05 endcap
proc hwire {y x1 x2 {end1 0.13} {end2 0.13}} {
    paint_box metal1 [expr {min($x1, $x2) - $end1}] [expr {$y - 0.08}] [expr {max($x1, $x2) + $end2}] [expr {$y + 0.08}]
}

proc vwire {x y1 y2 {end1 0.13} {end2 0.13}} {
    paint_box metal1 [expr {$x - 0.08}] [expr {min($y1, $y2) - $end1}] [expr {$x + 0.08}] [expr {max($y1, $y2) + $end2}]
}

proc m2_line {y x1 x2} {
    paint_box metal2 [expr {min($x1, $x2) - 0.145}] [expr {$y - 0.10}] [expr {max($x1, $x2) + 0.145}] [expr {$y + 0.10}]
}

# metal1 pad on a poly contact, 0.26 wide so that it keeps to its own row
proc row_pad {x y} {
    paint_box metal1 [expr {$x - 0.13}] [expr {$y - 0.08}] [expr {$x + 0.13}] [expr {$y + 0.08}]
}

# metal1 pad for a via1 on a metal1 row, long enough for the area rule
proc via1_on_row {x y} {
    paint_box metal1 [expr {$x - 0.215}] [expr {$y - 0.105}] [expr {$x + 0.215}] [expr {$y + 0.105}]
    paint_box via1 [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

proc shift {x0 args} {
    set values {}
    foreach offset $args {
        lappend values [expr {$x0 + $offset}]
    }
    return $values
}

proc net_label {name x y} {
    box [um $x] [um $y] [um $x] [um $y]
    label $name c metal1
}

# one reset flip-flop stage from its input gate's column x0; names gives the
# labels of its nets m, mb, s and sn. The input contact sits 0.255 left of x0
# and the output contact 7.095 right of it, so that stages chain at 7.35 on
# a shared contact. The FC and T2 gates of each type reach their clock track
# through a gap in the other type's diffusion. Returns the reset via x, the
# slave inverter's gate x and the stage's right Activ edge. slave_gate is the
# width of the slave's input gate, which a last stage widens for a faster Q.
proc flop_stage {x0 names {slave_gate 0.42}} {
    global track_low track_high nmos_contact pmos_contact mid_wire mid_low mid_mid mid_high

    foreach key {t1 fcn fcp fd nr nm t2p t2n gc gd gr si} \
            offset {0 0.54 1.08 1.62 2.05 2.70 3.61 4.15 4.69 5.50 5.93 6.84} {
        set x($key) [expr {$x0 + $offset}]
    }

    # NMOS strips
    strip n [list [list $x(t1) 0.42] [list $x(fcn) 0.74]] [shift $x0 -0.255 0.255 0.795]
    strip n [list [list $x(fd) 0.74] [list $x(nr) 0.74] [list $x(nm) 0.74]] [shift $x0 1.365 2.955] \
        [list [shift $x0 1.755 1.915]]
    strip n [list [list $x(t2n) $slave_gate] [list $x(gc) 0.42] [list $x(gd) 0.42] [list $x(gr) 0.42] [list $x(si) 0.42]] \
        [shift $x0 3.895 4.435 7.095] [list [shift $x0 6.30 6.46]]

    # PMOS strips
    strip p [list [list $x(t1) 0.42]] [shift $x0 -0.255 0.255]
    strip p [list [list $x(fcp) 1.0] [list $x(fd) 1.0] [list $x(nr) 0.42] [list $x(nm) 0.74]] [shift $x0 0.825 2.375] \
        [list [shift $x0 1.755 1.915] [shift $x0 2.835 2.995]]
    strip p [list [list $x(t2p) $slave_gate]] [shift $x0 3.355 3.865]
    strip p [list [list $x(gc) 0.42] [list $x(gd) 0.42] [list $x(gr) 0.42]] [shift $x0 4.435 4.945 6.185] \
        [list [shift $x0 5.635 5.795]]
    strip p [list [list $x(si) 0.64]] [shift $x0 7.095] [list [shift $x0 6.545 6.705]]

    # gates on the clock tracks
    gate_poly $x(t1) $track_low 1.34
    poly_contact $x(t1) $track_low
    gate_poly $x(t1) 2.44 $track_high
    poly_contact $x(t1) $track_high
    gate_poly $x(fcn) 0.52 $track_high
    poly_contact $x(fcn) $track_high
    gate_poly $x(fcp) $track_low 3.25
    poly_contact $x(fcp) $track_low
    gate_poly $x(t2p) $track_low 3.22
    poly_contact $x(t2p) $track_low
    gate_poly $x(t2n) [expr {$slave_gate > 0.5 ? 0.52 : 0.56}] $track_high
    poly_contact $x(t2n) $track_high
    gate_poly $x(gc) $track_low 1.34
    poly_contact $x(gc) $track_low
    gate_poly $x(gc) 2.44 $track_high
    poly_contact $x(gc) $track_high

    # gates shared by both types
    gate_poly $x(fd) 0.52 3.25
    poly_contact $x(fd) $mid_low
    gate_poly $x(nr) 0.52 3.22
    poly_contact [shift $x0 2.14] $mid_high
    gate_poly $x(nm) 0.52 3.22
    poly_contact $x(nm) $mid_low
    gate_poly $x(gd) 0.56 3.22
    poly_contact $x(gd) $mid_mid
    gate_poly $x(gr) 0.56 3.22
    poly_contact [shift $x0 6.00] $mid_high
    gate_poly $x(si) 0.56 3.22
    poly_contact [shift $x0 6.65] $mid_low

    # input
    vwire [shift $x0 -0.255] $nmos_contact $pmos_contact

    # master node: both contacts, the second PMOS contact past the FC gap,
    # then along the wire row to the master NAND's gate
    vwire [shift $x0 0.255] $nmos_contact $pmos_contact
    hwire $pmos_contact [shift $x0 0.255] [shift $x0 0.825]
    hwire $mid_wire [shift $x0 0.255] $x(nm) 0.08 0.08
    vwire $x(nm) $mid_wire $mid_low 0.08 0.13

    # feedback series node
    hwire $nmos_contact [shift $x0 0.795] [shift $x0 1.365]

    # master output: FD gate up to the PMOS contacts, across, down to NMOS
    vwire $x(fd) $mid_low $pmos_contact
    hwire $pmos_contact $x(fd) [shift $x0 3.355]
    vwire [shift $x0 3.355] $nmos_contact $pmos_contact
    hwire $nmos_contact [shift $x0 2.955] [shift $x0 3.895]

    # slave node: both contacts, the first PMOS contact before the T2 gap,
    # then along the low wire row to the slave inverter's gate
    vwire [shift $x0 4.435] $nmos_contact $pmos_contact
    hwire $pmos_contact [shift $x0 3.865] [shift $x0 4.435]
    hwire $mid_wire [shift $x0 4.435] [shift $x0 6.65] 0.08 0.08
    vwire [shift $x0 6.65] $mid_wire $mid_low 0.08 0
    row_pad [shift $x0 6.65] $mid_low

    # slave feedback node, PMOS only
    hwire $pmos_contact [shift $x0 4.945] [shift $x0 6.185]

    # output: both contacts, back to the slave NAND's gate
    vwire [shift $x0 7.095] $nmos_contact $pmos_contact
    hwire $mid_mid $x(gd) [shift $x0 7.095] 0.13 0.08

    # reset gates onto their vias
    via1_on_row [shift $x0 2.14] $mid_high
    hwire $mid_high [shift $x0 5.00] [shift $x0 6.00]
    via1_on_row [shift $x0 5.00] $mid_high

    foreach {key offset} {m 0.255 mb 3.355 s 4.435 sn 7.095} {
        net_label [dict get $names $key] [expr {$x0 + $offset}] $mid_low
    }

    return [dict create reset [list [expr {$x0 + 2.14}] [expr {$x0 + 5.00}]] \
        si $x(si) end [expr {$x0 + 7.245}]]
}

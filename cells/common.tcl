# procs shared by the cells' layout scripts; coordinates are in microns

proc um {value} {
    return [format %.3fum $value]
}

proc paint_box {layer x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    set ya [expr {min($y1, $y2)}]
    set yb [expr {max($y1, $y2)}]
    box [um $xa] [um $ya] [um $xb] [um $yb]
    paint $layer
}

proc via {layer x y} {
    paint_box $layer [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# resistor head up to metal2 and metal3
proc head_stack {x y} {
    via via1 $x $y
    via via2 $x $y
    paint_box metal2 [expr {$x - 0.1}] [expr {$y - 0.38}] [expr {$x + 0.1}] [expr {$y + 0.38}]
}

# metal1 up to metal4, with pads for the area rules
proc stack_to_m4 {x y} {
    via via1 $x $y
    via via2 $x $y
    via via3 $x $y
    paint_box metal2 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    paint_box metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# a block keeps every shape that is not a supply strap this far inside its
# boundary, half the widest metal spacing, so butted blocks stay apart; a
# signal pin is a box of its own at the edge, wider than the wire behind it
set edge_margin 0.12
set pin_width 0.24
set pin_length 0.60

# pin centres sit on the platform's Metal3 tracks (0.48 in y) and, on the left
# edge, on a Metal2 track (0.42 in x), so a block placed on the 3.36 grid gets
# a via straight onto each pin
set track_pitch 0.48

# a pin box centred on a track, joined to its wire by a pad over the box's length
proc track_pin {name layer x1 x2 wire_y track {use signal} {class input}} {
    set y [expr {$track * $::track_pitch}]
    set half [expr {$::pin_width / 2}]
    paint_box $layer $x1 [expr {min($y - $half, $wire_y - 0.1)}] $x2 [expr {max($y + $half, $wire_y + 0.1)}]
    pin $name $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}] $use $class
}

proc pin {name layer x1 y1 x2 y2 {use signal} {class input}} {
    paint_box $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    port use $use
    port class $class
}

# subcells are devices from build/devices, or with "cells" other cells beside
# this one's folder
proc save_cell {cell width height {subcells devices}} {
    property FIXED_BBOX "0 0 $width $height"
    select clear
    save cells/$cell/$cell

    # Magic reads a use line's path relative to the .mag file's folder, so
    # point it at build/devices or the subcell's own folder from there
    set path cells/$cell/$cell.mag
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {$subcells eq "cells"} {
        regsub -all -line {^use (\S+)\s+(\S+)\s+\S+$} $text {use \1  \2 ../\1} text
    } else {
        regsub -all -line {^(use \S+\s+\S+)\s+\S+$} $text {\1 ../../build/devices} text
    }
    # a fixed date for the cell itself keeps the committed file the same on each build
    regsub -line {^timestamp \d+$} $text {timestamp 1} text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

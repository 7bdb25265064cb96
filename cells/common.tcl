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

proc pin {name layer x1 y1 x2 y2 {use signal} {class input}} {
    paint_box $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
    port use $use
    port class $class
}

proc save_cell {cell width height} {
    property FIXED_BBOX "0 0 $width $height"
    select clear
    save cells/$cell/$cell

    # Magic reads a use line's path relative to the .mag file's folder, so
    # point it at build/devices from there
    set path cells/$cell/$cell.mag
    set handle [open $path r]
    set text [read $handle]
    close $handle
    regsub -all -line {^(use \S+\s+\S+)\s+\S+$} $text {\1 ../../build/devices} text
    # a fixed date for the cell itself keeps the committed file the same on each build
    regsub -line {^timestamp \d+$} $text {timestamp 1} text
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}

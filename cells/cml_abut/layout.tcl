set cell cml_abut

source cells/common.tcl
source cells/cml_abut/array.tcl
addpath build/devices
drc off
snap internal

# size and supply labels of each cell, from its own .mag
proc cell_frame {name} {
    set path cells/$name/$name.mag
    if {[catch {open $path} channel]} {error "cannot read $path"}
    set text [read $channel]
    close $channel
    if {![regexp -line {^string FIXED_BBOX 0 0 (\d+) (\d+)$} $text -> width height]} {
        error "no FIXED_BBOX in $path"
    }
    set straps {}
    foreach {-> x1 y1 x2 y2 net} [regexp -all -inline -line {^rlabel metal4 (\d+) (\d+) (\d+) (\d+) \d+ (VCC|VSS)$} $text] {
        lappend straps [list $net [expr {$x1 / 200.0}] [expr {$y1 / 200.0}] [expr {$x2 / 200.0}] [expr {$y2 / 200.0}]]
    }
    if {![llength $straps]} {error "no VCC or VSS strap in $path"}
    return [list [expr {$width / 200.0}] [expr {$height / 200.0}] $straps]
}

foreach name $abut_cells {
    addpath cells/$name
    set frame($name) [cell_frame $name]
    load $name -silent
}
load $cell -silent

# chains in rows, bottoms level, a gap between rows; each placed strap gets
# its net's label
set gap 5.0
set y 0.0
set right 0.0
foreach chain [abut_chains $abut_cells] {
    set x 0.0
    set row_height 0.0
    foreach place $chain {
        lassign $place name orientation
        lassign $frame($name) width height straps
        if {$orientation eq "R0"} {
            box [um $x] [um $y] [um $x] [um $y]
            getcell $name child 0 0
        } else {
            box [um [expr {$x + $width}]] [um $y] [um [expr {$x + $width}]] [um $y]
            getcell $name h child 0 0
        }
        foreach strap $straps {
            lassign $strap net x1 y1 x2 y2
            if {$orientation ne "R0"} {
                lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
            }
            set ym [expr {$y + ($y1 + $y2) / 2.0}]
            set xm [expr {$x + ($x1 + $x2) / 2.0}]
            paint_box metal4 [expr {$xm - 0.5}] [expr {$ym - 0.1}] [expr {$xm + 0.5}] [expr {$ym + 0.1}]
            box [um [expr {$xm - 0.5}]] [um [expr {$ym - 0.1}]] [um [expr {$xm + 0.5}]] [um [expr {$ym + 0.1}]]
            label $net c metal4
            port make
            port use [expr {$net eq "VCC" ? "power" : "ground"}]
            port class inout
        }
        set x [expr {$x + $width}]
        set row_height [expr {max($row_height, $height)}]
    }
    set right [expr {max($right, $x)}]
    set y [expr {$y + $row_height + $gap}]
}

save_cell $cell $right [expr {$y - $gap}] cells
quit -noprompt

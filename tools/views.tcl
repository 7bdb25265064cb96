set cell $::env(CELL)
set row [expr {[info exists ::env(ROW)] && $::env(ROW) eq "1"}]

addpath build/devices
load cells/$cell/$cell -dereference
select top cell

if {$row} {
    property LEFclass CORE
    property LEFsite CoreSite
    property LEFsymmetry "X Y"
} else {
    property LEFclass BLOCK
}

gds write build/gds/$cell.gds

# a block's inner wiring on Metal1 to Metal3 becomes obstruction and its pins
# keep their own shapes; a row cell lists its own shapes, so the router can
# reach Metal1 pins between them
if {$row} {
    lef write build/magic/$cell.lef
} else {
    lef write build/magic/$cell.lef -hide -pinonly
}
quit -noprompt

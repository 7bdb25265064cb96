set cell $::env(CELL)

addpath build/devices
load cells/$cell/$cell -dereference
select top cell
property LEFclass BLOCK

gds write build/gds/$cell.gds

# inner wiring on Metal1 to Metal3 becomes obstruction; pins keep their own shapes
lef write build/magic/$cell.lef -hide
quit -noprompt

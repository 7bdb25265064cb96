set cell sync2_rb

source cells/common.tcl
source cells/row.tcl
drc off
snap internal
load $cell -silent

set width 18.24
row_frame $width

# clock buffer: CKN = !CLK, then CKP = !CKN
set ckn_gate 0.595
set ckp_gate 1.505
set ckn_out 0.85
set ckp_out 1.76
strip n [list [list $ckn_gate 0.74]] $ckn_out {{0.30 0.46}}
strip p [list [list $ckn_gate 1.12]] $ckn_out {{0.30 0.46}}
strip n [list [list $ckp_gate 0.74]] $ckp_out {{1.21 1.37}}
strip p [list [list $ckp_gate 1.12]] $ckp_out {{1.21 1.37}}
gate_poly $ckn_gate 0.52 3.375
poly_contact 0.42 1.70
gate_poly $ckp_gate 0.52 3.375
poly_contact 1.35 $mid_low
vwire $ckn_out $track_low $pmos_contact 0.08
hwire $mid_low $ckn_out 1.35 0.08
vwire $ckp_out $nmos_contact $track_high 0.13 0.08

# the two stages, A feeding B on a shared contact
set a [flop_stage 2.525 {m A_M mb A_MB s A_S sn A_SN}]
set b [flop_stage 9.875 {m B_M mb B_MB s B_S sn B_SN} 0.74]

# output inverter, its gate on a poly branch from B's slave inverter gate
set q_gate [expr {[dict get $b si] + 0.91}]
set q_out [expr {$q_gate + 0.255}]
set q_leg [list [list [expr {$q_gate - 0.295}] [expr {$q_gate - 0.135}]]]
strip n [list [list $q_gate 0.74]] $q_out $q_leg
strip p [list [list $q_gate 1.12]] $q_out $q_leg
gate_poly $q_gate 0.52 3.375
paint_box poly [dict get $b si] [expr {$mid_low - 0.065}] $q_gate [expr {$mid_low + 0.065}]
vwire $q_out $nmos_contact $pmos_contact

# clock tracks from the buffer to the last clocked gate
set last_clock [expr {9.875 + 4.69}]
hwire $track_low $ckn_out $last_clock 0.08
hwire $track_high $ckp_out $last_clock 0.08

# the reset gates sit on either side of each stage's master and slave links,
# which cross every metal1 row, so the reset net runs on one metal2 line.
set resets [concat [dict get $a reset] [dict get $b reset]]
m2_line $mid_high [lindex $resets 0] [lindex $resets end]
set reset_x [lindex $resets 1]
paint_box metal1 [expr {$reset_x - 0.15}] 1.55 [expr {$reset_x + 0.15}] $mid_high

# ports
pin CLK metal1 0.25 1.55 0.55 2.05
pin D metal1 2.02 1.70 2.35 2.30
pin RESET_B metal1 [expr {$reset_x - 0.15}] 1.55 [expr {$reset_x + 0.15}] 2.05
pin Q metal1 [expr {$q_out - 0.15}] 1.55 [expr {$q_out + 0.15}] 2.55 signal output
pin VDD metal1 0 3.56 $width 4.00 power inout
pin VSS metal1 0 -0.22 $width 0.22 ground inout

save_cell $cell $width $row_height
write_mask_hints cells/$cell/$cell.mag PSD [row_psd $width]
quit -noprompt

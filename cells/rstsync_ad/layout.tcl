set cell rstsync_ad

source cells/common.tcl
source cells/row.tcl
drc off
snap internal
load $cell -silent

set width 17.76
row_frame $width

# the two stages from the left edge, A feeding B on a shared contact
set a_start 0.525
set a [flop_stage $a_start {m A_M mb A_MB s A_S sn A_SN}]
set b [flop_stage [expr {$a_start + 7.35}] {m B_M mb B_MB s B_S sn B_SN} 0.74]

# A's input tied high by a PMOS leg to the well tap, because the CKP track
# ends on T1's poly pad too close for a metal1 link up to the rail
set a_input [expr {$a_start - 0.255}]
strip p {} {} [list [list [expr {$a_input - 0.15}] [expr {$a_input + 0.01}]]]

# output inverter and CKN = !CLK on one diffusion, sources on a shared leg
set out_gate [expr {[dict get $b si] + 1.02}]
set out_contact [expr {$out_gate - 0.255}]
set ckn_gate [expr {$out_gate + 0.43}]
set ckn_out [expr {$ckn_gate + 0.34}]
set shared_leg [list [list [expr {$out_gate + 0.135}] [expr {$out_gate + 0.295}]]]
strip n [list [list $out_gate 0.74] [list $ckn_gate 0.74]] [list $out_contact $ckn_out] $shared_leg
strip p [list [list $out_gate 1.12] [list $ckn_gate 1.12]] [list $out_contact $ckn_out] $shared_leg
gate_poly $out_gate 0.52 3.375
paint_box poly [dict get $b si] [expr {$mid_low - 0.065}] $out_gate [expr {$mid_low + 0.065}]
vwire $out_contact $nmos_contact $pmos_contact
gate_poly $ckn_gate 0.52 3.375
poly_contact $ckn_gate 1.70

# CKP = !CKN
set ckp_gate [expr {$ckn_out + 0.655}]
set ckp_out [expr {$ckp_gate + 0.255}]
set ckp_input [expr {$ckp_gate - 0.155}]
set ckp_leg [list [list [expr {$ckp_gate - 0.295}] [expr {$ckp_gate - 0.135}]]]
strip n [list [list $ckp_gate 0.74]] $ckp_out $ckp_leg
strip p [list [list $ckp_gate 1.12]] $ckp_out $ckp_leg
gate_poly $ckp_gate 0.52 3.375
poly_contact $ckp_input $mid_low
vwire $ckn_out $track_low $pmos_contact 0.08
hwire $mid_low $ckn_out $ckp_input 0.08
vwire $ckp_out $nmos_contact $track_high 0.13 0.08

# clock tracks from the buffer back to A's input gate
hwire $track_low $a_start $ckn_out 0.13 0.08
hwire $track_high $a_start $ckp_out 0.13 0.08

# reset on one metal2 line, because the master and slave links cross every metal1 row
set resets [concat [dict get $a reset] [dict get $b reset]]
m2_line $mid_high [lindex $resets 0] [lindex $resets end]
set reset_x [lindex $resets 1]
paint_box metal1 [expr {$reset_x - 0.15}] 1.55 [expr {$reset_x + 0.15}] $mid_high

# ports
pin CLK metal1 [expr {$ckn_gate - 0.25}] 1.55 [expr {$ckn_gate + 0.08}] 2.05
pin RESET_B metal1 [expr {$reset_x - 0.15}] 1.55 [expr {$reset_x + 0.15}] 2.05
pin RST_N metal1 [expr {$out_contact - 0.15}] 1.55 [expr {$out_contact + 0.15}] 2.55 signal output
pin VDD metal1 0 3.56 $width 4.00 power inout
pin VSS metal1 0 -0.22 $width 0.22 ground inout

save_cell $cell $width $row_height
write_mask_hints cells/$cell/$cell.mag PSD [row_psd $width]
quit -noprompt

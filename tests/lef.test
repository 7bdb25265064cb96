set lef {tclsh tools/lef.tcl}

case lef_metal_only {
    set out [exec {*}$lef tests/cases/lef/raw.lef]
    set channel [open tests/cases/lef/clean.lef]
    set want [string trim [read $channel]]
    close $channel
    check {$out eq $want} "output differs from tests/cases/lef/clean.lef:\n$out"
}

case lef_no_wire_extension {
    set out [exec {*}$lef tests/cases/lef/raw.lef]
    check {[string first NOWIREEXTENSIONATPIN $out] < 0} "the obsolete statement is kept: $out"
}

case lef_signal_off_metal2 {refuses "pin A has a shape on Metal1" {*}$lef tests/cases/lef/signal_on_metal1.lef}
case lef_supply_off_metal4 {refuses "pin VCC has a shape on Metal3" {*}$lef tests/cases/lef/supply_on_metal3.lef}
case lef_bias_off_metal3 {refuses "pin VBIAS has a shape on Metal2" {*}$lef tests/cases/lef/bias_on_metal2.lef}
case lef_pin_without_metal {refuses "pin A holds no metal" {*}$lef tests/cases/lef/poly_only.lef}
case lef_unfinished_pin {refuses "inside PIN" {*}$lef tests/cases/lef/unfinished_pin.lef}
case lef_no_macro_end {refuses "no complete MACRO" {*}$lef tests/cases/lef/no_macro_end.lef}
case lef_empty {refuses "no complete MACRO" {*}$lef tests/cases/lef/empty.lef}
case lef_missing_file {refuses "cannot read" {*}$lef tests/cases/lef/absent.lef}

case lef_row_cell {
    set out [exec {*}$lef -row tests/cases/lef/row.lef]
    check {[string first GatPoly $out] < 0} "GatPoly kept: $out"
    check {[regexp {PIN A.*LAYER Metal1 ;\s+RECT 0.310 1.520 0.625 1.850 ;.*END A} $out]} "pin A lost its Metal1: $out"
    check {[regexp {PIN VDD.*LAYER Metal1 ;\s+RECT 0.000 3.560 1.440 4.000 ;} $out]} "VDD rail lost: $out"
}

case lef_row_pin_off_metal1 {refuses "pin A holds no metal" {*}$lef -row tests/cases/lef/row_pin_on_metal2.lef}

case lef_row_pin_metal2_to_obstruction {
    set out [exec {*}$lef -row tests/cases/lef/row_pin_with_metal2.lef]
    check {![regexp {PIN A.*Metal2.*END A} $out]} "Metal2 left in pin A: $out"
    check {[regexp {OBS\s+LAYER Metal1 ;\s+RECT 0.855 0.610 1.085 3.175 ;\s+LAYER Metal2 ;\s+RECT 0.310 1.600 1.200 1.800 ;\s+END\s+END inv_row} $out]} "Metal2 not in the obstruction: $out"
}

case lef_row_pin_metal2_new_obstruction {
    set out [exec {*}$lef -row tests/cases/lef/row_pin_with_metal2_no_obs.lef]
    check {[regexp {END VDD\s+OBS\s+LAYER Metal2 ;\s+RECT 0.310 1.600 1.200 1.800 ;\s+END\s+END inv_row} $out]} "no obstruction written: $out"
}
case lef_row_cell_as_block {refuses "pin A has a shape on Metal1, not Metal2" {*}$lef tests/cases/lef/row.lef}

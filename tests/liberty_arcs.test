proc arcs {lib args} {
    return [list build/venv/bin/python tools/liberty_arcs.py tests/cases/liberty_arcs/$lib {*}$args]
}

case arcs_present {
    set out [exec {*}[arcs good.lib dff_r:RESET_B:CLK]]
    check {[string match "*dff_r RESET_B: recovery_rising and removal_rising against CLK*" $out]} "output: $out"
}

case arcs_found_from_clear {exec {*}[arcs good.lib]}
case arcs_no_recovery {refuses "RESET_B has no recovery_rising arc against CLK" {*}[arcs no_recovery.lib dff_r:RESET_B:CLK]}
case arcs_no_removal {refuses "RESET_B has no removal_rising arc against CLK" {*}[arcs no_removal.lib dff_r:RESET_B:CLK]}
case arcs_other_pin {refuses "RESET_B has no recovery_rising arc against CLK" {*}[arcs wrong_clock.lib]}
case arcs_clear_not_listed {refuses "RB has no recovery_rising arc" {*}[arcs unnamed_reset.lib]}
case arcs_listed_without_clear {exec {*}[arcs no_clear.lib dff_r:RESET_B:CLK]}
case arcs_nothing_to_judge {refuses "no reset pin listed or found" {*}[arcs no_clear.lib]}
case arcs_no_such_cell {refuses "no cell dff_x" {*}[arcs good.lib dff_x:RESET_B:CLK]}
case arcs_no_such_pin {refuses "dff_r: no pin RST" {*}[arcs good.lib dff_r:RST:CLK]}
case arcs_bad_item {refuses "is not CELL:RESET:CLOCK" {*}[arcs good.lib dff_r:RESET_B]}
case arcs_garbled {refuses "does not parse" {*}[arcs garbled.lib dff_r:RESET_B:CLK]}
case arcs_missing_file {refuses "cannot read" {*}[arcs absent.lib dff_r:RESET_B:CLK]}

case arcs_kit_flip_flop {
    set lib $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    exec build/venv/bin/python tools/liberty_arcs.py $lib sg13g2_dfrbp_1:RESET_B:CLK
}

foreach corner {tt ss} {
    case arcs_zivor_cmos_$corner "exec build/venv/bin/python tools/liberty_arcs.py lib/zivor_cmos_$corner.lib \
        sync2_rb:RESET_B:CLK rstsync_ad:RESET_B:CLK"
}

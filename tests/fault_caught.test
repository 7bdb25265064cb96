set caught {tclsh tools/fault_caught.tcl}
set reports tests/cases/fault_caught

case fault_caught_failed_item {
    set out [exec {*}$caught $reports/caught.json drc cml_abut/M2.b]
    check {[string match "*drc:cml_abut/M2.b failed*" $out]} $out
}

case fault_caught_passed_item {refuses "is pass" {*}$caught $reports/passed.json drc cml_abut/M2.b}
case fault_caught_absent_item {refuses "no item drc:cml_abut/M2.b" {*}$caught $reports/absent.json drc cml_abut/M2.b}
case fault_caught_other_check {refuses "no drc check" {*}$caught $reports/other_check.json drc cml_abut/M2.b}
case fault_caught_garbled {refuses "unreadable report" {*}$caught $reports/garbled.json drc cml_abut/M2.b}
case fault_caught_missing {refuses "cannot read" {*}$caught $reports/missing.json drc cml_abut/M2.b}

source tools/energy_check.tcl

proc energy {name liberty corner {cell rstsync_ad} {netlist build/extracted/rstsync_ad.spice}} {
    return [list env ENERGY_RUNS=build/tests/energy/$name tclsh tools/energy_check.tcl $liberty $netlist $corner $cell]
}

foreach corner {tt ss} {
    case energy_committed_$corner "exec {*}\[energy committed_$corner lib/zivor_cmos_$corner.lib $corner\]"
}

# 10 % of the Liberty's figure, in both orders
case energy_agrees_limit {
    check {[energy_agrees 90.1e-15 100e-15]} "9.9 % under failed"
    check {![energy_agrees 89.9e-15 100e-15]} "10.1 % under passed"
    check {[energy_agrees 109.9e-15 100e-15]} "9.9 % over failed"
    check {![energy_agrees 110.1e-15 100e-15]} "10.1 % over passed"
}

case energy_doubled {
    check {[catch {exec {*}[energy doubled tests/cases/energy/doubled.lib tt] 2>@1} output]} "twice the energy passed"
    check {[string match "*  FAIL*" $output]} $output
}
case energy_halved {
    check {[catch {exec {*}[energy halved tests/cases/energy/halved.lib tt] 2>@1} output]} "half the energy passed"
    check {[string match "*  FAIL*" $output]} $output
}
case energy_transposed {
    refuses "not indexed by the clock's transition and then the load" {*}[energy transposed tests/cases/energy/transposed.lib tt]
}
case energy_no_power {refuses "no internal_power" {*}[energy no_power tests/cases/energy/no_power.lib tt]}
case energy_garbled {refuses "is no number" {*}[energy garbled tests/cases/energy/garbled.lib tt]}
case energy_no_liberty {refuses "no Liberty" {*}[energy no_liberty tests/cases/energy/absent.lib tt]}
case energy_no_netlist {
    refuses "no netlist" {*}[energy no_netlist lib/zivor_cmos_tt.lib tt rstsync_ad tests/cases/energy/absent.spice]
}
case energy_other_corner {refuses "has nom_voltage 1.2, the ss corner 1.08" {*}[energy other_corner lib/zivor_cmos_tt.lib ss]}
case energy_unknown_corner {refuses "no corner nokit" {*}[energy unknown_corner lib/zivor_cmos_tt.lib nokit]}
case energy_unknown_cell {refuses "no cell sync2_rb" {*}[energy unknown_cell lib/zivor_cmos_tt.lib tt sync2_rb]}
case energy_usage {refuses "usage" tclsh tools/energy_check.tcl lib/zivor_cmos_tt.lib tt}

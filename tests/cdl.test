proc cdl {netlist {messages tests/cases/cdl/clean.messages}} {
    return [list tclsh tools/cdl.tcl cells/example.sch $netlist $messages]
}

case cdl_devices {
    set out [exec {*}[cdl tests/cases/cdl/good.spice]]
    set want [string trim [read [set channel [open tests/cases/cdl/good.cdl]]]]
    close $channel
    check {$out eq $want} "output differs from tests/cases/cdl/good.cdl:\n$out"
}

case cdl_one_emitter {
    set out [exec {*}[cdl tests/cases/cdl/nx1.spice]]
    check {[string match "*Q1 C B E VSS npn13G2 Nx=1 le=0.9u we=0.07u*" $out]} "Nx=1 lost: $out"
}

case cdl_mos {
    set out [exec {*}[cdl tests/cases/cdl/mos.spice]]
    check {[string match "*\nMN1 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u ng=1 m=1\nMP1 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u ng=1 m=1\n.ends" $out]} "MOS lines: $out"
}

case cdl_mos_no_fingers {refuses "no ng in" {*}[cdl tests/cases/cdl/mos_no_ng.spice]}
case cdl_no_emitter {refuses "whole number of emitters" {*}[cdl tests/cases/cdl/nx0.spice]}
case cdl_no_nx {refuses "no nx" {*}[cdl tests/cases/cdl/no_nx.spice]}
case cdl_no_length {refuses "no l in" {*}[cdl tests/cases/cdl/no_length.spice]}
case cdl_unknown_device {refuses "no Q, R or M form" {*}[cdl tests/cases/cdl/unknown.spice]}
case cdl_no_ends {refuses "one complete subcircuit" {*}[cdl tests/cases/cdl/no_ends.spice]}
case cdl_two_cells {refuses "nested .subckt" {*}[cdl tests/cases/cdl/nested.spice]}
case cdl_missing_file {refuses "cannot read" {*}[cdl tests/cases/cdl/absent.spice]}
case cdl_schematic_short {refuses "Error: undriven node: B" {*}[cdl tests/cases/cdl/good.spice tests/cases/cdl/short.messages]}
case cdl_no_messages {refuses "cannot read" {*}[cdl tests/cases/cdl/good.spice tests/cases/cdl/absent.messages]}

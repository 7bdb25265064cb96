source flow/drt_report.tcl

set platform /opt/orfs/flow/platforms/ihp-sg13g2
set kit $env(PDK_ROOT)/ihp-sg13g2

proc stream {def_file top} {
    global platform kit
    exec klayout -zz -r flow/stream.py -rd tech=$kit/libs.tech/klayout/tech/sg13g2.lyt \
        -rd "lefs=$platform/lef/sg13g2_tech.lef $platform/lef/sg13g2_stdcell.lef" \
        -rd gds=$kit/libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds \
        -rd def_file=tests/cases/route/$def_file -rd top=$top -rd out=build/tests/route/$top.gds 2>@1
}

# the default core holds 113 sites by 15 rows, and a region that does not fit stops the script at the floorplan
proc floorplan {args} {
    global platform
    exec env PLATFORM_DIR=$platform BLOCK_DIR=build/tests/route {*}$args \
        openroad -no_init -exit flow/zivor_slice.tcl 2>@1
}

proc refused {text script} {
    if {![catch {uplevel 1 $script} message]} {error "passed: [string range $message end-300 end]"}
    if {[string first $text $message] < 0} {error "failed without '$text': [string range $message end-300 end]"}
}

file mkdir build/tests/route

# router report
case drt_report_one {
    set count [drt_violations tests/fixtures/route/drt_one.rpt]
    check {$count == 1} "counted $count"
}
case drt_report_two {
    set count [drt_violations tests/cases/route/drt_two.rpt]
    check {$count == 2} "counted $count"
}
case drt_report_clean {
    set count [drt_violations tests/cases/route/drt_clean.rpt]
    check {$count == 0} "counted $count"
}
case drt_report_garbled {refused "unparsed line" {drt_violations tests/cases/route/drt_garbled.rpt}}
case drt_report_without_box {refused "1 violations and 0 boxes" {drt_violations tests/cases/route/drt_no_box.rpt}}
case drt_report_missing {refused "no router report" {drt_violations tests/cases/route/absent.rpt}}

# stream
case stream_two_gates {
    set out [stream two_gates.def two_gates]
    check {[string match "*holds 2 masters*" $out]} "unexpected output: $out"
    check {[file size build/tests/route/two_gates.gds] > 1000} "build/tests/route/two_gates.gds is nearly empty"
}
case stream_unknown_cell {refused "no GDS for zivor_gate" {stream unknown_cell.def two_gates}}
case stream_wrong_top {refused "has no cell other" {stream two_gates.def other}}
case stream_garbled_def {refused "Not a floating-point value" {stream garbled.def two_gates}}
case stream_def_without_end {refused "does not end with END DESIGN" {stream no_end.def two_gates}}
case stream_missing_def {refused "absent.def" {stream absent.def two_gates}}

# floorplan
case floorplan_one_row_too_many {refused "does not fit the core" {floorplan CONTROL_ROWS=16}}
case floorplan_one_site_too_many {refused "does not fit the core" {floorplan CONTROL_SITE=14 CONTROL_SITES=100}}

# routed netlist
case route_netlist_without_supply_pins {
    set channel [open build/block/zivor_slice.v]
    set text [read $channel]
    close $channel
    check {[regexp {sync2_rb select1_sync} $text]} "build/block/zivor_slice.v lacks select1_sync"
    check {![regexp {\.(VDD|VSS)\(} $text]} "an instance in build/block/zivor_slice.v has a supply pin"
}
# the kit's models draw a 'sorry' line for each ifnone path, which is left out of the message
case route_netlist_compiles {
    set models $kit/libs.ref/sg13g2_stdcell/verilog
    if {[catch {exec iverilog -g2012 -o build/tests/route/zivor_slice.vvp $models/sg13g2_stdcell.v \
            $models/sg13g2_udp.v {*}[glob verilog/*.v] build/block/zivor_slice.v 2>@1} out]} {
        error [join [lsearch -all -inline -not [split $out "\n"] "*sorry: ifnone*"] "\n"]
    }
}

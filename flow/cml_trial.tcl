source [file join [file dirname [info script]] drt_report.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set platform [setting PLATFORM_DIR /opt/orfs/flow/platforms/ihp-sg13g2]
set tech_lef [setting TECH_LEF $platform/lef/sg13g2_tech.lef]
set cell_lef [setting SC_LEF $platform/lef/sg13g2_stdcell.lef]
set flop_lef [setting FLOP_LEF lef/cml_dff_di_1.lef]
set bias_lef [setting BIAS_LEF lef/cml_bias.lef]
set netlist [setting NETLIST flow/cml_trial.v]
set out [setting TRIAL_DIR build/trial]
set threads 2

# blocks in um, lower-left corners on a 3.36 um grid (the least common
# multiple of the Metal2 and Metal3 track pitches), with gaps between them
set die {0 0 151.20 97.44}
set placements {
    bias  {6.72 26.88}  R0
    flop0 {26.88 6.72}  R0
    flop1 {87.36 6.72}  R0
    flop2 {87.36 50.40} MY
    flop3 {26.88 50.40} MY
}

file mkdir $out
set_thread_count $threads
set start [clock milliseconds]

# libraries and netlist
read_lef $tech_lef
read_lef $cell_lef
read_lef $flop_lef
read_lef $bias_lef
read_verilog $netlist
link_design cml_trial

# floorplan and tracks
initialize_floorplan -site CoreSite -die_area $die -core_area $die
source $platform/make_tracks.tcl

# blocks
foreach {name location orientation} $placements {
    place_macro -macro_name $name -location $location -orientation $orientation -exact
}

# VCC and VSS become special nets so that the blocks' Metal4 straps are
# seen as supply shapes, and no grid is built because only the signal pins
# are under trial
add_global_connection -net VCC -pin_pattern {^VCC$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

# ports on the west edge
set_io_pin_constraint -pin_names {Q Q_N IREF CK CK_N D D_N} -group -order \
    -region left:10-90
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2

# routing, with the platform's layer settings
set_global_routing_layer_adjustment Metal2-Metal5 0.05
set_routing_layers -signal Metal2-Metal5
tee -file $out/grt.log {global_route -verbose}

file delete $out/drt.rpt
tee -file $out/drt.log [list detailed_route -output_drc $out/drt.rpt -verbose 1]
set route_seconds [expr {([clock milliseconds] - $start) / 1000.0}]

write_def $out/cml_trial.def
write_db $out/cml_trial.odb

# router warnings
set channel [open $out/drt.log]
set log [read $channel]
close $channel
set warnings [dict create]
set on_pins 0
foreach line [split $log "\n"] {
    if {![regexp {^\[WARNING (DRT-[0-9]+)\] (.*)$} $line -> id text]} continue
    dict incr warnings $id
    if {[regexp {\m(cml_dff_di_1|cml_bias|flop[0-9]|bias)\M} $text]} {
        incr on_pins
        puts "on a block pin: $line"
    }
}
if {[regexp {message limit|will be suppressed} $log]} {
    error "router warnings were suppressed, so the counts are incomplete"
}
puts "DRT-0419 warnings: [expr {[dict exists $warnings DRT-0419] ? [dict get $warnings DRT-0419] : 0}]"
dict for {id count} $warnings {
    puts "router warnings $id: $count"
}
puts "router warnings naming block pins: $on_pins"

# routing result
set violations [drt_violations $out/drt.rpt]
puts "detailed route violations: $violations"
set unrouted {}
foreach net [[ord::get_db_block] getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[$net getWire] eq "NULL"} {
        lappend unrouted [$net getName]
    }
}
puts "unrouted signal nets: [llength $unrouted] $unrouted"
puts "supply nets VCC and VSS: connected to the block pins, not routed"
puts [format "floorplan and routing: %.1f s wall" $route_seconds]
if {[llength $unrouted] > 0} {
    error "unrouted signal nets remain: $unrouted"
}

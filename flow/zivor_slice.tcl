source [file join [file dirname [info script]] drt_report.tcl]

proc setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {
        return $::env($name)
    }
    return $default
}

set platform [setting PLATFORM_DIR /opt/orfs/flow/platforms/ihp-sg13g2]
set row_lefs [setting ROW_LEFS {lef/sync2_rb.lef lef/rstsync_ad.lef}]
set netlist [setting NETLIST flow/zivor_slice.v]
set out [setting BLOCK_DIR build/block]
set threads [setting THREADS 1]

# die and control region, in um and in sites and rows of the core
set die_width [setting DIE_WIDTH 89.76]
set die_height [setting DIE_HEIGHT 94.5]
set core_margin 17.5
set control_site [setting CONTROL_SITE 0]
set control_row [setting CONTROL_ROW 0]
set control_sites [setting CONTROL_SITES 100]
set control_rows [setting CONTROL_ROWS 8]

set fillers {sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1}

file mkdir $out
set_thread_count $threads
set start [clock milliseconds]

# libraries and netlist
read_lef $platform/lef/sg13g2_tech.lef
read_lef $platform/lef/sg13g2_stdcell.lef
foreach lef $row_lefs {
    read_lef $lef
}
read_verilog $netlist
link_design zivor_slice

# floorplan
initialize_floorplan -site CoreSite \
    -die_area [list 0 0 $die_width $die_height] \
    -core_area [list $core_margin $core_margin \
        [expr {$die_width - $core_margin}] [expr {$die_height - $core_margin}]]

# rows are kept in the control region only, because the rest of the core
# will hold the CML blocks, which sit on no rows
set block [ord::get_db_block]
set rows [$block getRows]
set site [[lindex $rows 0] getSite]
set site_width [$site getWidth]
set row_height [$site getHeight]
set core [$block getCoreArea]
set control_x [expr {[$core xMin] + $control_site * $site_width}]
set control_y [expr {[$core yMin] + $control_row * $row_height}]
if {$control_row + $control_rows > [llength $rows]
        || $control_x + $control_sites * $site_width > [$core xMax]} {
    error "control region of $control_sites sites by $control_rows rows does not fit the core"
}
set orients {}
foreach row $rows {
    lappend orients [$row getOrient]
    odb::dbRow_destroy $row
}
for {set index 0} {$index < $control_rows} {incr index} {
    set number [expr {$control_row + $index}]
    odb::dbRow_create $block ROW_$number $site $control_x \
        [expr {$control_y + $index * $row_height}] \
        [lindex $orients $number] HORIZONTAL $control_sites $site_width
}

source $platform/make_tracks.tcl

# supply grid of the kit
source $platform/pdn.tcl
pdngen

# ports
set control_low [expr {$control_y / 1000.0}]
set control_high [expr {$control_low + $control_rows * $row_height / 1000.0}]
set_io_pin_constraint -pin_names {CLK_CTL RST_N S1 S2 S3} -group -order \
    -region left:$control_low-$control_high
set_io_pin_constraint -pin_names {EN1 EN2 EN3} -group -order \
    -region right:$control_low-$control_high
place_pins -hor_layers Metal3 -ver_layers Metal2 -min_distance 2

# placement
global_placement -density 0.65
detailed_placement
check_placement

# global route and antennas
set_global_routing_layer_adjustment Metal2-Metal5 0.05
set_routing_layers -signal Metal2-Metal5
global_route -verbose
repair_antennas sg13g2_antennanp -diode_only
check_placement

# detailed route
file delete $out/drt.rpt
detailed_route -output_drc $out/drt.rpt -verbose 1

# fillers hold only the rails, so they go in after routing
filler_placement $fillers
global_connect
check_placement

# routing result
set violations [drt_violations $out/drt.rpt]
puts "detailed route violations: $violations"
if {![design_is_routed]} {
    error "unrouted nets remain"
}
set antennas [check_antennas -report_file $out/antenna.rpt]
if {![string is integer -strict $antennas]} {
    error "check_antennas gave '$antennas', not a count"
}
puts "antenna violations: $antennas"

report_design_area
puts "instances: [llength [$block getInsts]]"

# outputs
write_db $out/zivor_slice.odb
write_def $out/zivor_slice.def
write_verilog -remove_cells $fillers $out/zivor_slice.v

puts [format "place and route: %.1f s wall" [expr {([clock milliseconds] - $start) / 1000.0}]]
if {$violations > 0 || $antennas > 0} {
    error "$violations routing and $antennas antenna violations"
}

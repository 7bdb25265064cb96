#!/usr/bin/env tclsh
# usage: tclsh tools/energy_check.tcl LIBERTY NETLIST CORNER CELL
# runs go to build/energy_check/CELL/CORNER, or to ENERGY_RUNS when it is set

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] .. char liberty_read.tcl]

# cells whose clock only raises the output: two edges after the reset's release
set energy_check(cells) {
    rstsync_ad {ports {CLK RESET_B RST_N VDD VSS} output RST_N}
}
set energy_check(corners) {
    tt {section mos_tt vdd 1.2 temp 25}
    ss {section mos_ss vdd 1.08 temp 125}
}

# schedule in s: the release, two rising edges, and the window of the second;
# the clock falls halfway between the edges, and a master latch has settled
# long before the second (the characteriser waits 0.9 ns at ss)
set energy_check(release) 0.2e-9
set energy_check(first) 1e-9
set energy_check(second) 3e-9
set energy_check(window) 1e-9
set energy_check(options) "reltol=1e-3 method=gear"

# a factor of 2 or the other edge's figure lies far outside
set energy_check(tolerance) 0.10

proc energy_setting {key name field} {
    global energy_check
    if {![dict exists $energy_check($key) $name]} {error "no [string trimright $key s] $name"}
    return [dict get $energy_check($key) $name $field]
}

# the rising output energy's middle entry, in J, with its transition in s and load in F
proc energy_table {path corner cell} {
    set liberty [liberty_read $path]
    set library [lindex [liberty_groups $liberty library] 0 3]
    foreach {attribute key} {nom_voltage vdd nom_temperature temp} {
        set value [liberty_attribute $library $attribute]
        if {![string is double -strict $value] || $value != [energy_setting corners $corner $key]} {
            error "$path has $attribute $value, the $corner corner [energy_setting corners $corner $key]"
        }
    }
    set body [liberty_group $library cell $cell]
    set output [liberty_group $body pin [energy_setting cells $cell output]]
    set power [lindex [liberty_groups $output internal_power] 0 3]
    if {$power eq ""} {error "$cell has no internal_power on its output"}
    set table [liberty_table $library $power rise_power]
    set template [liberty_group $library power_lut_template [dict get $table template]]
    if {[liberty_attribute $template variable_1] ne "input_transition_time"
            || [liberty_attribute $template variable_2] ne "total_output_net_capacitance"} {
        error "rise_power is not indexed by the clock's transition and then the load"
    }
    set rows [dict get $table values]
    set row [expr {[llength $rows] / 2}]
    set column [expr {[llength [lindex $rows $row]] / 2}]
    return [dict create energy [expr {[liberty_middle $table] * 1e-15}] \
        slew [expr {[lindex [dict get $table index_1] $row] * 1e-9}] \
        load [expr {[lindex [dict get $table index_2] $column] * 1e-15}]]
}

# supply energy over the second edge, less C V2 of the rising output, in J
proc energy_measure {runs corner netlist cell slew load} {
    global energy_check
    set vdd [energy_setting corners $corner vdd]
    set ramp [expr {$slew / 0.6}]
    set clock [pwl_points $vdd 0.0 0 [list [list $energy_check(first) 1 $ramp] \
        [list [expr {($energy_check(first) + $energy_check(second)) / 2.0}] 0 $ramp] \
        [list $energy_check(second) 1 $ramp]] %.12g]
    set reset [pwl_points $vdd 0.0 0 [list [list $energy_check(release) 1 $ramp]] %.12g]
    set nodes [lmap port [energy_setting cells $cell ports] {expr {$port eq "VSS" ? 0 : [string tolower $port]}}]
    set start [expr {$energy_check(second) - $ramp / 2.0}]
    set stop [expr {$start + $energy_check(window)}]
    set output [string tolower [energy_setting cells $cell output]]
    set lines [list "$cell output energy at $corner" ".temp [energy_setting corners $corner temp]" \
        ".lib cornerMOSlv.lib [energy_setting corners $corner section]" ".option seed=1 $energy_check(options)" \
        ".include [file normalize $netlist]" "vsupply vdd 0 $vdd" "xdut [join $nodes] $cell" \
        "cload $output 0 $load" "vclk clk 0 pwl([join $clock])" "vreset_b reset_b 0 pwl([join $reset])" \
        ".tran 1p [format %.12g [expr {$stop + 0.1e-9}]] 0 5p" \
        ".meas tran charge integ i(vsupply) from=[format %.12g $start] to=[format %.12g $stop]" \
        ".meas tran before find v($output) at=[format %.12g $start]" \
        ".meas tran after find v($output) at=[format %.12g $stop]" .end]
    if {![file exists $netlist]} {error "no netlist $netlist"}
    set log [spice_exec $runs [join $lines "\n"]]
    set figures [dict create]
    foreach key {charge before after} {
        if {![regexp -line "^$key\\s*=\\s*(\\S+)" $log - value] || ![string is double -strict $value]} {
            error "ngspice in $runs printed no $key"
        }
        dict set figures $key $value
    }
    if {[dict get $figures before] > 0.1 * $vdd || [dict get $figures after] < 0.9 * $vdd} {
        error "$output went from [dict get $figures before] V to [dict get $figures after] V, not from 0 to $vdd"
    }
    # the source's current flows into its positive node, so the supply delivers -charge
    return [expr {-[dict get $figures charge] * $vdd - $load * $vdd * $vdd}]
}

proc energy_agrees {measured expected} {
    return [expr {abs($measured - $expected) <= $::energy_check(tolerance) * abs($expected)}]
}

proc energy_run {liberty netlist corner cell} {
    global env energy_check
    energy_setting cells $cell output
    energy_setting corners $corner vdd
    set table [energy_table $liberty $corner $cell]
    set runs [expr {[info exists env(ENERGY_RUNS)] ? $env(ENERGY_RUNS) : "build/energy_check/$cell/$corner"}]
    set measured [energy_measure $runs $corner $netlist $cell [dict get $table slew] [dict get $table load]]
    set expected [dict get $table energy]
    set passed [energy_agrees $measured $expected]
    puts [format "%s %s rise_power at %g ps and %g fF: Liberty %.2f fJ, simulated %.2f fJ  %s" $cell $corner \
        [expr {[dict get $table slew] * 1e12}] [expr {[dict get $table load] * 1e15}] [expr {$expected * 1e15}] \
        [expr {$measured * 1e15}] [expr {$passed ? "pass" : "FAIL"}]]
    return $passed
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tools/energy_check.tcl LIBERTY NETLIST CORNER CELL"
        exit 1
    }
    if {[catch {energy_run {*}$argv} passed]} {
        puts stderr "energy_check: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}

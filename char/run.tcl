#!/usr/bin/env tclsh
# usage: tclsh char/run.tcl OUTDIR CORNER...
# characterises every cell of char/cells.tcl from build/extracted and writes
# OUTDIR/zivor_cml_CORNER.lib; JOBS sets how many ngspice runs go side by side

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] liberty.tcl]

proc fail {message} {
    puts stderr "char: $message"
    exit 1
}

proc read_result {folder} {
    if {[catch {open $folder/result.tcl} channel]} {fail "no result in $folder"}
    set result [string trim [read $channel]]
    close $channel
    if {[catch {dict size $result}]} {fail "garbled result in $folder"}
    return $result
}

proc jobs_of {root corner cell} {
    set jobs {}
    set script [file join [file dirname [info script]] job.tcl]
    foreach slew [library_info slews] {
        lappend jobs [list delay $slew]
    }
    foreach kind {setup hold} {
        foreach direction {rise fall} {lappend jobs [list constraint $kind $direction]}
    }
    lappend jobs {capacitance data} {capacitance clock} {leakage}
    return [lmap job $jobs {
        set folder $root/$corner/$cell/[join $job _]
        list $folder [list [info nameofexecutable] $script $folder $corner $cell {*}$job]
    }]
}

if {[llength $argv] < 2} {fail "usage: run.tcl OUTDIR CORNER..."}
set corners [lassign $argv outdir]
set limit [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
if {![string is integer -strict $limit] || $limit < 1} {fail "JOBS must be a whole number, not '$limit'"}
set root build/char
set cell_names [dict keys $char_cells]

foreach cell [list {*}$cell_names {*}[library_info fixture_cells]] {
    if {![file exists $netlist_folder/$cell.spice]} {fail "no extracted netlist $netlist_folder/$cell.spice"}
}
foreach corner $corners {
    if {[catch {spice_corner $corner} message]} {fail $message}
}

set started [clock milliseconds]
set jobs {}
foreach corner $corners {
    file delete -force $root/$corner
    foreach cell $cell_names {lappend jobs {*}[jobs_of $root $corner $cell]}
}
# the bisections are the longest jobs, so they start first
set jobs [concat [lsearch -all -inline -glob $jobs *constraint_*] [lsearch -all -inline -not -glob $jobs *constraint_*]]
set failed [pool_run $jobs $limit]
foreach folder $failed {
    set channel [open $folder/job.log]
    puts stderr [string trim [read $channel]]
    close $channel
}
if {[llength $failed]} {fail "[llength $failed] of [llength $jobs] jobs failed"}

file mkdir $outdir
foreach corner $corners {
    lassign [spice_corner $corner] - - temp vdd
    set text [liberty_header [library_info name]_$corner $corner $vdd $temp]
    foreach cell $cell_names {
        set base $root/$corner/$cell
        set results [dict create]
        foreach slew [library_info slews] {
            dict set results delay $slew [read_result $base/delay_$slew]
        }
        foreach kind {setup hold} {
            foreach direction {rise fall} {
                dict set results $kind $direction [read_result $base/constraint_${kind}_$direction]
            }
        }
        foreach pair {data clock} {
            dict set results capacitance $pair [read_result $base/capacitance_$pair]
        }
        dict set results leakage [read_result $base/leakage]
        lappend text {*}[liberty_flop $cell $vdd $results]
    }
    lappend text "\}"
    set channel [open $outdir/[library_info name]_$corner.lib w]
    puts $channel [join $text "\n"]
    close $channel
}
puts "char: [llength $jobs] jobs at [join $corners { and }] in [expr {([clock milliseconds] - $started) / 1000}] s"

#!/usr/bin/env tclsh
# usage: tclsh char/run.tcl OUTDIR [LIBRARY] CORNER...
# characterises every cell of LIBRARY (default zivor_cml) in char/cells.tcl from
# build/extracted and writes OUTDIR/LIBRARY_CORNER.lib; JOBS sets how many
# ngspice runs go side by side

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

# each job as its folder name's parts: the job kind and its arguments
proc job_list {cell} {
    set jobs {}
    switch -- [cell_info $cell kind] {
        flop {
            foreach slew [library_info slews] {lappend jobs [list delay $slew]}
            foreach kind {setup hold} {
                foreach direction {rise fall} {lappend jobs [list constraint $kind $direction]}
            }
            lappend jobs {capacitance data} {capacitance clock} {leakage}
        }
        sync {
            foreach slew [library_info slews] {lappend jobs [list clock $slew] [list clear $slew]}
            if {[cell_info $cell data] ne ""} {
                foreach kind {setup hold} {
                    foreach direction {rise fall} {lappend jobs [list timing $kind $direction]}
                }
            }
            lappend jobs {timing recovery rise} {timing removal rise}
            lappend jobs {width clock high} {width clock low} {width reset low} {pins} {states}
        }
        default {error "no cell kind [cell_info $cell kind]"}
    }
    return $jobs
}

proc jobs_of {root corner cell} {
    set script [file join [file dirname [info script]] job.tcl]
    return [lmap job [job_list $cell] {
        set folder $root/$corner/$cell/[join $job _]
        list $folder [list [info nameofexecutable] $script $folder $corner $cell {*}$job]
    }]
}

# every job's result, under its kind and arguments
proc results_of {base cell} {
    set results [dict create]
    foreach job [job_list $cell] {
        dict set results {*}$job [read_result $base/[join $job _]]
    }
    return $results
}

if {[llength $argv] < 2} {fail "usage: run.tcl OUTDIR \[LIBRARY\] CORNER..."}
set corners [lassign $argv outdir]
if {[dict exists $char_libraries [lindex $corners 0]]} {
    set corners [lassign $corners library]
    library_use $library
}
if {![llength $corners]} {fail "usage: run.tcl OUTDIR \[LIBRARY\] CORNER..."}
set limit [expr {[info exists env(JOBS)] ? $env(JOBS) : 2}]
if {![string is integer -strict $limit] || $limit < 1} {fail "JOBS must be a whole number, not '$limit'"}
set root build/char
set cell_names [library_cells]

foreach cell [list {*}$cell_names {*}[library_info fixture_cells]] {
    if {![file exists $netlist_folder/$cell.spice]} {fail "no extracted netlist $netlist_folder/$cell.spice"}
}
foreach corner $corners {
    if {[catch {library_corner $corner} message]} {fail $message}
}
foreach cell $cell_names {
    if {[catch {cell_area $cell} message]} {fail $message}
}

set started [clock milliseconds]
set jobs {}
foreach corner $corners {
    foreach cell $cell_names {
        file delete -force $root/$corner/$cell
        lappend jobs {*}[jobs_of $root $corner $cell]
    }
}
# the bisections are the longest jobs, so they start first
set jobs [concat [lsearch -all -inline -regexp $jobs {constraint_|timing_|width_}] \
    [lsearch -all -inline -not -regexp $jobs {constraint_|timing_|width_}]]
set failed [pool_run $jobs $limit]
foreach folder $failed {
    set channel [open $folder/job.log]
    puts stderr [string trim [read $channel]]
    close $channel
}
if {[llength $failed]} {fail "[llength $failed] of [llength $jobs] jobs failed"}

file mkdir $outdir
foreach corner $corners {
    lassign [library_corner $corner] - temp vdd
    set extra {}
    if {"sync" in [lmap cell $cell_names {cell_info $cell kind}]} {set extra [sync_templates]}
    set text [liberty_header [library_info name]_$corner $corner $vdd $temp $extra]
    foreach cell $cell_names {
        set results [results_of $root/$corner/$cell $cell]
        switch -- [cell_info $cell kind] {
            flop {lappend text {*}[liberty_flop $cell $vdd [flop_results $results]]}
            sync {lappend text {*}[liberty_sync $cell $vdd $results]}
        }
    }
    lappend text "\}"
    set channel [open $outdir/[library_info name]_$corner.lib w]
    puts $channel [join $text "\n"]
    close $channel
}
puts "char: [llength $jobs] jobs at [join $corners { and }] in [expr {([clock milliseconds] - $started) / 1000}] s"

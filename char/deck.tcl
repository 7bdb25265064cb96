# ngspice decks for the characteriser, and a pool that runs jobs side by side

source [file join [file dirname [info script]] .. tools spice.tcl]
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] wave.tcl]

set spice_options "reltol=1e-4 method=gear"
set netlist_folder [expr {[info exists env(NETLISTS)] ? $env(NETLISTS) : "build/extracted"}]

# a pin's drive: logic value at the start, then {time value ramp} at each change,
# time being the middle of a straight ramp over the full swing
proc pwl_points {high low initial changes} {
    set value [expr {$initial ? $high : $low}]
    set points [list 0 $value]
    set last 0
    foreach change [lsort -real -index 0 $changes] {
        lassign $change time next ramp
        set begin [expr {$time - $ramp / 2.0}]
        if {$begin <= $last} {error "drive changes overlap at $time"}
        set next_value [expr {$next ? $high : $low}]
        lappend points [format %.6g $begin] $value [format %.6g [expr {$time + $ramp / 2.0}]] $next_value
        set last [expr {$time + $ramp / 2.0}]
        set value $next_value
    }
    return $points
}

proc spice_name {port} {
    return [string tolower $port]
}

# drives: pin -> {initial changes}, complements follow their pin;
# lines: the control section's analysis and output lines
proc deck_text {cell corner drives load lines} {
    lassign [spice_corner $corner] hbt res temp vdd
    set high $vdd
    set low [expr {$vdd - 0.3}]

    set text [list "$cell characterisation at $corner" \
        ".param vdd=$vdd" ".temp $temp" \
        ".lib cornerHBT.lib $hbt" ".lib cornerRES.lib $res" \
        ".option seed=1 $::spice_options" \
        ".include [file normalize $::netlist_folder/$cell.spice]"]
    foreach helper [library_info fixture_cells] {
        lappend text ".include [file normalize $::netlist_folder/$helper.spice]"
    }

    # the cell has a supply of its own, so that its current is read apart from the fixture's
    lappend text "vcc vcc 0 $vdd" "vcell vcell 0 $vdd" {*}[library_info fixture]
    set nodes [lmap port [cell_info $cell ports] {
        switch -- $port {
            VCC {string cat vcell}
            VSS {string cat 0}
            default {spice_name $port}
        }
    }]
    lappend text "xdut [join $nodes] $cell"

    foreach {output -} [cell_info $cell outputs] {
        lappend text "cload_[spice_name $output] [spice_name $output] 0 ${load}f"
    }

    foreach pair [list [cell_info $cell data] [cell_info $cell clock]] {
        lassign $pair true complement
        if {![dict exists $drives $true]} {error "no drive for $true"}
        lassign [dict get $drives $true] initial changes
        set inverse [lmap change $changes {lreplace $change 1 1 [expr {![lindex $change 1]}]}]
        foreach pin [list $true $complement] start [list $initial [expr {!$initial}]] list [list $changes $inverse] {
            set points [pwl_points $high $low $start $list]
            lappend text "v[spice_name $pin] [spice_name $pin] 0 pwl([join $points])"
        }
    }

    lappend text .control set\ wr_singlescale set\ wr_vecnames {*}$lines .endc .end
    return [join $text "\n"]
}

# jobs: list of {folder command}; at most limit run at once
proc pool_run {jobs limit} {
    global pool
    set pool(queue) $jobs
    set pool(running) 0
    set pool(failed) {}
    pool_fill $limit
    while {$pool(running) > 0} {vwait pool(running)}
    return $pool(failed)
}

proc pool_fill {limit} {
    global pool
    while {$pool(running) < $limit && [llength $pool(queue)]} {
        set pool(queue) [lassign $pool(queue) job]
        lassign $job folder command
        file mkdir $folder
        set channel [open |[list {*}$command 2>@1] r]
        fconfigure $channel -blocking 0
        set pool(log,$channel) ""
        fileevent $channel readable [list pool_read $channel $folder $limit]
        incr pool(running)
    }
}

proc pool_read {channel folder limit} {
    global pool
    append pool(log,$channel) [read $channel]
    if {![eof $channel]} return

    fconfigure $channel -blocking 1
    set failed [catch {close $channel}]
    set log [open $folder/job.log w]
    puts -nonewline $log $pool(log,$channel)
    close $log
    unset pool(log,$channel)
    if {$failed} {lappend pool(failed) $folder}
    incr pool(running) -1
    pool_fill $limit
}

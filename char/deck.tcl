# ngspice decks for the characteriser, and a pool that runs jobs side by side

source [file join [file dirname [info script]] .. tools spice.tcl]
source [file join [file dirname [info script]] cells.tcl]
source [file join [file dirname [info script]] wave.tcl]

set netlist_folder [expr {[info exists env(NETLISTS)] ? $env(NETLISTS) : "build/extracted"}]

proc spice_name {port} {
    return [string tolower $port]
}

# pin groups that a deck drives: each is {true complement} or a single pin
proc cell_inputs {cell} {
    set groups [list [cell_info $cell data] [cell_info $cell clock]]
    if {[cell_has $cell reset]} {lappend groups [cell_info $cell reset]}
    return [lsearch -all -inline -not -exact $groups {}]
}

# drives: pin -> {initial changes}, complements follow their pin;
# lines: the control section's analysis and output lines
proc deck_text {cell corner drives load lines} {
    lassign [library_corner $corner] models temp vdd
    set high $vdd
    set low [library_low $vdd]

    set text [list "$cell characterisation at $corner" ".param vdd=$vdd" ".temp $temp"]
    foreach model $models {lappend text ".lib [join $model]"}
    lappend text ".option seed=1 [library_info spice_options]" \
        ".include [file normalize $::netlist_folder/$cell.spice]"
    foreach helper [library_info fixture_cells] {
        lappend text ".include [file normalize $::netlist_folder/$helper.spice]"
    }

    # the cell has a supply of its own, so that its current is read apart from the fixture's
    set supply [library_info supply]
    if {[llength [library_info fixture]]} {
        lappend text "[spice_name $supply] [spice_name $supply] 0 $vdd"
    }
    lappend text "vcell vcell 0 $vdd" {*}[library_info fixture]
    set nodes [lmap port [cell_info $cell ports] {
        if {$port eq $supply} {
            string cat vcell
        } elseif {$port eq "VSS"} {
            string cat 0
        } else {
            spice_name $port
        }
    }]
    lappend text "xdut [join $nodes] $cell"

    foreach {output -} [cell_info $cell outputs] {
        lappend text "cload_[spice_name $output] [spice_name $output] 0 ${load}f"
    }

    foreach group [cell_inputs $cell] {
        lassign $group true complement
        if {![dict exists $drives $true]} {error "no drive for $true"}
        lassign [dict get $drives $true] initial changes
        set points [pwl_points $high $low $initial $changes]
        lappend text "v[spice_name $true] [spice_name $true] 0 pwl([join $points])"
        if {$complement ne ""} {
            set inverse [lmap change $changes {lreplace $change 1 1 [expr {![lindex $change 1]}]}]
            set points [pwl_points $high $low [expr {!$initial}] $inverse]
            lappend text "v[spice_name $complement] [spice_name $complement] 0 pwl([join $points])"
        }
    }

    lappend text .control set\ wr_singlescale set\ wr_vecnames {*}$lines .endc .end
    return [join $text "\n"]
}

# an ngspice that stays up for the whole of a job, so that the kit's models
# are read once; runs go to it as control lines through a pipe
proc session_open {folder cell corner drives load} {
    global sessions
    file mkdir $folder
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    set channel [open $folder/session.sp w]
    puts $channel [deck_text $cell $corner $drives $load {}]
    close $channel

    set here [pwd]
    cd $folder
    set failed [catch {open |[list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 OMP_THREAD_LIMIT=1 ngspice -p session.sp 2>@1] r+} channel]
    cd $here
    if {$failed} {error "ngspice did not start in $folder: $channel"}
    fconfigure $channel -buffering line
    set session [list $channel [file normalize $folder] [dict keys $drives] [dict keys [cell_info $cell outputs]]]
    set sessions($channel) [open $folder/session.log w]
    session_send $session {}
    return $session
}

# sends control lines and returns what ngspice printed for them; any error fails
proc session_send {session lines} {
    global sessions
    lassign $session channel folder
    set marker "@@ngspice ready@@"
    puts $channel [join [list {*}$lines "echo $marker"] "\n"]
    flush $channel
    set log ""
    while {[gets $channel line] >= 0} {
        if {$line eq $marker} {
            puts -nonewline $sessions($channel) $log
            flush $sessions($channel)
            if {[regexp -line -nocase {^.*(\merror\M|no such command).*$} $log found]} {
                error "ngspice in $folder: [string trim $found]"
            }
            return $log
        }
        append log $line "\n"
    }
    puts -nonewline $sessions($channel) $log
    catch {close $channel}
    error "ngspice in $folder stopped: [string trim [lindex [split [string trim $log] "\n"] end]]"
}

proc session_close {session} {
    global sessions
    lassign $session channel
    catch {puts $channel "quit 0"; flush $channel}
    catch {close $channel}
    close $sessions($channel)
    unset sessions($channel)
}

# one transient of a session with new drives and load; points: pin -> pwl
# points; returns the waveform
proc session_wave {session name corner points load step stop vectors} {
    lassign $session channel folder pins outputs
    set lines {}
    dict for {pin values} $points {
        if {$pin ni $pins} {error "the session drives no pin $pin"}
        lappend lines "alter @v[spice_name $pin]\[pwl\] = \[ [join $values] \]"
    }
    foreach output $outputs {
        lappend lines "alter cload_[spice_name $output] = [format %g [expr {$load * 1e-15}]]"
    }
    file delete $folder/$name.txt
    lappend lines "tran 1p [format %.12g $stop] 0 $step" "wrdata $name.txt [join $vectors]" "destroy all"
    session_send $session $lines
    return [wave_read $folder/$name.txt]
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
        # the cost ledger reads each job's cpu time from time.txt
        set timed [list /usr/bin/time -o $folder/time.txt -f "wall %e user %U system %S" {*}$command]
        set channel [open |[list {*}$timed 2>@1] r]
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

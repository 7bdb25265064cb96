#!/usr/bin/env tclsh
# usage: tclsh char/job.tcl FOLDER CORNER CELL KIND ARGS...
# writes FOLDER/result.tcl, a dict of what was measured

source [file join [file dirname [info script]] deck.tcl]
source [file join [file dirname [info script]] sync.tcl]

# schedule in s: two clock edges set the state and the third is measured
set char(prepare_edge) 0.15e-9
set char(prepare_fall) 0.4e-9
set char(data_time) 0.5e-9
set char(edge) 0.75e-9
set char(settle) 1.0e-9
set char(ramp_default) [expr {0.030e-9 / 0.6}]
set char(least_swing) 0.15
set char(pushout) 0.10
set char(max_step) 2p
set char(resolution) 0.5e-12
set char(first_width) 8e-12
set char(widenings) 10

# a constraint run goes on from the latest snapshot that its drives agree
# with up to a margin after it, or runs whole; the first setup snapshot serves
# the reference runs, and the later ones sit just before the clock ramps
# (from 0.683, 0.725 and 0.742 ns) and the data ramps.  The margin is two
# steps, as a snapshot lands up to a step late and the first step after it
# must not pass over a ramp
set char(snapshots) {setup {0.5e-9 0.65e-9 0.69e-9 0.71e-9} hold {0.67e-9 0.71e-9 0.73e-9}}
set char(snapshot_margin) 10e-12
set char(snapshot_tolerance) 1e-3

proc ramp {slew_ns} {
    return [expr {$slew_ns * 1e-9 / 0.6}]
}

# the npn13G2 model's self-heating can stop a run with a time step too small
# near a marginal capture; such a run is repeated once at half the step, and
# a second stop fails the job. Only the vectors written are kept, which halves
# the time of a run on a large rc netlist.
proc run_wave {folder cell corner drives load stop vectors} {
    set step $::char(max_step)
    foreach attempt {1 2} {
        set lines [list "save [join $vectors]" "tran 1p [format %.6g $stop] 0 $step" "wrdata wave.txt [join $vectors]"]
        set failed [catch {spice_exec $folder [deck_text $cell $corner $drives $load $lines]} message]
        if {!$failed} {return [wave_read $folder/wave.txt]}
        if {$attempt == 2 || ![regexp {Timestep too small} [read_file $folder/run.log]]} {error $message}
        file rename -force $folder/run.log $folder/run.first.log
        set step [expr {[string trimright $step p] / 2.0}]p
    }
}

proc read_file {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc corner_vdd {corner} {
    return [lindex [library_corner $corner] 2]
}

# pwl points of every driven pin and its complement, as deck_text draws them
proc drive_points {cell corner drives} {
    set high [corner_vdd $corner]
    set low [library_low $high]
    set points [dict create]
    foreach group [cell_inputs $cell] {
        lassign $group true complement
        if {![dict exists $drives $true]} {error "no drive for $true"}
        lassign [dict get $drives $true] initial changes
        dict set points $true [pwl_points $high $low $initial $changes]
        if {$complement ne ""} {
            set inverse [lmap change $changes {lreplace $change 1 1 [expr {![lindex $change 1]}]}]
            dict set points $complement [pwl_points $high $low [expr {!$initial}] $inverse]
        }
    }
    return $points
}

# control lines that give a session's sources new pwl points
proc drive_alters {points} {
    return [lmap {pin pairs} $points {string cat "alter @v[spice_name $pin]\[pwl\] = \[ [join $pairs] \]"}]
}

# the first time at which two sets of drives part: the start of the earliest
# ramp that only one of them has, or 0 when a pin starts apart
proc drives_part {first second} {
    set earliest Inf
    foreach pin [lsort -unique [concat [dict keys $first] [dict keys $second]]] {
        if {![dict exists $first $pin] || ![dict exists $second $pin]} {error "only one set of drives has $pin"}
        lassign [dict get $first $pin] initial changes
        lassign [dict get $second $pin] other_initial other_changes
        if {$initial != $other_initial} {return 0.0}
        foreach change [concat $changes $other_changes] {
            if {$change in $changes && $change in $other_changes} continue
            lassign $change time - ramp
            set earliest [expr {min($earliest, $time - $ramp / 2.0)}]
        }
    }
    return $earliest
}

# a transient run once and saved (snsave) at each of times; every run that goes
# on from one skips the operating point, which took two thirds of a run at ss,
# and the edges before it.  After the last snapshot the run goes on with the
# check drives to stop (check.txt), for snapshot_check
proc snapshot_open {folder cell corner drives load stop times check vectors} {
    global char
    if {![llength $times] || $times ne [lsort -real $times] || [lindex $times end] >= $stop} {
        error "snapshots at '$times' do not rise within the run's $stop s"
    }
    if {[snapshot_index $times [drives_part $drives $check]] != [llength $times] - 1} {
        error "the check drives part from the snapshots' before [lindex $times end] s"
    }
    set session [session_open $folder $cell $corner $drives $load]
    set lines {}
    set command "tran 1p [format %.12g $stop] 0 $char(max_step)"
    foreach time $times index [lsearch -all $times *] {
        lappend lines "stop when time > [format %.12g $time]" $command "snsave snapshot$index.bin" "delete all"
        set command resume
    }

    # an altered source sets no breakpoints at its new corners in a running
    # transient, as a reloaded one does, so a stop at each corner sets them
    set points [drive_points $cell $corner $check]
    set corners {}
    dict for {pin pairs} $points {
        foreach {time -} $pairs {
            if {$time > [lindex $times end]} {lappend corners $time}
        }
    }
    set corners [lsort -real -unique $corners]
    lappend lines {*}[drive_alters $points]
    foreach index [lsearch -all $corners *] {
        lappend lines {*}[lmap later [lrange $corners $index end] {string cat "stop when time > " $later}] \
            resume "delete all"
    }
    lappend lines resume "wrdata check.txt [join $vectors]" "destroy all" "remcirc"
    file delete $folder/check.txt
    session_send $session $lines
    foreach index [lsearch -all $times *] {
        if {![file exists $folder/snapshot$index.bin]} {error "no snapshot $index in $folder"}
    }
    return [list $session $cell $corner $drives $times $load $check $vectors]
}

proc snapshot_close {snapshot} {
    session_close [lindex $snapshot 0]
}

# the latest snapshot that drives parting at time can go on from, or -1
proc snapshot_index {times part} {
    global char
    set found -1
    foreach time $times index [lsearch -all $times *] {
        if {$time + $char(snapshot_margin) <= $part} {set found $index}
    }
    return $found
}

# the rest of a snapshot's run with new drives, which must agree with its own
# up to the snapshot
proc snapshot_wave {snapshot index name drives vectors} {
    lassign $snapshot session cell corner base times
    set folder [lindex $session 1]
    if {$index < 0 || $index > [snapshot_index $times [drives_part $base $drives]]} {
        error "$name parts from the drives of snapshot $index too soon"
    }
    set lines [list "snload session.sp snapshot$index.bin" {*}[drive_alters [drive_points $cell $corner $drives]]]
    lappend lines resume "wrdata $name.txt [join $vectors]" "destroy all" "remcirc"
    file delete $folder/$name.txt
    session_send $session $lines
    return [wave_read $folder/$name.txt]
}

# snsave keeps only what the circuit's state vectors hold (a transmission
# line's history is lost, for one), so the check drives also go on from the
# last snapshot, and their voltages must agree with the run that saved it to
# within the tolerance
proc snapshot_check {snapshot} {
    global char
    lassign $snapshot session cell corner base times - check vectors
    set index [expr {[llength $times] - 1}]
    set resumed [snapshot_wave $snapshot $index check_resumed $check $vectors]
    set whole [wave_read [lindex $session 1]/check.txt]
    set whole_times [wave_column $whole time]
    foreach vector [lsearch -all -inline -glob $vectors v(*)] {
        foreach time [wave_column $resumed time] value [wave_column $resumed $vector] {
            set difference [expr {abs($value - [wave_at $whole_times [wave_column $whole $vector] $time])}]
            if {$difference > $char(snapshot_tolerance)} {
                error "the check from snapshot $index differs from the run that saved it by [format %.4f $difference] V in $vector at $time s"
            }
        }
    }
}

# a constraint run from the snapshot where its drives allow, else whole; a
# resumed run that fails (a time step too small, say) is run again whole, which
# can also halve the step
proc snapshot_or_whole {snapshot name drives stop vectors} {
    lassign $snapshot session cell corner base times load
    set index [snapshot_index $times [drives_part $base $drives]]
    if {$index >= 0} {
        if {![catch {snapshot_wave $snapshot $index $name $drives $vectors} wave]} {return $wave}
        puts "$name: $wave; run again from the start"
        foreach line {"destroy all" remcirc} {catch {session_send $session [list $line]}}
        if {[catch {session_send $session {}} message]} {error "the snapshot session ended: $message"}
    }
    return [run_wave [lindex $session 1]/$name $cell $corner $drives $load $stop $vectors]
}

# drives of a clocked capture of value: the third clock edge takes it, with
# the data change placed offset seconds before that edge (setup) or after it (hold)
proc capture_drives {cell kind value offset clock_slew data_slew} {
    global char
    set clock [list 0 [list [list $char(prepare_edge) 1 $char(ramp_default)] [list $char(prepare_fall) 0 $char(ramp_default)] \
        [list $char(edge) 1 [ramp $clock_slew]]]]
    switch -- $kind {
        setup {set data [list [expr {!$value}] [list [list [expr {$char(edge) - $offset}] $value [ramp $data_slew]]]]}
        hold {
            set data [list [expr {!$value}] [list [list $char(data_time) $value $char(ramp_default)] \
                [list [expr {$char(edge) + $offset}] [expr {!$value}] [ramp $data_slew]]]]
        }
        delay {set data [list [expr {!$value}] [list [list $char(data_time) $value $char(ramp_default)]]]}
        default {error "no capture kind $kind"}
    }
    lassign [cell_info $cell clock] clock_pin
    lassign [cell_info $cell data] data_pin
    return [dict create $clock_pin $clock $data_pin $data]
}

# the drives that every capture of one kind and value shares up to the snapshot
proc capture_base {cell kind value} {
    lassign [cell_info $cell clock] clock_pin
    lassign [cell_info $cell data] data_pin
    set drives [capture_drives $cell $kind $value 0.0 0.030 0.030]
    lassign [dict get $drives $clock_pin] clock_initial clock_changes
    lassign [dict get $drives $data_pin] data_initial data_changes
    return [dict create $clock_pin [list $clock_initial [lrange $clock_changes 0 end-1]] \
        $data_pin [list $data_initial [lrange $data_changes 0 end-1]]]
}

proc capture_vectors {cell} {
    lassign [cell_info $cell clock] clock_pin
    set outputs [dict keys [cell_info $cell outputs]]
    return [list v([spice_name $clock_pin]) {*}[lmap pin $outputs {string cat v([spice_name $pin])}] i(vcell)]
}

proc capture {folder cell corner kind value offset clock_slew data_slew load stop} {
    set drives [capture_drives $cell $kind $value $offset $clock_slew $data_slew]
    return [run_wave $folder $cell $corner $drives $load $stop [capture_vectors $cell]]
}

proc measure_edge {wave cell corner clock_slew output} {
    global char
    lassign [cell_info $cell clock] clock_pin
    set times [wave_column $wave time]
    set start [expr {$char(edge) - [ramp $clock_slew] / 2.0}]
    set level [expr {[corner_vdd $corner] - 0.15}]
    return [edge_measure $times [wave_column $wave v([spice_name $clock_pin])] rise \
        [wave_column $wave v([spice_name $output])] $level $start $char(least_swing)]
}

# energy drawn by the cell beyond its static power, from the edge's start to the run's end
proc measure_energy {wave corner start} {
    set times [wave_column $wave time]
    set power [lmap current [wave_column $wave i(vcell)] {expr {-$current * [corner_vdd $corner]}}]
    set static [wave_at $times $power $start]
    set stop [lindex $times end]
    return [expr {[wave_integral $times $power $start $stop] - $static * ($stop - $start)}]
}

# the library's options for the jobs of one kind
proc job_options {kind} {
    global char_library
    if {[dict exists $char_library job_options $kind]} {
        dict append char_library spice_options " [dict get $char_library job_options $kind]"
    }
}

# delay, slew and energy of both outputs at every load, for one clock slew
proc job_delay {folder corner cell slew} {
    global char
    job_options delay
    set result [dict create]
    foreach load [library_info loads] {
        foreach value {1 0} {
            set run $folder/load${load}_d$value
            set wave [capture $run $cell $corner delay $value 0 $slew 0.030 $load [expr {$char(edge) + $char(settle)}]]
            foreach output [dict keys [cell_info $cell outputs]] sense [list $value [expr {!$value}]] {
                set measured [measure_edge $wave $cell $corner $slew $output]
                if {[dict get $measured direction] ne [expr {$sense ? "rise" : "fall"}]} {
                    error "$output went the wrong way when $value was captured in $run"
                }
                set start [expr {$char(edge) - [ramp $slew] / 2.0}]
                dict set measured energy [measure_energy $wave $corner $start]
                dict set result $load $output [dict get $measured direction] $measured
            }
        }
    }
    return $result
}

# a capture passes when the output went to the value within the pushout of the reference delay
proc capture_verdict {measured value reference} {
    global char
    if {[dict get $measured direction] ne [expr {$value ? "rise" : "fall"}]} {return 0}
    return [expr {[dict get $measured delay] <= (1.0 + $char(pushout)) * $reference}]
}

# the log of a capture's pushout over the limit (negative passes), which
# grows about linearly as the data change nears the clock edge; empty when the
# output went the wrong way or no later than the reference
proc capture_margin {measured value reference} {
    global char
    set pushout [expr {[dict get $measured delay] / $reference - 1.0}]
    if {[dict get $measured direction] ne [expr {$value ? "rise" : "fall"}] || $pushout <= 0} {return ""}
    return [expr {log($pushout / $char(pushout))}]
}

# verdict and margin of a capture
proc capture_outcome {snapshot name kind value clock_slew data_slew reference offset} {
    global char
    lassign $snapshot - cell corner
    set drives [capture_drives $cell $kind $value $offset $clock_slew $data_slew]
    set wave [snapshot_or_whole $snapshot $name $drives [expr {$char(edge) + 0.3e-9}] [capture_vectors $cell]]
    lassign [dict keys [cell_info $cell outputs]] output
    if {[catch {measure_edge $wave $cell $corner $clock_slew $output} measured]} {return 0}
    return [list [capture_verdict $measured $value $reference] [capture_margin $measured $value $reference]]
}

# least passing value on a grid of step, searched from a guess.  probe takes a
# value and answers a verdict, or a verdict and a margin that changes sign
# with it (negative passes).  Without margins the guess and a point width away
# (at least one step) make the first bracket, which doubles outwards while it
# misses, and a bisection ends it.  Margins place the next point where they
# foretell the sign change: outwards just across it, between the doubling
# reach and four times it, and inside a bracket at the nearest point, until
# two such points in a row fail to halve the bracket.  slope_name names the
# caller's margin per step, read as a first estimate and left at the one
# measured across the answer
proc search_least {probe guess step what {widenings 10} {width 0} {slope_name ""}} {
    foreach number [list $guess $step $width] {
        if {![string is double -strict $number]} {error "$what: no search from '$guess' in steps of '$step'"}
    }
    if {$step <= 0 || $width < 0} {error "$what: no search in steps of $step from a width of $width"}
    set slope ""
    if {$slope_name ne ""} {
        upvar 1 $slope_name carried
        if {[info exists carried]} {set slope $carried}
    }
    set index [expr {round($guess / $step)}]
    set reach [expr {max(1, round($width / $step))}]
    set margins [dict create]
    set low ""
    set high ""
    set guided 0
    set slow 0
    set count 0
    set next $index
    while 1 {
        set before [expr {$low ne "" && $high ne "" ? $high - $low : ""}]
        lassign [search_outcome $probe [expr {$next * $step}] $what] passes margin
        if {$margin ne ""} {dict set margins $next $margin}
        if {$passes} {set high $next} else {set low $next}
        if {$low ne "" && $high ne ""} {
            if {$high - $low <= 1} break
            if {$guided} {set slow [expr {2 * ($high - $low) > $before ? $slow + 1 : 0}]}
            set turn [search_turn $margins $low $high $slope]
            set guided [expr {$turn ne "" && $slow < 2}]
            if {$guided} {
                set next [expr {min(max(round($turn), $low + 1), $high - 1)}]
            } else {
                set next [expr {($low + $high) / 2}]
                set slow 0
            }
            continue
        }

        # one side only
        if {$next != $index} {
            if {[incr count] >= $widenings} {
                if {$passes} {error "$what still passes at [expr {$high * $step}] s"}
                error "$what passes nowhere up to [expr {$low * $step}] s"
            }
            set reach [expr {$reach * 2}]
        }
        set turn [search_turn $margins $low $high $slope]
        if {$high ne ""} {
            set next [expr {$index - $reach}]
            if {$turn ne ""} {set next [expr {min(max(int(ceil($turn)) - 1, $index - 4 * $reach), $next)}]}
        } else {
            set next [expr {$index + $reach}]
            if {$turn ne ""} {set next [expr {max(min(int(ceil($turn)), $index + 4 * $reach), $next)}]}
        }
    }

    if {[dict exists $margins $low] && [dict exists $margins $high]} {
        set measured [expr {[dict get $margins $high] - [dict get $margins $low]}]
        if {$measured < 0} {set slope $measured}
    }
    if {$slope_name ne ""} {set carried $slope}
    return [expr {$high * $step}]
}

# a probe's answer as a verdict and a finite margin, which may be empty
proc search_outcome {probe value what} {
    set answer [{*}$probe $value]
    lassign $answer passes margin
    if {[llength $answer] > 2 || ![string is boolean -strict $passes] || ($margin ne ""
            && ([catch {expr {abs($margin) < Inf}} finite] || !$finite))} {
        error "$what: the probe at $value s answered '$answer'"
    }
    return [list [string is true $passes] $margin]
}

# the index at which the margins foretell the sign change: between the
# bracket's ends where both have one, else from the end nearest the change
# with the slope of its side's two nearest margins or the given slope; empty
# when they foretell nothing, or when the margins rise with the index
proc search_turn {margins low high slope} {
    set known [lsort -integer [dict keys $margins]]
    if {$low ne "" && $high ne "" && [dict exists $margins $low] && [dict exists $margins $high]} {
        set above [dict get $margins $low]
        set below [dict get $margins $high]
        if {$above <= $below} {return ""}
        return [expr {$low + ($high - $low) * $above / ($above - $below)}]
    }
    if {$high ne "" && [dict exists $margins $high]} {
        set from $high
        set pair [lrange [lmap point $known {expr {$point >= $high ? $point : [continue]}}] 0 1]
    } elseif {$low ne "" && [dict exists $margins $low]} {
        set from $low
        set pair [lrange [lmap point $known {expr {$point <= $low ? $point : [continue]}}] end-1 end]
    } else {
        return ""
    }
    if {[llength $pair] == 2} {
        lassign $pair first second
        set measured [expr {([dict get $margins $second] - [dict get $margins $first]) / double($second - $first)}]
        if {$measured < 0} {set slope $measured}
    }
    if {$slope eq "" || $slope >= 0} {return ""}
    return [expr {$from - [dict get $margins $from] / double($slope)}]
}

# a table entry's first guess: its left neighbour moved as the row above moved
# between the same columns, or the entry above at a row's start
proc table_guess {table rows columns row column} {
    set row_index [lsearch -exact $rows $row]
    set column_index [lsearch -exact $columns $column]
    if {$row_index < 0 || $column_index < 0} {error "no table entry $row, $column"}
    if {$row_index == 0 && $column_index == 0} {return 0.0}
    set above [lindex $rows [expr {$row_index - 1}]]
    if {$column_index == 0} {return [dict get $table $above $column]}
    set left [lindex $columns [expr {$column_index - 1}]]
    set guess [dict get $table $row $left]
    if {$row_index > 0} {
        set guess [expr {$guess + [dict get $table $above $column] - [dict get $table $above $left]}]
    }
    return $guess
}

# setup or hold of one data edge over the whole table, each entry searched from its neighbours
proc job_constraint {folder corner cell kind direction} {
    global char
    # a run only has to decide a verdict, so it takes a coarser step
    set char(max_step) 5p
    set value [expr {$direction eq "rise"}]
    if {$kind eq "hold"} {set value [expr {!$value}]}
    lassign [dict keys [cell_info $cell outputs]] output
    set stop [expr {$char(edge) + 0.3e-9}]
    set slews [library_info slews]
    set vectors [capture_vectors $cell]
    set check [capture_drives $cell $kind $value 0.0 [lindex $slews 0] [lindex $slews 0]]
    set snapshot [snapshot_open $folder/runs $cell $corner [capture_base $cell $kind $value] 30 $stop \
        [dict get $char(snapshots) $kind] $check $vectors]
    snapshot_check $snapshot
    set result [dict create]
    set slope ""
    foreach clock_slew $slews {
        set drives [capture_drives $cell $kind $value 0.2e-9 $clock_slew 0.030]
        set wave [snapshot_or_whole $snapshot ref$clock_slew $drives $stop $vectors]
        set reference [dict get [measure_edge $wave $cell $corner $clock_slew $output] delay]
        foreach data_slew $slews {
            set ::probe_count 0
            set probe [list constraint_probe $snapshot c${clock_slew}_d$data_slew $kind $value $clock_slew $data_slew $reference]
            set guess [table_guess $result $slews $slews $clock_slew $data_slew]
            set width [expr {[dict size $result] ? 0 : $char(first_width)}]
            dict set result $clock_slew $data_slew \
                [search_least $probe $guess $char(resolution) "$kind of $value" $char(widenings) $width slope]
        }
    }
    snapshot_close $snapshot
    return $result
}

proc constraint_probe {snapshot point kind value clock_slew data_slew reference offset} {
    capture_outcome $snapshot ${point}_s[incr ::probe_count] $kind $value $clock_slew $data_slew $reference $offset
}

# charge over swing into each pin of a pair, both ways, with the other pair at
# each level, and for the clock the energy of each edge; the data runs end
# with their charge window, as their energy is written nowhere
proc job_capacitance {folder corner cell pair} {
    global char
    set pins [cell_info $cell $pair]
    set other [expr {$pair eq "data" ? "clock" : "data"}]
    lassign [cell_info $cell $other] other_pin
    set start [expr {$char(edge) - $char(ramp_default) / 2.0}]
    set stop [expr {$start + $char(ramp_default) + 0.4e-9}]
    set end [expr {$pair eq "clock" ? $char(edge) + 0.8e-9 : $stop + 20e-12}]
    set result [dict create]
    foreach level {0 1} {
        set charges [dict create]
        foreach value {1 0} {
            set drives [dict create $other_pin [list $level {}] \
                [lindex $pins 0] [list [expr {!$value}] [list [list $char(edge) $value $char(ramp_default)]]]]
            set vectors [list {*}[lmap pin $pins {string cat i(v[spice_name $pin])}] i(vcell)]
            set wave [run_wave $folder/level${level}_$value $cell $corner $drives 30 $end $vectors]
            set times [wave_column $wave time]
            foreach pin $pins sense [list $value [expr {!$value}]] {
                set current [wave_column $wave i(v[spice_name $pin])]
                set steady [expr {([wave_at $times $current $start] + [wave_at $times $current $stop]) / 2.0}]
                set charge [expr {$steady * ($stop - $start) - [wave_integral $times $current $start $stop]}]
                dict lappend charges $pin [expr {($sense ? $charge : -$charge) / 0.3 * 1e15}]
            }
            if {$pair eq "clock"} {dict set result energy $level $value [measure_energy $wave $corner $start]}
        }
        dict for {pin values} $charges {
            dict set result $pin $level [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
        }
    }
    return $result
}

# supply power of the cell alone in five settled states of data, clock and stored value
proc job_leakage {folder corner cell} {
    global char
    job_options leakage
    set vdd [corner_vdd $corner]
    lassign [cell_info $cell clock] clock_pin
    lassign [cell_info $cell data] data_pin
    lassign [dict keys [cell_info $cell outputs]] output complement
    set clock [list 0 [list [list 0.3e-9 1 $char(ramp_default)] [list 0.7e-9 0 $char(ramp_default)] \
        [list 1.5e-9 1 $char(ramp_default)] [list 2.0e-9 0 $char(ramp_default)]]]
    set data [list 1 [list [list 1.1e-9 0 $char(ramp_default)]]]
    set vectors [list i(vcell) v([spice_name $output]) v([spice_name $complement])]
    set wave [run_wave $folder $cell $corner [dict create $clock_pin $clock $data_pin $data] 30 2.5e-9 $vectors]
    set times [wave_column $wave time]
    set current [wave_column $wave i(vcell)]
    set result [dict create]
    foreach {state time} {{1 1 1} 0.65e-9 {1 0 1} 1.0e-9 {0 0 1} 1.4e-9 {0 1 0} 1.9e-9 {0 0 0} 2.45e-9} {
        set difference [expr {[wave_at $times [wave_column $wave v([spice_name $output])] $time]
            - [wave_at $times [wave_column $wave v([spice_name $complement])] $time]}]
        if {($difference > 0) != [lindex $state 2]} {error "$output does not hold [lindex $state 2] at $time s"}
        dict set result $state [expr {-[wave_at $times $current $time] * $vdd}]
    }
    return $result
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments [lassign $argv folder corner cell kind]
    if {$kind eq ""} {
        puts stderr "usage: job.tcl FOLDER CORNER CELL KIND ARGS..."
        exit 2
    }
    file mkdir $folder
    if {[catch {library_use [cell_info $cell library]} message]} {
        puts stderr "char: $message"
        exit 1
    }
    if {[catch {job_$kind $folder $corner $cell {*}$arguments} result]} {
        puts stderr "char: $kind $arguments at $corner: $result"
        exit 1
    }
    set channel [open $folder/result.tcl w]
    puts $channel $result
    close $channel
}

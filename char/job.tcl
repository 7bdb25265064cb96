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

proc ramp {slew_ns} {
    return [expr {$slew_ns * 1e-9 / 0.6}]
}

# the npn13G2 model's self-heating can stop a run with a time step too small
# near a marginal capture; such a run is repeated once at half the step, and
# a second stop fails the job
proc run_wave {folder cell corner drives load stop vectors} {
    set step $::char(max_step)
    foreach attempt {1 2} {
        set lines [list "tran 1p [format %.6g $stop] 0 $step" "wrdata wave.txt [join $vectors]"]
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

# a clocked capture of value: the third clock edge takes it, with the data
# change placed offset seconds before that edge (setup) or after it (hold)
proc capture {folder cell corner kind value offset clock_slew data_slew load stop} {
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
    set drives [dict create $clock_pin $clock $data_pin $data]
    set outputs [dict keys [cell_info $cell outputs]]
    set vectors [list v([spice_name $clock_pin]) {*}[lmap pin $outputs {string cat v([spice_name $pin])}] i(vcell)]
    return [run_wave $folder $cell $corner $drives $load $stop $vectors]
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

# delay, slew and energy of both outputs at every load, for one clock slew
proc job_delay {folder corner cell slew} {
    global char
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

proc capture_passes {folder cell corner kind value offset clock_slew data_slew reference} {
    global char
    set wave [capture $folder $cell $corner $kind $value $offset $clock_slew $data_slew 30 [expr {$char(edge) + 0.3e-9}]]
    lassign [dict keys [cell_info $cell outputs]] output
    if {[catch {measure_edge $wave $cell $corner $clock_slew $output} measured]} {return 0}
    return [capture_verdict $measured $value $reference]
}

# least passing value, by bisection inside a bracket grown from a guess;
# probe is a command that takes the value and says whether it passes
proc bisect_least {probe guess width resolution what} {
    set low [expr {$guess - $width}]
    set high [expr {$guess + $width}]

    set low_known 0
    set grow 0
    while {![{*}$probe $high]} {
        if {[incr grow] > 6} {error "$what passes nowhere up to $high s"}
        set low $high
        set low_known 1
        set high [expr {$high + $width * 2 ** $grow}]
    }
    set grow 0
    while {!$low_known && [{*}$probe $low]} {
        if {[incr grow] > 6} {error "$what still passes at $low s"}
        set high $low
        set low [expr {$low - $width * 2 ** $grow}]
    }
    while {$high - $low > $resolution} {
        set middle [expr {($low + $high) / 2.0}]
        if {[{*}$probe $middle]} {
            set high $middle
        } else {
            set low $middle
        }
    }
    return $high
}

proc bisect_probe {folder cell corner kind value clock_slew data_slew reference offset} {
    capture_passes $folder/s[incr ::bisect_step] $cell $corner $kind $value $offset $clock_slew $data_slew $reference
}

# least passing offset of a capture
proc bisect {folder cell corner kind value clock_slew data_slew guess width reference} {
    set ::bisect_step 0
    return [bisect_least [list bisect_probe $folder $cell $corner $kind $value $clock_slew $data_slew $reference] \
        $guess $width 0.5e-12 "$kind of $value"]
}

# setup or hold of one data edge over the whole table, each point from the previous
proc job_constraint {folder corner cell kind direction} {
    global char
    # a pass or a fail is all a bisection run gives, so it takes a coarser step
    set char(max_step) 5p
    set value [expr {$direction eq "rise"}]
    if {$kind eq "hold"} {set value [expr {!$value}]}
    lassign [dict keys [cell_info $cell outputs]] output
    set result [dict create]
    set guess 0.0
    set width 8e-12
    foreach clock_slew [library_info slews] {
        set wave [capture $folder/ref$clock_slew $cell $corner $kind $value 0.2e-9 $clock_slew 0.030 30 [expr {$char(edge) + 0.3e-9}]]
        set reference [dict get [measure_edge $wave $cell $corner $clock_slew $output] delay]
        foreach data_slew [library_info slews] {
            set point $folder/c${clock_slew}_d$data_slew
            set guess [bisect $point $cell $corner $kind $value $clock_slew $data_slew $guess $width $reference]
            set width 2e-12
            dict set result $clock_slew $data_slew $guess
        }
        set guess [dict get $result $clock_slew [lindex [library_info slews] 0]]
    }
    return $result
}

# charge over swing into each pin of a pair, both ways, with the other pair at each level
proc job_capacitance {folder corner cell pair} {
    global char
    set pins [cell_info $cell $pair]
    set other [expr {$pair eq "data" ? "clock" : "data"}]
    lassign [cell_info $cell $other] other_pin
    set start [expr {$char(edge) - $char(ramp_default) / 2.0}]
    set stop [expr {$start + $char(ramp_default) + 0.4e-9}]
    set result [dict create]
    foreach level {0 1} {
        set charges [dict create]
        foreach value {1 0} {
            set drives [dict create $other_pin [list $level {}] \
                [lindex $pins 0] [list [expr {!$value}] [list [list $char(edge) $value $char(ramp_default)]]]]
            set vectors [list {*}[lmap pin $pins {string cat i(v[spice_name $pin])}] i(vcell)]
            set wave [run_wave $folder/level${level}_$value $cell $corner $drives 30 [expr {$char(edge) + 0.8e-9}] $vectors]
            set times [wave_column $wave time]
            foreach pin $pins sense [list $value [expr {!$value}]] {
                set current [wave_column $wave i(v[spice_name $pin])]
                set steady [expr {([wave_at $times $current $start] + [wave_at $times $current $stop]) / 2.0}]
                set charge [expr {$steady * ($stop - $start) - [wave_integral $times $current $start $stop]}]
                dict lappend charges $pin [expr {($sense ? $charge : -$charge) / 0.3 * 1e15}]
            }
            dict set result energy $level $value [measure_energy $wave $corner $start]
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

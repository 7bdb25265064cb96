# jobs for CMOS synchronisers (kind sync): a chain of reset flip-flops
# with one clock, one data input and an active-low asynchronous reset; a
# cell with no data pin (data {}) has its first stage's input tied to VDD

# schedule in s; every run starts in reset, which is released at sync(release)
set sync(release) 0.05e-9
set sync(ready) 0.1e-9
set sync(ramp) [expr {0.030e-9 / 0.6}]
set sync(margin) 0.05e-9
set sync(far) 0.6e-9
set sync(pushout) 0.10
set sync(settled) 0.10
set sync(hold) 1e-3
set sync(drift) 0.005
set sync(resolution) 1e-12
set sync(runs) 40
set sync(first_width) 0.15e-9
set sync(reference) 0.6e-9
set sync(widenings) 10
set sync(growths) 6
set sync(max_step) 5p

# the time a stage takes to settle after an edge, with load in fF at the
# output, stretched at a slow corner by its pace
proc sync_settle {corner load} {
    return [expr {[library_pace $corner] * (0.2e-9 + $load * 14e-12)}]
}

# the time a master latch takes to follow its input once the clock has
# fallen, or once the data pin has moved with the clock low; a clock edge
# measured sooner would take in the rest of that switching
proc sync_master {corner} {
    return [expr {[library_pace $corner] * 0.6e-9}]
}

proc sync_pins {cell} {
    return [list [cell_info $cell clock] [lindex [cell_info $cell data] 0] [cell_info $cell reset]]
}

# the pins that the runs drive
proc sync_driven {cell} {
    return [lsearch -all -inline -not -exact [sync_pins $cell] ""]
}

proc sync_tied {cell} {
    return [expr {[lindex [sync_pins $cell] 1] eq ""}]
}

# a cell's own list where it has one, else the kind's
proc sync_setting {cell key} {
    if {[cell_has $cell $key]} {return [cell_info $cell $key]}
    return $::sync($key)
}

# the first stage's output inside the cell, and the cell's output
proc sync_first {cell} {
    return xdut.[spice_name [cell_info $cell first_stage]]
}

proc sync_output {cell} {
    return [spice_name [lindex [dict keys [cell_info $cell outputs]] 0]]
}

proc sync_vectors {cell} {
    set vectors [lmap pin [sync_driven $cell] {string cat v([spice_name $pin])}]
    lappend vectors v([sync_first $cell]) v([sync_output $cell]) i(vcell)
    foreach pin [sync_driven $cell] {lappend vectors i(v[spice_name $pin])}
    return $vectors
}

proc sync_open {folder cell corner} {
    set drives [dict create]
    foreach pin [sync_driven $cell] {dict set drives $pin {0 {}}}
    return [session_open $folder $cell $corner $drives [lindex [library_info loads] 0]]
}

# a transient from reset, points being pin -> pwl points; the run goes 10 ps
# past stop because wrdata rounds its times to nine digits, and a check at
# stop would fall off the end
proc sync_run {session cell corner name points load stop {step ""}} {
    if {$step eq ""} {set step $::sync(max_step)}
    return [session_wave $session $name $corner $points $load $step [expr {$stop + 10e-12}] [sync_vectors $cell]]
}

# a plan of drives, pin -> {initial changes} as pwl_points takes them, that
# starts in reset with the data pin at the level given
proc plan_start {cell data_level} {
    global sync
    lassign [sync_pins $cell] clock data reset
    set plan [dict create $clock {0 {}} $reset [list 0 [list [list $sync(release) 1 $sync(ramp)]]]]
    if {$data ne ""} {
        dict set plan $data [list $data_level {}]
    } elseif {!$data_level} {
        error "the first stage of $cell takes a constant 1"
    }
    return $plan
}

# the data level, which a tied input keeps at 1
proc plan_data {planName cell time value} {
    upvar $planName plan
    set data [lindex [sync_pins $cell] 1]
    if {$data ne ""} {
        plan_add plan $data $time $value $::sync(ramp)
    } elseif {!$value} {
        error "the first stage of $cell takes a constant 1"
    }
}

proc plan_data_level {plan cell} {
    set data [lindex [sync_pins $cell] 1]
    return [expr {$data eq "" ? 1 : [plan_level $plan $data]}]
}

proc plan_add {planName pin time value ramp} {
    upvar $planName plan
    lassign [dict get $plan $pin] initial changes
    lappend changes [list $time $value $ramp]
    dict set plan $pin [list $initial $changes]
}

proc plan_level {plan pin} {
    lassign [dict get $plan $pin] initial changes
    return [expr {[llength $changes] ? [lindex $changes end 1] : $initial}]
}

proc plan_points {plan vdd} {
    set points [dict create]
    dict for {pin drive} $plan {
        lassign $drive initial changes
        dict set points $pin [pwl_points $vdd 0.0 $initial $changes %.12g]
    }
    return $points
}

# a pin's points followed by one pulse to the other level and back, its ramps
# centred on start and start + width; a pulse shorter than its ramp turns
# back before the rail
proc pulse_points {points vdd start width ramp} {
    set from [lindex $points end]
    set to [expr {$from > $vdd / 2.0 ? 0.0 : $vdd}]
    set begin [expr {$start - $ramp / 2.0}]
    set end [expr {$start + $width + $ramp / 2.0}]
    if {$width <= -$ramp} {error "a pulse of [format %.4g $width] s vanishes in its ramps"}
    if {$begin <= [lindex $points end-1]} {error "the pulse at $start s overlaps the drive before it"}
    lappend points [format %.12g $begin] $from
    if {$width >= $ramp} {
        lappend points [format %.12g [expr {$start + $ramp / 2.0}]] $to [format %.12g [expr {$start + $width - $ramp / 2.0}]] $to
    } else {
        set share [expr {($width + $ramp) / (2.0 * $ramp)}]
        lappend points [format %.12g [expr {$start + $width / 2.0}]] [format %.12g [expr {$from + ($to - $from) * $share}]]
    }
    lappend points [format %.12g $end] $from
    return $points
}

# a node's logic level at a time: 0 or 1 within the settled share of the
# supply, or nothing between the two
proc sync_level {wave node time vdd} {
    set value [wave_at [wave_column $wave time] [wave_column $wave v($node)] $time]
    if {$value < $::sync(settled) * $vdd} {return 0}
    if {$value > (1.0 - $::sync(settled)) * $vdd} {return 1}
    return ""
}

# an output edge inside a window, which must end with the output at a rail
proc sync_edge {wave input direction output vdd start stop} {
    set times [wave_column $wave time]
    set measured [edge_measure $times [wave_column $wave v([spice_name $input])] $direction \
        [wave_column $wave v($output)] [expr {$vdd / 2.0}] $start [expr {$vdd / 2.0}] $stop]
    if {[sync_level $wave $output $stop $vdd] eq ""} {error "$output had not settled at $stop s"}
    return $measured
}

# energy drawn from the supply over a window; leakage over a window is under
# 0.01 fJ, so nothing is taken off for it
proc sync_energy {wave corner start stop} {
    set vdd [corner_vdd $corner]
    set power [lmap current [wave_column $wave i(vcell)] {expr {-$current * $vdd}}]
    return [wave_integral [wave_column $wave time] $power $start $stop]
}

# clock to output, for one clock slew at every load: delay from the clock's
# 50 % to the output's, transition 20 to 80 % of the output's own swing, and
# the supply's energy over the edge.  Each rising edge takes the data level
# given and the ones named are measured; held means that the first stage
# keeps its value on that edge, moved that it changes too, and clock that
# neither stage moves (the clock pin's own energy, rise and the fall after);
# a tied first stage gives only the rise
set sync(clock_plan) {1 - 1 rise_held 1 clock 0 - 0 fall_held 1 - 0 rise_moved 1 fall_moved}

proc job_clock {folder corner cell slew} {
    global sync
    set vdd [corner_vdd $corner]
    lassign [sync_pins $cell] clock data
    set output [sync_output $cell]
    set ramp [ramp $slew]
    set master [sync_master $corner]
    set session [sync_open $folder $cell $corner]
    set result [dict create]
    set pause [sync_settle $corner 0]
    set steps [sync_setting $cell clock_plan]
    foreach load [library_info loads] {
        set settle [sync_settle $corner $load]
        set plan [plan_start $cell 1]
        set time $sync(ready)
        set windows {}
        foreach {value measure} $steps {next_value -} [lrange $steps 2 end] {
            # the master latch need only have settled before a measured edge, so a data
            # change before an unmeasured edge, and a fall that a data change follows,
            # wait for the first stage alone
            if {$value != [plan_data_level $plan $cell]} {
                plan_data plan $cell [expr {$time + $sync(ramp) / 2.0}] $value
                set time [expr {$time + $sync(ramp) + ($measure eq "-" ? $pause : $master)}]
            }
            set rise [expr {$time + $ramp / 2.0}]
            set fall [expr {$rise + $ramp + $settle}]
            plan_add plan $clock $rise 1 $ramp
            plan_add plan $clock $fall 0 $ramp
            if {$measure eq "clock" || ($next_value ne "" && $next_value == $value)} {
                set time [expr {$fall + $ramp / 2.0 + $master}]
            } elseif {$next_value ne ""} {
                set time [expr {$fall + $ramp / 2.0 + $pause}]
            } else {
                set time $fall
            }
            lappend windows $measure [expr {$rise - $ramp / 2.0}] [expr {$fall - $ramp / 2.0}] $time
        }
        set wave [sync_run $session $cell $corner load$load [plan_points $plan $vdd] $load [expr {$time + $sync(margin)}]]

        set times [wave_column $wave time]
        foreach {measure start middle stop} $windows {
            if {$measure eq "-"} continue
            if {$measure eq "clock"} {
                set levels [wave_column $wave v($output)]
                if {abs([wave_at $times $levels $middle] - [wave_at $times $levels $start]) > $sync(settled) * $vdd} {
                    error "$output moved on a clock edge that should leave it at $load fF"
                }
                dict set result $load clock [dict create rise [sync_energy $wave $corner $start $middle] \
                    fall [sync_energy $wave $corner $middle $stop]]
                continue
            }
            lassign [split $measure _] direction side
            set measured [sync_edge $wave $clock rise $output $vdd $start $middle]
            if {[dict get $measured direction] ne $direction} {
                error "$output went the wrong way on the $measure edge at $load fF"
            }
            dict set measured energy [sync_energy $wave $corner $start $middle]
            dict set result $load $direction $side $measured
        }
    }
    session_close $session
    return $result
}

# reset to output, for one reset slew at every load, in each side state
# {clock data}: delay from the reset's 50 % to the output's, transition 20 to
# 80 %; two clock edges set the output to 1 before each
set sync(clear_sides) {{1 1} {1 0} {0 1} {0 0}}

proc job_clear {folder corner cell slew} {
    global sync
    set vdd [corner_vdd $corner]
    lassign [sync_pins $cell] clock data reset
    set output [sync_output $cell]
    set ramp [ramp $slew]
    set pause [sync_settle $corner 0]
    set session [sync_open $folder $cell $corner]
    set result [dict create]
    foreach load [library_info loads] {
        # the reset reaches the output through both latches of the last stage, so it takes longer than the clock
        set settle [expr {[sync_settle $corner $load] + $pause}]
        set plan [plan_start $cell 1]
        set time $sync(ready)
        set windows {}
        foreach side [sync_setting $cell clear_sides] {
            lassign $side clock_level data_level
            if {[plan_data_level $plan $cell] != 1} {
                plan_data plan $cell [expr {$time + $sync(ramp) / 2.0}] 1
                set time [expr {$time + $sync(ramp) + $pause}]
            }
            foreach last {0 1} {
                plan_add plan $clock [expr {$time + $sync(ramp) / 2.0}] 1 $sync(ramp)
                set time [expr {$time + $sync(ramp) + ($last ? $settle : $pause)}]
                if {!$last || !$clock_level} {
                    plan_add plan $clock [expr {$time + $sync(ramp) / 2.0}] 0 $sync(ramp)
                    set time [expr {$time + $sync(ramp) + $pause}]
                }
            }
            if {$data_level != 1} {
                plan_data plan $cell [expr {$time + $sync(ramp) / 2.0}] 0
                set time [expr {$time + $sync(ramp) + $pause}]
            }
            set fall [expr {$time + $ramp / 2.0}]
            plan_add plan $reset $fall 0 $ramp
            set stop [expr {$fall + $ramp / 2.0 + $settle}]
            lappend windows $side $time $stop
            if {$side eq [lindex [sync_setting $cell clear_sides] end]} {
                set time $stop
                break
            }
            plan_add plan $reset [expr {$stop + $sync(ramp) / 2.0}] 1 $sync(ramp)
            set time [expr {$stop + $sync(ramp) + $pause}]
            if {$clock_level} {
                plan_add plan $clock [expr {$time + $sync(ramp) / 2.0}] 0 $sync(ramp)
                set time [expr {$time + $sync(ramp) + $pause}]
            }
        }
        set wave [sync_run $session $cell $corner load$load [plan_points $plan $vdd] $load [expr {$time + $sync(margin)}]]
        foreach {side start stop} $windows {
            set measured [sync_edge $wave $reset fall $output $vdd $start $stop]
            if {[dict get $measured direction] ne "fall"} {error "$output rose on reset at $load fF"}
            dict set result $load $side $measured
        }
    }
    session_close $session
    return $result
}

# a constraint run: the constrained pin changes offset s before the measured
# clock edge (setup, recovery) or after it (hold, removal); a first stage
# that is to take a 0 is first set to 1 by one clock edge; returns the
# waveform and the edge's time
proc timing_run {session cell corner kind value offset clock_slew data_slew reference name} {
    global sync
    set vdd [corner_vdd $corner]
    lassign [sync_pins $cell] clock data reset
    set clock_ramp [ramp $clock_slew]
    set data_ramp [ramp $data_slew]
    set pause [sync_settle $corner 0]

    set plan [plan_start $cell [expr {!($kind eq "setup" && $value)}]]
    if {$kind in {recovery removal}} {dict set plan $reset {0 {}}}
    set ready $sync(ready)
    set lead 0.0
    if {!$value} {
        plan_add plan $clock [expr {$ready + $sync(ramp) / 2.0}] 1 $sync(ramp)
        plan_add plan $clock [expr {$ready + 1.5 * $sync(ramp) + $pause}] 0 $sync(ramp)
        set ready [expr {$ready + 2 * $sync(ramp) + $pause + $sync(margin)}]
        if {$kind eq "hold"} {
            # the data pin takes its value only now, so the first stage needs time to take it in
            plan_data plan $cell [expr {$ready + $sync(ramp) / 2.0}] 0
            set ready [expr {$ready + $sync(ramp)}]
            set lead $pause
        }
    }
    set pin [expr {$kind in {setup hold} ? $data : $reset}]
    switch -- $kind {
        setup - recovery {
            set edge [expr {$ready + max($offset + $data_ramp / 2.0, $clock_ramp / 2.0) + $sync(margin)}]
            plan_add plan $pin [expr {$edge - $offset}] [expr {$kind eq "recovery" ? 1 : $value}] $data_ramp
            set stop [expr {$edge + (1.0 + $sync(pushout)) * $reference + $sync(margin)}]
        }
        hold - removal {
            set edge [expr {$ready + $lead + max($data_ramp / 2.0 - $offset, $clock_ramp / 2.0) + $sync(margin)}]
            plan_add plan $pin [expr {$edge + $offset}] [expr {$kind eq "removal" ? 1 : !$value}] $data_ramp
            # once the clock has risen the first stage no longer sees the data pin, so a
            # hold run ends when a capture would have shown; a removal waits for the reset
            set stop [expr {$edge + (1.0 + $sync(pushout)) * $reference + $sync(margin)}]
            if {$kind eq "removal"} {set stop [expr {max($stop, $edge + $offset + $data_ramp / 2.0 + $reference)}]}
        }
        default {error "no constraint $kind"}
    }
    plan_add plan $clock $edge 1 $clock_ramp
    set load [lindex [library_info loads] 1]
    return [list [sync_run $session $cell $corner $name [plan_points $plan $vdd] $load $stop] $edge]
}

# the clock edge's mid crossing and the first stage's crossing after it,
# which is empty where the stage does not cross
proc timing_crossings {wave cell value edge clock_ramp vdd} {
    set times [wave_column $wave time]
    set stage [wave_column $wave v([sync_first $cell])]
    set clock_time [wave_cross $times [wave_column $wave v([spice_name [cell_info $cell clock]])] [expr {$vdd / 2.0}] rise \
        [expr {$edge - $clock_ramp / 2.0}]]
    if {[catch {wave_cross $times $stage [expr {$vdd / 2.0}] [expr {$value ? "rise" : "fall"}] $clock_time} crossing]} {
        set crossing ""
    }
    return [list $clock_time $crossing]
}

# a capture passes when the first stage crosses 50 % towards the value within
# the pushout (10 %) of the reference delay and is within 10 % of its rail at
# the run's end; a removal passes when the first stage never reaches 10 %.
# The margin of a capture is the time left to the pushout limit, and a
# capture that crossed in time but did not settle, or never crossed, has
# none.  A removal has none either: its first stage either stays near 0 or
# is taken, with hardly anything between to aim by
proc timing_margin {wave cell kind value edge clock_ramp reference vdd} {
    global sync
    set times [wave_column $wave time]
    set stage [wave_column $wave v([sync_first $cell])]
    if {$kind eq "removal"} {
        set peak ""
        foreach time $times level $stage {
            if {$time >= $edge - $clock_ramp / 2.0 && ($peak eq "" || $level > $peak)} {set peak $level}
        }
        if {$peak eq ""} {error "the run ends before the clock edge at $edge s"}
        return [list [expr {$peak < $sync(settled) * $vdd}] {}]
    }
    lassign [timing_crossings $wave $cell $value $edge $clock_ramp $vdd] clock_time crossing
    if {$crossing eq ""} {return {0 {}}}
    set margin [expr {(1.0 + $sync(pushout)) * $reference - ($crossing - $clock_time)}]
    if {$margin < 0} {return [list 0 $margin]}
    set final [lindex $stage end]
    if {$value ? $final > (1.0 - $sync(settled)) * $vdd : $final < $sync(settled) * $vdd} {return [list 1 $margin]}
    return {0 {}}
}

proc timing_verdict {wave cell kind value edge clock_ramp reference vdd} {
    return [lindex [timing_margin $wave $cell $kind $value $edge $clock_ramp $reference $vdd] 0]
}

proc timing_probe {session cell corner kind value clock_slew data_slew reference offset} {
    lassign [timing_run $session $cell $corner $kind $value $offset $clock_slew $data_slew $reference probe] wave edge
    return [timing_margin $wave $cell $kind $value $edge [ramp $clock_slew] $reference [corner_vdd $corner]]
}

# the first stage's delay from the clock when the constrained pin moved long
# before; a removal takes the recovery's capture.  The run first allows the
# reference bound, and one that ends before the stage crosses is repeated
# with four times the bound
proc timing_reference {session cell corner kind value clock_slew} {
    global sync
    set kind [expr {$kind eq "removal" ? "recovery" : $kind}]
    set bound [expr {[library_pace $corner] * $sync(reference)}]
    foreach allowed [list $bound [expr {4 * $bound}]] {
        lassign [timing_run $session $cell $corner $kind $value $sync(far) $clock_slew [lindex [library_info slews] 0] \
            $allowed ref$clock_slew] wave edge
        lassign [timing_crossings $wave $cell $value $edge [ramp $clock_slew] [corner_vdd $corner]] clock_time crossing
        if {$crossing ne ""} {return [expr {$crossing - $clock_time}]}
    }
    error "the first stage did not take $value with the $kind far from the clock"
}

# least value at which a probe passes, to the resolution, and the slope of
# the probe's margin there.  A probe returns its verdict and its margin, how
# far the run was from the limit (positive on the passing side), or no margin
# where the run shows none.  Each probe is aimed half a resolution past the
# limit that the margins so far point to, so that a good aim ends the search
# in two runs.  Until a bracket forms, each move is at least twice the one
# before and at most four times, the first being width where nothing aims it;
# inside a bracket the search halves it after three aimed runs on one side,
# so that misleading margins cost runs but never the result
proc limit_search {probe guess width resolution what {slope ""}} {
    global sync
    set passed ""
    set failed ""
    set samples {}
    set sides {}
    set moves {}
    set value $guess
    for {set count 1} {$count <= $sync(runs)} {incr count} {
        lassign [search_run $probe $value $what] verdict margin
        # a run that failed for another reason than its margin says nothing about where the margin ends
        if {$margin ne "" && ($margin >= 0) == $verdict} {lappend samples [list $value $margin]}
        if {$verdict && ($passed eq "" || $value < $passed)} {set passed $value}
        if {!$verdict && ($failed eq "" || $value > $failed)} {set failed $value}

        if {$passed ne "" && $failed ne ""} {
            if {$passed - $failed <= $resolution * (1.0 + 1e-6)} {return [list $passed [limit_slope $samples $slope]]}
            set aim [limit_aim $samples $slope $failed $passed]
            lappend sides $verdict
            set same [expr {[llength $sides] >= 3 && [llength [lsort -unique [lrange $sides end-2 end]]] == 1}]
            if {$aim eq "" || $same} {
                set value [expr {($failed + $passed) / 2.0}]
                set sides {}
            } elseif {$aim > $passed - $resolution} {
                set value [expr {$passed - $resolution}]
            } elseif {$aim < $failed + $resolution} {
                set value [expr {$failed + $resolution}]
            } else {
                set value [expr {$aim + $resolution / 2.0}]
            }
            continue
        }

        if {[llength $moves] >= $sync(widenings)} {
            error "$what [expr {$passed ne "" ? "still passes at $passed" : "passes nowhere up to $failed"}] s"
        }
        set last [lindex $moves end]
        set least [expr {$last eq "" ? $resolution : 2 * $last}]
        set most [expr {$last eq "" ? max($width, 16 * $resolution) : 4 * $last}]
        set from [expr {$passed ne "" ? $passed : $failed}]
        set side [expr {$passed ne "" ? -1 : 1}]
        set aim [limit_aim $samples $slope [expr {$from - $most}] [expr {$from + $most}]]
        set move [expr {$aim eq "" ? ($last eq "" ? $width : 2 * $last) : abs($aim - $from) + $resolution / 2.0}]
        if {$aim ne "" && ($aim - $from) * $side < 0} {set move [expr {$last eq "" ? $width : 2 * $last}]}
        set move [expr {min(max($move, $least), $most)}]
        lappend moves $move
        set value [expr {$from + $side * $move}]
    }
    error "$what found no limit in $sync(runs) runs"
}

# a probe's answer at a value: a verdict and a margin, which may be empty
proc search_run {probe value what} {
    set answer [{*}$probe $value]
    lassign $answer verdict margin
    if {[llength $answer] != 2 || ![string is boolean -strict $verdict]
            || ($margin ne "" && ![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $margin])} {
        error "$what: the run at $value s gave '$answer'"
    }
    return $answer
}

# least value at which a probe passes, to the resolution, by bisection in a
# bracket of the guess plus and minus width, which grows by width, doubling,
# until it holds the limit; the probe answers as for limit_search, and its
# margin is not used
proc bracket_search {probe guess width resolution what} {
    global sync
    set low [expr {$guess - $width}]
    set high [expr {$guess + $width}]
    set low_known 0
    set grow 0
    while {![lindex [search_run $probe $high $what] 0]} {
        if {[incr grow] > $sync(growths)} {error "$what passes nowhere up to $high s"}
        set low $high
        set low_known 1
        set high [expr {$high + $width * 2 ** $grow}]
    }
    set grow 0
    while {!$low_known && [lindex [search_run $probe $low $what] 0]} {
        if {[incr grow] > $sync(growths)} {error "$what still passes at $low s"}
        set high $low
        set low [expr {$low - $width * 2 ** $grow}]
    }
    while {$high - $low > $resolution * (1.0 + 1e-6)} {
        set middle [expr {($low + $high) / 2.0}]
        if {[lindex [search_run $probe $middle $what] 0]} {set high $middle} else {set low $middle}
    }
    return $high
}

# the two runs whose margins are the smallest
proc limit_pair {samples} {
    set nearest [lsort -real -index 2 [lmap sample $samples {list {*}$sample [expr {abs([lindex $sample 1])}]}]]
    return [lmap sample [lrange $nearest 0 1] {lrange $sample 0 1}]
}

# the margin's slope between the two runs nearest the limit.  Away from the
# limit the margin flattens, so two runs on one side give no less than the
# slope given, which comes from the limit before
proc limit_slope {samples slope} {
    if {[llength $samples] < 2} {return $slope}
    lassign [limit_pair $samples] first second
    lassign $first value margin
    lassign $second other other_margin
    if {$value == $other} {return $slope}
    set found [expr {($margin - $other_margin) / ($value - $other)}]
    if {$found <= 0} {return $slope}
    if {($margin >= 0) != ($other_margin >= 0) || $slope eq ""} {return $found}
    return [expr {max($found, $slope)}]
}

# where the margin reaches 0: on the parabola through the three runs nearest
# the limit (margin as the variable), else on the line through the two
# nearest, else through the nearest with the slope given; the first that
# falls between low and high (either may be empty), or empty
proc limit_aim {samples slope low high} {
    set nearest [lsort -real -index 2 [lmap sample $samples {list {*}$sample [expr {abs([lindex $sample 1])}]}]]
    set aims {}
    if {[llength $nearest] >= 3} {
        lassign [lindex $nearest 0] x0 m0
        lassign [lindex $nearest 1] x1 m1
        lassign [lindex $nearest 2] x2 m2
        if {$m0 != $m1 && $m1 != $m2 && $m0 != $m2} {
            lappend aims [expr {$x0 * $m1 * $m2 / (($m0 - $m1) * ($m0 - $m2)) + $x1 * $m0 * $m2 / (($m1 - $m0) * ($m1 - $m2))
                + $x2 * $m0 * $m1 / (($m2 - $m0) * ($m2 - $m1))}]
        }
    }
    if {[llength $samples]} {
        set slope [limit_slope $samples $slope]
        if {$slope ne "" && $slope > 0} {
            lassign [lindex $nearest 0] value margin
            lappend aims [expr {$value - $margin / $slope}]
        }
    }
    foreach aim $aims {
        if {($low eq "" || $aim > $low) && ($high eq "" || $aim < $high)} {return $aim}
    }
    return ""
}

# a first guess and half bracket for the next point of a line of results:
# the last change continued, within half of it
proc line_guess {values slews} {
    set count [llength $values]
    if {$count == 0} {return {0.0 16e-12}}
    if {$count == 1} {return [list [lindex $values 0] 16e-12]}
    lassign [lrange $values end-1 end] before last
    lassign [lrange $slews [expr {$count - 2}] $count] first second next
    set change [expr {($last - $before) / ($second - $first) * ($next - $second)}]
    return [list [expr {$last + $change}] [expr {max(4e-12, abs($change) / 2.0)}]]
}

# inside the table, the point to the left moved as the row above moved
# between the same columns, corrected by the mean of what that rule missed
# by at the points to the left and above; the bracket is as wide as the
# larger miss, and at least 1 ps
proc timing_guess {table slews row column} {
    if {$row == 0} {
        return [line_guess [lmap slew [lrange $slews 0 [expr {$column - 1}]] {dict get $table [lindex $slews 0] $slew}] $slews]
    }
    if {$column == 0} {
        return [line_guess [lmap slew [lrange $slews 0 [expr {$row - 1}]] {dict get $table $slew [lindex $slews 0]}] $slews]
    }
    set misses {}
    if {$column > 1} {lappend misses [timing_miss $table $slews $row [expr {$column - 1}]]}
    if {$row > 1} {lappend misses [timing_miss $table $slews [expr {$row - 1}] $column]}
    set guess [timing_rule $table $slews $row $column]
    set width 1e-12
    if {[llength $misses]} {
        set guess [expr {$guess + [tcl::mathop::+ {*}$misses] / [llength $misses]}]
        set width [expr {max($width, [tcl::mathfunc::max {*}[lmap miss $misses {expr {abs($miss)}}]])}]
    }
    return [list $guess $width]
}

proc timing_rule {table slews row column} {
    return [expr {[table_at $table $slews $row [expr {$column - 1}]] + [table_at $table $slews [expr {$row - 1}] $column]
        - [table_at $table $slews [expr {$row - 1}] [expr {$column - 1}]]}]
}

proc timing_miss {table slews row column} {
    return [expr {[table_at $table $slews $row $column] - [timing_rule $table $slews $row $column]}]
}

proc table_at {table slews row column} {
    return [dict get $table [lindex $slews $row] [lindex $slews $column]]
}

# setup, hold, recovery or removal over the whole table, rows by clock slew
# and columns by the constrained pin's slew: each entry is the least offset
# between the two pins' 50 % points at which a run passes, to 1 ps
proc job_timing {folder corner cell kind direction} {
    global sync
    switch -- $kind/$direction {
        setup/rise - hold/fall - recovery/rise - removal/rise {set value 1}
        setup/fall - hold/rise {set value 0}
        default {error "no constraint $kind $direction"}
    }
    set session [sync_open $folder $cell $corner]
    set slews [library_info slews]
    set table [dict create]
    set references [dict create]
    set slope [expr {$kind eq "removal" ? "" : 1.0}]
    foreach clock_slew $slews row {0 1 2 3} {
        set reference [timing_reference $session $cell $corner $kind $value $clock_slew]
        dict set references $clock_slew $reference
        foreach data_slew $slews column {0 1 2 3} {
            lassign [timing_guess $table $slews $row $column] guess width
            lassign [limit_search [list timing_probe $session $cell $corner $kind $value $clock_slew $data_slew $reference] \
                $guess $width $sync(resolution) "$kind of $value at clock slew $clock_slew and slew $data_slew" $slope] found slope
            dict set table $clock_slew $data_slew $found
        }
    }
    session_close $session
    return [dict create table $table references $references]
}

# a pulse run: a clock pulse must move both stages (the first from 1 to 0,
# the output from 0 to 1), a reset pulse must clear both from 1.  A tied
# first stage only ever takes 1, so its clock pulse is tried on the first
# edge after reset, which moves the first stage, and on the second, which
# moves the output.  A pulse too short leaves a latch to resolve at its own
# pace, so a run shows little of how far it was from the limit, and it
# gives no margin
proc width_probe {session cell corner pin level side slew width} {
    global sync
    set vdd [corner_vdd $corner]
    lassign [sync_pins $cell] clock data reset
    set ramp [ramp $slew]
    set load [lindex [library_info loads] 1]
    set settle [sync_settle $corner $load]
    set pause [sync_settle $corner 0]

    set plan [plan_start $cell 1]
    set time $sync(ready)
    if {$side eq "first"} {
        # a low pulse needs the clock high already, which it is from the start, in reset
        if {$level eq "low"} {dict set plan $clock {1 {}}}
    } else {
        plan_add plan $clock [expr {$time + $sync(ramp) / 2.0}] 1 $sync(ramp)
        set time [expr {$time + $sync(ramp) + $settle}]
        if {$pin eq "reset" || $level eq "high"} {
            plan_add plan $clock [expr {$time + $sync(ramp) / 2.0}] 0 $sync(ramp)
            set time [expr {$time + $sync(ramp) + $pause}]
        }
    }
    if {$pin eq "clock"} {
        if {[sync_tied $cell]} {
            set expected [expr {$side eq "first" ? {1 0} : {1 1}}]
        } else {
            plan_data plan $cell [expr {$time + $sync(ramp) / 2.0}] 0
            set time [expr {$time + $sync(ramp) + $pause}]
            set expected {0 1}
        }
        set pulsed $clock
    } else {
        plan_add plan $clock [expr {$time + $sync(ramp) / 2.0}] 1 $sync(ramp)
        set time [expr {$time + $sync(ramp) + $settle}]
        if {!$side} {
            plan_add plan $clock [expr {$time + $sync(ramp) / 2.0}] 0 $sync(ramp)
            set time [expr {$time + $sync(ramp) + $pause}]
        }
        set expected {0 0}
        set pulsed $reset
    }
    set start [expr {$time + $ramp / 2.0}]
    set stop [expr {$start + max($width, 0.0) + $ramp / 2.0 + $settle}]
    set points [plan_points $plan $vdd]
    dict set points $pulsed [pulse_points [dict get $points $pulsed] $vdd $start $width $ramp]
    set wave [sync_run $session $cell $corner probe $points $load $stop]
    foreach node [list [sync_first $cell] [sync_output $cell]] value $expected {
        if {[sync_level $wave $node $stop $vdd] ne $value} {return {0 {}}}
    }
    return {1 {}}
}

# a pulse width's first guess and half bracket: the side measured before at
# the same slew, moved by what the two sides differed by at the slew before,
# or the side's own line of results
proc width_guess {found side slews index} {
    set before [lsearch -exact -not -inline -all [dict keys $found] $side]
    set slew [lindex $slews $index]
    if {[llength $before]} {
        set other [lindex $before end]
        if {$index == 0} {return [list [dict get $found $other $slew] 8e-12]}
        set previous [lindex $slews [expr {$index - 1}]]
        set shift [expr {[dict get $found $side $previous] - [dict get $found $other $previous]}]
        return [list [expr {[dict get $found $other $slew] + $shift}] 2e-12]
    }
    set line [lmap slew [lrange $slews 0 [expr {$index - 1}]] {dict get $found $side $slew}]
    if {![llength $line]} {return [list $::sync(first_width) 16e-12]}
    return [line_guess $line $slews]
}

# least width between a pulse's 50 % points at which it still works, by the
# pulsed pin's slew; pin is clock or reset, level the pulse's own (high or
# low), and a reset pulse is tried with the clock at each level, its side state
proc job_width {folder corner cell pin level} {
    global sync
    set session [sync_open $folder $cell $corner]
    if {$pin eq "reset"} {
        set sides {0 1}
    } else {
        set sides [expr {[sync_tied $cell] ? {first second} : {-}}]
    }
    set slews [library_info slews]
    set found [dict create]
    set result [dict create]
    foreach side $sides {
        foreach slew $slews index {0 1 2 3} {
            lassign [width_guess $found $side $slews $index] guess width
            set least [bracket_search [list width_probe $session $cell $corner $pin $level $side $slew] \
                $guess $width $sync(resolution) "a $level $pin pulse at slew $slew"]
            dict set found $side $slew $least
            dict set result $slew $side width $least
        }
    }
    session_close $session
    return $result
}

# charge over swing into each input as it rises and falls, with the clock
# at the level given: {pin clock_level} windows of one run
proc job_pins {folder corner cell} {
    global sync
    set vdd [corner_vdd $corner]
    lassign [sync_pins $cell] clock data reset
    set pause [sync_settle $corner 0]
    set session [sync_open $folder $cell $corner]
    set plan [plan_start $cell [sync_tied $cell]]
    set time $sync(ready)
    set windows {}
    set order [list $data 0 $clock 0 $data 1 $reset 1 $reset 0]
    if {[sync_tied $cell]} {set order [list $clock 0 $reset 1 $reset 0]}
    foreach {pin clock_level} $order {
        if {$pin ne $clock && [plan_level $plan $clock] != $clock_level} {
            plan_add plan $clock [expr {$time + $sync(ramp) / 2.0}] $clock_level $sync(ramp)
            set time [expr {$time + $sync(ramp) + $pause}]
        }
        set now [plan_level $plan $pin]
        foreach value [list [expr {!$now}] $now] {
            plan_add plan $pin [expr {$time + $sync(ramp) / 2.0}] $value $sync(ramp)
            lappend windows [list $pin $clock_level $value] $time [expr {$time + $sync(ramp) + $pause}]
            set time [expr {$time + $sync(ramp) + $pause}]
        }
    }
    set wave [sync_run $session $cell $corner pins [plan_points $plan $vdd] [lindex [library_info loads] 0] \
        [expr {$time + $sync(margin)}]]
    session_close $session

    set times [wave_column $wave time]
    set result [dict create]
    foreach {key start stop} $windows {
        lassign $key pin clock_level value
        set current [wave_column $wave i(v[spice_name $pin])]
        set steady [expr {([wave_at $times $current $start] + [wave_at $times $current $stop]) / 2.0}]
        set charge [expr {$steady * ($stop - $start) - [wave_integral $times $current $start $stop]}]
        dict set result $pin $clock_level $value [expr {($value ? $charge : -$charge) / $vdd * 1e15}]
    }
    return $result
}

# leakage: power drawn from the supply and from every input held high, in
# settled states {clock data reset output first}, read at the end of a hold
# of 1 ms; each state differs from the one before in one input, so the list
# is a walk through all twenty
set sync(states) {
    {0 0 1 0 0} {0 1 1 0 0} {1 1 1 0 1} {1 0 1 0 1} {0 0 1 0 1} {0 1 1 0 1}
    {1 1 1 1 1} {1 0 1 1 1} {0 0 1 1 1} {0 1 1 1 1} {0 0 1 1 1} {1 0 1 1 0}
    {1 1 1 1 0} {0 1 1 1 0} {0 0 1 1 0} {1 0 1 0 0} {1 1 1 0 0} {1 1 0 0 0}
    {1 0 0 0 0} {0 0 0 0 0} {0 1 0 0 0}
}

# power in W at a moment: the supply's and every high input's
proc states_power {wave pins levels time vdd} {
    set times [wave_column $wave time]
    set power [expr {-[wave_at $times [wave_column $wave i(vcell)] $time] * $vdd}]
    foreach pin $pins level $levels {
        if {$pin ne "" && $level} {set power [expr {$power - [wave_at $times [wave_column $wave i(v[spice_name $pin])] $time] * $vdd}]}
    }
    return $power
}

# the later of two readings half a hold apart, which must agree within the drift
proc states_settled {state early late} {
    if {abs($early - $late) > $::sync(drift) * abs($late)} {
        error "leakage in state $state still moves: [format %.4g $early] W, then [format %.4g $late] W"
    }
    return $late
}

proc job_states {folder corner cell} {
    global sync
    set vdd [corner_vdd $corner]
    set pins [sync_pins $cell]
    set session [sync_open $folder $cell $corner]
    set states [sync_setting $cell states]
    set plan [plan_start $cell [lindex $states 0 1]]
    set time $sync(ready)
    set reads {}
    foreach state $states {
        foreach pin $pins level [lrange $state 0 2] {
            if {$pin eq ""} {
                if {!$level} {error "state $state needs a data pin"}
                continue
            }
            if {[plan_level $plan $pin] != $level} {
                plan_add plan $pin [expr {$time + $sync(ramp) / 2.0}] $level $sync(ramp)
                set time [expr {$time + $sync(ramp) + 1e-9}]
            }
        }
        set time [expr {$time + $sync(hold)}]
        # read a little before the next change, whose breakpoint the reading would straddle
        lappend reads $state [expr {$time - $sync(hold) / 2.0}] [expr {$time - $sync(hold) / 100.0}]
    }
    # the slowest nodes are stacks between off devices, which settle in microseconds
    set wave [sync_run $session $cell $corner states [plan_points $plan $vdd] [lindex [library_info loads] 0] \
        [expr {$time + 1e-9}] [format %gn [expr {$sync(hold) / 20 * 1e9}]]]
    session_close $session

    set result [dict create]
    foreach {state middle time} $reads {
        foreach node [list [sync_output $cell] [sync_first $cell]] value [lrange $state 3 4] {
            if {[sync_level $wave $node $time $vdd] ne $value} {error "$node does not hold $value in state $state"}
        }
        set early [states_power $wave $pins [lrange $state 0 2] $middle $vdd]
        set late [states_power $wave $pins [lrange $state 0 2] $time $vdd]
        dict set result $state [states_settled $state $early $late]
    }
    return $result
}

# waveforms written by ngspice's wrdata, and the measurements taken on them

# wr_singlescale and wr_vecnames: a header of names, then one time column
proc wave_read {path} {
    if {[catch {open $path} channel]} {error "no waveform $path"}
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    if {[llength $lines] < 3} {error "waveform $path holds no data"}

    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[lindex $names 0] ne "time"} {error "waveform $path has no time column"}
    set columns [lrepeat [llength $names] {}]
    foreach line [lrange $lines 1 end] {
        set values [regexp -all -inline {\S+} $line]
        if {[llength $values] != [llength $names]} {error "ragged line in $path: $line"}
        set index 0
        foreach value $values {
            if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {error "unparsed value in $path: $value"}
            lset columns $index end+1 $value
            incr index
        }
    }

    set wave [dict create]
    foreach name $names column $columns {
        dict set wave [string tolower $name] $column
    }
    return $wave
}

proc wave_column {wave name} {
    set name [string tolower $name]
    if {![dict exists $wave $name]} {error "no column $name in the waveform"}
    return [dict get $wave $name]
}

proc wave_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        error "time $time lies outside the waveform"
    }
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach t $times v $values {
        if {$t >= $time} {
            if {$t == $previous_time} {return $v}
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return [lindex $values end]
}

# first crossing of level after time from, in the given direction
proc wave_cross {times values level direction from} {
    set previous_time ""
    foreach t $times v $values {
        if {$t < $from} {
            set previous_time $t
            set previous_value $v
            continue
        }
        if {$previous_time ne ""} {
            set up [expr {$previous_value < $level && $v >= $level}]
            set down [expr {$previous_value > $level && $v <= $level}]
            if {($direction eq "rise" && $up) || ($direction eq "fall" && $down)} {
                return [expr {$previous_time + ($level - $previous_value) * ($t - $previous_time) / ($v - $previous_value)}]
            }
        }
        set previous_time $t
        set previous_value $v
    }
    error "no $direction crossing of $level after $from"
}

proc wave_integral {times values from to} {
    set sum 0.0
    set previous_time ""
    foreach t $times v $values {
        if {$previous_time ne "" && $t > $from && $previous_time < $to} {
            set t0 [expr {max($previous_time, $from)}]
            set t1 [expr {min($t, $to)}]
            set v0 [expr {$previous_value + ($v - $previous_value) * ($t0 - $previous_time) / ($t - $previous_time)}]
            set v1 [expr {$previous_value + ($v - $previous_value) * ($t1 - $previous_time) / ($t - $previous_time)}]
            set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $sum
}

# an output edge: levels just before the input moves and at the end of the run
# (or at stop), delay from the input's mid level to the output's own, slew
# from 20 to 80 % of its own swing
proc edge_measure {times input input_direction output input_level start least_swing {stop ""}} {
    set before [wave_at $times $output $start]
    set after [expr {$stop eq "" ? [lindex $output end] : [wave_at $times $output $stop]}]
    set swing [expr {abs($after - $before)}]
    if {$swing < $least_swing} {
        error "the output moved [format %.4f $swing] V, less than $least_swing V"
    }
    set direction [expr {$after > $before ? "rise" : "fall"}]
    set input_time [wave_cross $times $input $input_level $input_direction $start]

    set level [expr {($before + $after) / 2.0}]
    set output_time [wave_cross $times $output $level $direction $start]
    set low [wave_cross $times $output [expr {$before + 0.2 * ($after - $before)}] $direction $start]
    set high [wave_cross $times $output [expr {$before + 0.8 * ($after - $before)}] $direction $start]

    return [dict create direction $direction delay [expr {$output_time - $input_time}] \
        slew [expr {$high - $low}] before $before after $after]
}

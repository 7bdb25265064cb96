# the characteriser's measurements, search, Liberty and Verilog writers, on stand-ins

source char/job.tcl
source char/liberty.tcl
source char/liberty_read.tcl

proc write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# input from 3.0 to 3.3 V between 1.0 and 1.5, output between 2.0 and 3.0
set ramp_times {0 1.0 1.5 2.0 3.0 10}
set ramp_input {3.0 3.0 3.3 3.3 3.3 3.3}
set ramp_output {3.0 3.0 3.0 3.0 3.3 3.3}

case char_cross_rise {
    near [wave_cross {0 1 2 3} {0 0 1 1} 0.5 rise 0] 1.5 1e-12 "rising crossing"
}

case char_cross_after_from {
    near [wave_cross {0 1 2 3 4 5} {0 1 0 0 1 1} 0.5 rise 1.5] 3.5 1e-12 "second rising crossing"
}

case char_cross_none {
    check {[catch {wave_cross {0 1 2 3} {0 0 1 1} 0.5 fall 0}]} "a fall was found on a rising wave"
}

# input mid at 1.25, output mid at 2.5; 20 to 80 % of a 1.0 long ramp is 0.6
case char_edge_rise {
    set measured [edge_measure $ramp_times $ramp_input rise $ramp_output 3.15 0.5 0.15]
    near [dict get $measured delay] 1.25 1e-9 delay
    near [dict get $measured slew] 0.6 1e-9 slew
    check {[dict get $measured direction] eq "rise"} "direction [dict get $measured direction]"
}

case char_edge_fall {
    set falling [lmap value $ramp_output {expr {6.3 - $value}}]
    set measured [edge_measure $ramp_times $ramp_input rise $falling 3.15 0.5 0.15]
    check {[dict get $measured direction] eq "fall"} "direction [dict get $measured direction]"
    near [dict get $measured delay] 1.25 1e-9 delay
    near [dict get $measured slew] 0.6 1e-9 slew
}

case char_edge_swing_just_enough {
    set measured [edge_measure {0 1 2 3 10} {3.0 3.0 3.3 3.3 3.3} rise {3.0 3.0 3.0 3.151 3.151} 3.15 0.5 0.15]
    check {[dict get $measured direction] eq "rise"} "an output that moved 151 mV was refused"
}

case char_edge_swing_too_small {
    check {[catch {edge_measure {0 1 2 3 10} {3.0 3.0 3.3 3.3 3.3} rise {3.0 3.0 3.0 3.149 3.149} 3.15 0.5 0.15} message]} \
        "an output that moved 149 mV was measured"
    check {[string match "the output moved*" $message]} $message
}

case char_integral {
    near [wave_integral {0 1 2} {0 2 2} 0 2] 3.0 1e-12 "area under a ramp and a step"
    near [wave_integral {0 1 2} {0 2 2} 0.5 1.5] 1.75 1e-12 "area of a window"
}

case char_wave_read {
    write_file build/tests/char/good.txt " time v(q) \n 0 3.0\n 1e-9 3.3\n 2e-9 3.3\n"
    set wave [wave_read build/tests/char/good.txt]
    check {[wave_column $wave v(q)] eq {3.0 3.3 3.3}} "read [wave_column $wave v(q)]"
}

case char_wave_garbled {
    write_file build/tests/char/garbled.txt " time v(q) \n 0 3.0\n 1e-9 nan\n 2e-9 3.3\n"
    check {[catch {wave_read build/tests/char/garbled.txt} message]} "a value that is no number was read"
    check {[string match "unparsed value*" $message]} $message
}

case char_wave_ragged {
    write_file build/tests/char/ragged.txt " time v(q) \n 0 3.0\n 1e-9\n 2e-9 3.3\n"
    check {[catch {wave_read build/tests/char/ragged.txt}]} "a short line was read"
}

case char_wave_missing {
    check {[catch {wave_read build/tests/char/nothere.txt} message]} "a missing waveform was read"
    check {[catch {wave_column [dict create time {0 1}] v(q)}]} "a missing column was read"
}

# the pushout limit is 10 % of the reference delay
case char_verdict_at_limit {
    check {[capture_verdict {direction rise delay 33.0e-12} 1 30e-12]} "33 ps against 30 ps failed"
}

case char_verdict_past_limit {
    check {![capture_verdict {direction rise delay 33.1e-12} 1 30e-12]} "33.1 ps against 30 ps passed"
}

case char_verdict_wrong_value {
    check {![capture_verdict {direction fall delay 20e-12} 1 30e-12]} "a fall passed for a captured 1"
    check {[capture_verdict {direction fall delay 20e-12} 0 30e-12]} "a fall failed for a captured 0"
}

# bisection against a stand-in capture that passes from a threshold on
rename capture_passes capture_passes_real
proc capture_passes {folder cell corner kind value offset clock_slew data_slew reference} {
    incr ::probes
    return [expr {$offset >= $::threshold}]
}

foreach {name threshold} {inside 3.3e-12 above 40e-12 below -30e-12} {
    case char_bisect_$name [string map [list THRESHOLD $threshold] {
        set ::threshold THRESHOLD
        set ::probes 0
        set found [bisect build/tests/char/bisect cml_dff_di_1 tt setup 1 0.03 0.03 0.0 8e-12 30e-12]
        check {$found >= THRESHOLD && $found - THRESHOLD <= 0.5e-12} "found $found for a threshold of THRESHOLD"
        check {$::probes <= 15} "$::probes probes"
    }]
}

case char_bisect_nowhere {
    set ::threshold 1e-6
    check {[catch {bisect build/tests/char/bisect cml_dff_di_1 tt setup 1 0.03 0.03 0.0 8e-12 30e-12} message]} \
        "a search with no passing offset returned"
    check {[string match "*passes nowhere*" $message]} $message
}

case char_bisect_everywhere {
    set ::threshold -1.0
    check {[catch {bisect build/tests/char/bisect cml_dff_di_1 tt setup 1 0.03 0.03 0.0 8e-12 30e-12} message]} \
        "a search with no failing offset returned"
    check {[string match "*still passes*" $message]} $message
}

rename capture_passes {}
rename capture_passes_real capture_passes

case char_drive_overlap {
    check {[catch {pwl_points 3.3 3.0 0 {{1e-9 1 0.1e-9} {1.05e-9 0 0.1e-9}}}]} "overlapping ramps were drawn"
}

case char_drive_points {
    set points [pwl_points 3.3 3.0 0 {{1e-9 1 0.1e-9}}]
    check {$points eq {0 3.0 9.5e-10 3.0 1.05e-09 3.3}} "drive $points"
}

# the stand-in's Q is CK 20 ps later through an ideal line, whatever the load,
# turned over while D is low, so it rises when a 1 is taken and falls for a 0
case char_delay_line {
    set saved $netlist_folder
    set netlist_folder tests/cases/char
    set crashed [catch {job_delay build/tests/char/delay tt cml_dff_di_1 0.030} delays]
    set netlist_folder $saved
    if {$crashed} {error $delays}
    foreach load [library_info loads] {
        set measured [dict get $delays $load Q rise]
        near [expr {[dict get $measured delay] * 1e12}] 20.0 0.1 "delay at $load fF"
        near [expr {[dict get $measured slew] * 1e12}] 30.0 0.3 "slew at $load fF"
        near [expr {[dict get $measured energy] * 1e15}] 0.0 0.01 "energy at $load fF"
        near [expr {[dict get $delays $load Q fall delay] * 1e12}] 20.0 0.1 "Q falling at $load fF"
        near [expr {[dict get $delays $load Q_N fall delay] * 1e12}] 20.0 0.1 "Q_N falling at $load fF"
        near [expr {[dict get $delays $load Q_N rise slew] * 1e12}] 30.0 0.3 "Q_N rising slew at $load fF"
    }
}

proc sample_results {} {
    set delay [dict create]
    foreach slew [library_info slews] index {0 1 2} {
        foreach load [library_info loads] column {0 1 2} {
            foreach output {Q Q_N} {
                foreach direction {rise fall} offset {0 5} {
                    set value [expr {(10 + 10 * $index + $column + $offset) * 1e-12}]
                    dict set delay $slew $load $output $direction \
                        [dict create delay $value slew [expr {2 * $value}] energy 20e-15]
                }
            }
        }
    }
    set constraint [dict create]
    foreach clock_slew [library_info slews] {
        foreach data_slew [library_info slews] {dict set constraint $clock_slew $data_slew 5e-12}
    }
    return [dict create delay $delay setup [dict create rise $constraint fall $constraint] \
        hold [dict create rise $constraint fall $constraint] \
        capacitance [dict create data {D {0 17.0 1 23.0} D_N {0 23.0 1 17.0} energy {}} \
            clock {CK {0 2.0 1 3.0} CK_N {0 3.0 1 2.0} energy {0 {1 10e-15 0 -20e-15} 1 {1 14e-15 0 -24e-15}}}] \
        leakage {{1 1 1} 8.0e-3 {0 0 0} 9.0e-3}]
}

case char_liberty_round_trip {
    set text [liberty_header zivor_cml_tt tt 3.3 25]
    lappend text {*}[liberty_flop cml_dff_di_1 3.3 [sample_results]] "\}"
    set parsed [liberty_group [liberty_parse [join $text "\n"]] library zivor_cml_tt]
    set cell [liberty_group $parsed cell cml_dff_di_1]

    set rows [liberty_values [liberty_group [liberty_timing $cell Q CK rising_edge] cell_fall delay_3x3]]
    check {[lindex $rows 1 2] == 0.0270} "cell_fall row 2, column 3 is [lindex $rows 1 2]"
    near [liberty_attribute [liberty_group $cell pin D] capacitance] 20.0 0.001 "D, the mean of 17 and 23 fF"
    near [liberty_attribute [liberty_group $cell pin D_N] capacitance] 20.0 0.001 "D_N, the mean of 23 and 17 fF"
    near [liberty_attribute $cell cell_leakage_power] 8500.0 0.01 "leakage, uW"
    check {[liberty_attribute [liberty_group $cell pin Q] max_capacitance] == 60} "Q's load limit is not the largest load"
    check {[liberty_attribute $parsed default_max_transition] == 0.080} "the slew limit is not the largest slew"

    # 20 fJ, less the clock's rising 12 fJ and 10 fF at 3.3 V on each output, half each
    set power [lindex [liberty_groups [liberty_group $cell pin Q] internal_power] 0 3]
    set rows [liberty_values [liberty_group $power rise_power energy_3x3]]
    near [lindex $rows 0 0] [expr {20 - 12 - 10 * 3.3 ** 2}] 0.001 "energy at 10 fF"
    check {![llength [liberty_groups [liberty_group $cell pin Q_N] internal_power]]} "Q_N carries energy too"
}

case char_liberty_missing_result {
    set partial [sample_results]
    dict unset partial leakage
    check {[catch {liberty_flop cml_dff_di_1 3.3 $partial}]} "a Liberty was written without leakage"
}

case char_verilog_middle {
    set text [exec tclsh char/verilog.tcl tests/cases/char/flop_tt.lib cml_dff_di_1]
    check {[string first "(posedge CK => (Q +: D)) = (0.031, 0.032);" $text] >= 0} "Q delays: $text"
    check {[string first "(posedge CK => (Q_N -: D)) = (0.033, 0.034);" $text] >= 0} "Q_N delays: $text"
    check {[string first {$setuphold(posedge CK, posedge D, 0.011, 0.013);} $text] >= 0} "rising checks: $text"
    check {[string first {$setuphold(posedge CK, negedge D, 0.012, 0.014);} $text] >= 0} "falling checks: $text"
}

case char_verilog_garbled_value {
    refuses "no number" tclsh char/verilog.tcl tests/cases/char/garbled_value.lib cml_dff_di_1
}

case char_verilog_unclosed {
    refuses "unclosed" tclsh char/verilog.tcl tests/cases/char/unclosed.lib cml_dff_di_1
}

case char_verilog_missing {
    refuses "no Liberty" tclsh char/verilog.tcl tests/cases/char/nothere.lib cml_dff_di_1
}

case char_verilog_no_cell {
    refuses "expected one cell" tclsh char/verilog.tcl tests/cases/char/flop_tt.lib cml_dff_nokit_1
}

case char_run_no_corner {
    refuses "no corner nokit" env NETLISTS=tests/cases/char tclsh char/run.tcl build/tests/char/lib nokit
}

case char_run_no_netlist {
    refuses "no extracted netlist" env NETLISTS=tests/cases/nothere tclsh char/run.tcl build/tests/char/lib tt
}

case char_run_garbled_jobs {
    refuses "JOBS must be a whole number" env JOBS=two NETLISTS=tests/cases/char tclsh char/run.tcl build/tests/char/lib tt
}

case char_pool_failure {
    set broken [pool_run [list [list build/tests/char/pool_fail {sh -c {exit 1}}] \
        [list build/tests/char/pool_pass {sh -c {exit 0}}]] 2]
    check {$broken eq "build/tests/char/pool_fail"} "failed jobs: $broken"
}

# the stand-in lets Q fall with the clock, so it does not hold the 1 it took
case char_leakage_wrong_state {
    set saved $netlist_folder
    set netlist_folder tests/cases/char
    set crashed [catch {job_leakage build/tests/char/leakage tt cml_dff_di_1} message]
    set netlist_folder $saved
    check {$crashed} "leakage was written for states the cell did not hold"
    check {[string match "Q does not hold 1*" $message]} $message
}

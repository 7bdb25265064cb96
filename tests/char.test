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

# the CMOS synchroniser's measurements, on waveforms written here
library_use zivor_cmos

# clock at 50 % at 1.0 ns, first stage from 0 to 1.2 V around the time given
proc sync_wave {crossing {top 1.2} {column v(xdut.a_sn)}} {
    set times [list 0 0.99e-9 1.01e-9 [expr {$crossing - 10e-12}] [expr {$crossing + 10e-12}] 2e-9]
    set stage [list 0 0 0 0 $top $top]
    return [dict create time $times v(clk) {0 0 1.2 1.2 1.2 1.2} $column $stage]
}

case char_sync_level_limits {
    set wave [dict create time {0 1} v(n) {0.1199 0.1199} v(m) {0.1201 0.1201} v(h) {1.0801 1.0801} v(g) {1.0799 1.0799}]
    check {[sync_level $wave n 0.5 1.2] eq "0"} "0.1199 V is not a 0"
    check {[sync_level $wave m 0.5 1.2] eq ""} "0.1201 V was taken for a level"
    check {[sync_level $wave h 0.5 1.2] eq "1"} "1.0801 V is not a 1"
    check {[sync_level $wave g 0.5 1.2] eq ""} "1.0799 V was taken for a level"
}

case char_sync_edge_unsettled {
    set wave [dict create time {0 1e-9 1.1e-9 1.2e-9 2e-9} v(clk) {0 0 1.2 1.2 1.2} v(q) {0 0 0 1.0 1.0}]
    check {[catch {sync_edge $wave CLK rise q 1.2 0.9e-9 2e-9} message]} "an output at 1.0 V was measured"
    check {[string match "*had not settled*" $message]} $message
}

# a reference of 100 ps allows the first stage 110 ps from the clock
case char_sync_verdict_at_limit {
    check {[timing_verdict [sync_wave 1.1099e-9] sync2_rb setup 1 1e-9 20e-12 100e-12 1.2]} "109.9 ps failed"
}

case char_sync_verdict_past_limit {
    check {![timing_verdict [sync_wave 1.1101e-9] sync2_rb setup 1 1e-9 20e-12 100e-12 1.2]} "110.1 ps passed"
}

case char_sync_verdict_no_crossing {
    check {![timing_verdict [sync_wave 1.05e-9 0.5] sync2_rb setup 1 1e-9 20e-12 100e-12 1.2]} "a stage stuck at 0.5 V passed"
}

case char_sync_verdict_missing_stage {
    check {[catch {timing_verdict [sync_wave 1.05e-9 1.2 v(q)] sync2_rb setup 1 1e-9 20e-12 100e-12 1.2} message]} \
        "a waveform without the first stage was judged"
    check {[string match "no column*" $message]} $message
}

# a removal fails once the first stage reaches 10 % of the supply
case char_sync_removal_limits {
    check {[timing_verdict [sync_wave 1.05e-9 0.1199] sync2_rb removal 1 1e-9 20e-12 100e-12 1.2]} "a 119.9 mV stage failed"
    check {![timing_verdict [sync_wave 1.05e-9 0.1201] sync2_rb removal 1 1e-9 20e-12 100e-12 1.2]} "a 120.1 mV stage passed"
}

case char_sync_worst_side {
    check {[worst_side {held {delay 2.0} moved {delay 3.0}} delay] == 3.0} "the later side first"
    check {[worst_side {held {delay 3.0} moved {delay 2.0}} delay] == 3.0} "the later side second"
    check {[catch {worst_side {} delay}]} "no sides gave a figure"
}

case char_sync_width_sides {
    set slews [library_info slews]
    foreach order {{0 1} {1 0}} {
        set job [dict create]
        foreach slew $slews {
            dict set job $slew [lindex $order 0] width 100e-12
            dict set job $slew [lindex $order 1] width 200e-12
        }
        check {[lindex [sync_width_row $job] 0 0] == 0.2} "widths with side [lindex $order 1] wider: [sync_width_row $job]"
    }
}

# two readings may differ by 0.5 %
case char_sync_states_drift {
    near [states_settled {0 0 1 0 0} 1.0049e-9 1.0e-9] 1.0e-9 1e-21 "0.49 % apart"
    check {[catch {states_settled {0 0 1 0 0} 1.0051e-9 1.0e-9} message]} "readings 0.51 % apart were taken"
    check {[string match "*still moves*" $message]} $message
}

case char_sync_pulse_full {
    set points [pulse_points {0 0.0 1e-10 0.0} 1.2 1e-9 0.3e-9 0.1e-9]
    check {$points eq {0 0.0 1e-10 0.0 9.5e-10 0.0 1.05e-09 1.2 1.25e-09 1.2 1.35e-09 0.0}} "points $points"
}

# a 50 ps pulse on a 100 ps ramp turns back at three quarters of the swing
case char_sync_pulse_short {
    set points [pulse_points {0 1.2} 1.2 1e-9 50e-12 100e-12]
    check {[llength $points] == 8} "points $points"
    near [lindex $points 5] 0.3 1e-9 "the low point"
    near [lindex $points 4] 1.025e-9 1e-21 "the turning time"
}

case char_sync_pulse_refused {
    check {[catch {pulse_points {0 0.0} 1.2 1e-9 -100e-12 100e-12}]} "a pulse as short as minus its ramp was drawn"
    check {[catch {pulse_points {0 0.0 0.99e-9 1.2} 1.2 1e-9 0.3e-9 0.1e-9}]} "a pulse over the drive before it was drawn"
}

case char_sync_guess_inside {
    set slews [library_info slews]
    set table [dict create 0.020 {0.020 10e-12 0.060 20e-12 0.180 40e-12} 0.060 {0.020 15e-12 0.060 31e-12}]
    lassign [timing_guess $table $slews 1 2] guess width
    near $guess 51e-12 1e-18 "guess from the row above"
    near $width 6e-12 1e-18 "bracket as wide as the miss at the left"
    lassign [line_guess {10e-12 20e-12} $slews] guess width
    near $guess 50e-12 1e-18 "the first row continued"
    near $width 15e-12 1e-18 "half the step"
}

# sessions on a stand-in that answers like ngspice
proc stand_in_session {folder} {
    global sessions
    file mkdir $folder
    set channel [open |[list [info nameofexecutable] tests/cases/char/ngspice_stand_in.tcl] r+]
    fconfigure $channel -buffering line
    set sessions($channel) [open $folder/session.log w]
    return [list $channel [file normalize $folder] {CLK D RESET_B} {Q}]
}

case char_session_answer {
    set session [stand_in_session build/tests/char/session_answer]
    set log [session_send $session {"alter cload_q = 1e-15"}]
    session_close $session
    check {[string match "*alter cload_q*" $log]} $log
}

case char_session_error {
    set session [stand_in_session build/tests/char/session_error]
    set refused [catch {session_send $session {"tran broken"}} message]
    session_close $session
    check {$refused} "an ngspice error passed"
    check {[string match "*Error: no such vector*" $message]} $message
}

case char_session_stopped {
    set session [stand_in_session build/tests/char/session_stopped]
    set refused [catch {session_send $session {"crash"}} message]
    catch {session_close $session}
    check {$refused} "a session that ended passed"
    check {[string match "*stopped*" $message]} $message
}

case char_session_no_wave {
    set session [stand_in_session build/tests/char/session_no_wave]
    set refused [catch {session_wave $session run tt {CLK {0 0}} 1 5p 1e-9 {v(q)}} message]
    session_close $session
    check {$refused} "a run that wrote no waveform was read"
    check {[string match "no waveform*" $message]} $message
}

# the stand-in's inputs are 2, 3 and 5 fF capacitors
case char_sync_pins_stand_in {
    set saved $netlist_folder
    set netlist_folder tests/cases/char
    set crashed [catch {job_pins build/tests/char/pins tt sync2_rb} result]
    set netlist_folder $saved
    if {$crashed} {error $result}
    foreach pin {CLK D RESET_B} expected {2.0 3.0 5.0} {
        dict for {level edges} [dict get $result $pin] {
            dict for {value measured} $edges {near $measured $expected 0.05 "$pin, clock $level, edge to $value"}
        }
    }
}

# the stand-in's output never moves, so no edge can be measured
case char_sync_clock_stand_in {
    set saved $netlist_folder
    set netlist_folder tests/cases/char
    set crashed [catch {job_clock build/tests/char/clock tt sync2_rb 0.020} message]
    set netlist_folder $saved
    check {$crashed} "delays were measured on an output that never moved"
    check {[string match "the output moved*" $message]} $message
}

proc sync_sample {} {
    set slews [library_info slews]
    set loads [library_info loads]
    set results [dict create]
    foreach slew $slews row {0 1 2 3} {
        foreach load $loads column {0 1 2 3} {
            set base [expr {(100 + 10 * $row + $column) * 1e-12}]
            foreach direction {rise fall} extra {0 5e-12} {
                dict set results clock $slew $load $direction held [dict create delay [expr {$base + $extra}] \
                    slew 30e-12 energy 30e-15]
                dict set results clock $slew $load $direction moved [dict create delay [expr {$base + $extra + 1e-12}] \
                    slew 20e-12 energy 40e-15]
            }
            dict set results clock $slew $load clock {rise 10e-15 fall 12e-15}
            foreach side {{1 1} {1 0} {0 1} {0 0}} extra {7e-12 0 0 0} {
                dict set results clear $slew $load $side [dict create delay [expr {$base + $extra}] slew [expr {$base - $extra}]]
            }
        }
        foreach side {0 1} extra {0 3e-12} {
            dict set results width clock high $slew - width [expr {80e-12 + $row * 1e-12}]
            dict set results width clock low $slew - width [expr {90e-12 + $row * 1e-12}]
            dict set results width reset low $slew $side width [expr {150e-12 + $extra}]
        }
    }
    set table [dict create]
    foreach clock_slew $slews {
        foreach data_slew $slews {dict set table $clock_slew $data_slew 25e-12}
    }
    foreach {kind direction} {setup rise setup fall hold rise hold fall recovery rise removal rise} {
        dict set results timing $kind $direction [dict create table $table references {}]
    }
    dict set results pins [dict create CLK {0 {1 2.0 0 2.2}} D {0 {1 5.0 0 5.0} 1 {1 1.0 0 1.0}} RESET_B {1 {0 6.0 1 6.0} 0 {0 7.0 1 7.0}}]
    foreach state {{0 0 1 0 0} {0 0 1 0 1} {1 1 0 0 0}} power {1.0e-9 2.0e-9 4.0e-9} {dict set results states $state $power}
    return $results
}

# 10.08 by 3.78 um
case char_sync_area_lef {
    set env(LEFS) tests/cases/char/lef
    set area [cell_area sync2_rb]
    unset env(LEFS)
    near $area 38.1024 1e-4 "area"
}

case char_sync_area_missing {
    set env(LEFS) tests/cases/nothere
    set refused [catch {cell_area sync2_rb} message]
    unset env(LEFS)
    check {$refused} "an area was read from no LEF"
    check {[string match "no LEF*" $message]} $message
}

case char_sync_area_garbled {
    set env(LEFS) tests/cases/char/garbled_lef
    set refused [catch {cell_area sync2_rb} message]
    unset env(LEFS)
    check {$refused} "an area was read from a SIZE that is no number"
    check {[string match "no SIZE*" $message]} $message
}

case char_liberty_sync_round_trip {
    set env(LEFS) tests/cases/char/lef
    set text [liberty_header zivor_cmos_tt tt 1.2 25 [sync_templates]]
    set crashed [catch {lappend text {*}[liberty_sync sync2_rb 1.2 [sync_sample]] "\}"} message]
    unset env(LEFS)
    if {$crashed} {error $message}
    set parsed [liberty_group [liberty_parse [join $text "\n"]] library zivor_cmos_tt]
    set cell [liberty_group $parsed cell sync2_rb]

    check {[llength [liberty_groups $cell ff]] == 2} "stages: [llength [liberty_groups $cell ff]]"
    check {[liberty_attribute [liberty_group $cell ff IQ,IQN] next_state] eq "IQ1"} "the output stage does not take the first"
    set rise [liberty_table $parsed [liberty_timing $cell Q CLK rising_edge] cell_rise]
    near [lindex [dict get $rise values] 1 2] 0.113 1e-9 "the later side's clock to output"
    set slew [liberty_table $parsed [liberty_timing $cell Q CLK rising_edge] rise_transition]
    near [lindex [dict get $slew values] 0 0] 0.030 1e-9 "the larger side's slew"
    set clear [liberty_timing $cell Q RESET_B clear]
    near [lindex [dict get [liberty_table $parsed $clear cell_fall] values] 0 0] 0.107 1e-9 "the clock-high side's clear"
    near [lindex [dict get [liberty_table $parsed $clear fall_transition] values] 0 0] 0.100 1e-9 "the other sides' clear slew"
    set width [liberty_table $parsed [liberty_timing $cell RESET_B RESET_B min_pulse_width] fall_constraint]
    near [lindex [dict get $width values] 0 0] 0.153 1e-9 "the wider side's reset pulse"
    near [liberty_attribute [liberty_group $cell pin D] capacitance] 3.0 1e-6 "D over both clock levels"
    near [liberty_attribute $cell cell_leakage_power] 2.3333 1e-3 "mean leakage, nW"
    check {[llength [liberty_groups $cell leakage_power]] == 2} "two states of the pins"

    # the greater side's 40 fJ, less 1 fF at 1.2 V on a rising output only
    set power [lindex [liberty_groups [liberty_group $cell pin Q] internal_power] 0 3]
    near [lindex [liberty_values [liberty_group $power rise_power energy_4x4]] 0 0] [expr {40 - 1.44}] 1e-3 "rising energy"
    near [lindex [liberty_values [liberty_group $power fall_power energy_4x4]] 0 0] 40.0 1e-3 "falling energy"
}

case char_liberty_sync_missing_result {
    set env(LEFS) tests/cases/char/lef
    set partial [sync_sample]
    dict unset partial states
    set refused [catch {liberty_sync sync2_rb 1.2 $partial} message]
    unset env(LEFS)
    check {$refused} "a Liberty was written without leakage"
    check {[string match "*states*" $message]} $message
}

case char_verilog_sync_middle {
    set text [exec tclsh char/verilog.tcl tests/cases/char/sync_tt.lib sync2_rb]
    foreach line {
        "(posedge CLK => (Q +: D)) = (0.031, 0.032);"
        "(negedge RESET_B => (Q +: 1'b0)) = (0.033, 0.033);"
        {$setuphold(posedge CLK, posedge D, 0.011, 0.013);}
        {$setuphold(posedge CLK, negedge D, 0.012, 0.014);}
        {$recrem(posedge RESET_B, posedge CLK, 0.021, 0.022);}
        {$width(posedge CLK, 0.041);}
        {$width(negedge CLK, 0.042);}
        {$width(negedge RESET_B, 0.043);}
        "Q <= IQ1;"
        "IQ1 <= D;"
    } {
        check {[string first $line $text] >= 0} "no '$line' in $text"
    }
}

case char_verilog_sync_broken_chain {
    refuses "one chain" tclsh char/verilog.tcl tests/cases/char/sync_broken_chain.lib sync2_rb
}

case char_verilog_sync_short_width {
    refuses "3 values for 4 index_1 entries" tclsh char/verilog.tcl tests/cases/char/sync_short_width.lib sync2_rb
}

# rstsync_ad's first stage is tied to VDD, so only CLK and RESET_B are driven
case char_sync_tied_pins_stand_in {
    set saved $netlist_folder
    set netlist_folder tests/cases/char
    set crashed [catch {job_pins build/tests/char/tied_pins tt rstsync_ad} result]
    set netlist_folder $saved
    if {$crashed} {error $result}
    check {[lsort [dict keys $result]] eq {CLK RESET_B}} "pins measured: [dict keys $result]"
    foreach pin {CLK RESET_B} expected {2.0 5.0} {
        dict for {level edges} [dict get $result $pin] {
            dict for {value measured} $edges {near $measured $expected 0.05 "$pin, clock $level, edge to $value"}
        }
    }
}

case char_sync_tied_takes_no_zero {
    check {[catch {plan_start rstsync_ad 0} message]} "a tied first stage was given a 0"
    check {[string match "*takes a constant 1*" $message]} $message
    set plan [plan_start rstsync_ad 1]
    check {[catch {plan_data plan rstsync_ad 1e-9 0} message]} "a tied first stage was given a 0 later"
    check {[plan_data_level $plan rstsync_ad] == 1} "a tied first stage reads [plan_data_level $plan rstsync_ad]"
}

# the clock only raises a tied cell's output, and its pulses have first and second sides
proc sync_tied_sample {} {
    set results [sync_sample]
    dict for {slew loads} [dict get $results clock] {
        dict for {load entry} $loads {
            dict unset results clock $slew $load fall
            dict unset results clock $slew $load rise moved
        }
    }
    dict for {slew loads} [dict get $results clear] {
        dict for {load sides} $loads {
            foreach side {{1 0} {0 0}} {dict unset results clear $slew $load $side}
        }
    }
    foreach level {high low} {
        dict for {slew sides} [dict get $results width clock $level] {
            set width [dict get $sides - width]
            dict set results width clock $level $slew [dict create first [dict create width $width] \
                second [dict create width [expr {$width + 2e-12}]]]
        }
    }
    dict unset results timing setup
    dict unset results timing hold
    dict set results pins [dict create CLK {0 {1 2.0 0 2.2}} RESET_B {1 {0 6.0 1 6.0} 0 {0 7.0 1 7.0}}]
    dict set results states [dict create {0 1 1 0 0} 1.0e-9 {1 1 1 1 1} 3.0e-9]
    return $results
}

proc sync_tied_liberty {} {
    set ::env(LEFS) tests/cases/char/lef
    set text [liberty_header zivor_cmos_tt tt 1.2 25 [sync_templates]]
    set crashed [catch {lappend text {*}[liberty_sync rstsync_ad 1.2 [sync_tied_sample]] "\}"} message]
    unset ::env(LEFS)
    if {$crashed} {error $message}
    return [join $text "\n"]
}

case char_liberty_sync_tied {
    set parsed [liberty_group [liberty_parse [sync_tied_liberty]] library zivor_cmos_tt]
    set cell [liberty_group $parsed cell rstsync_ad]
    check {[liberty_attribute [liberty_group $cell ff IQ1,IQ1N] next_state] eq "1"} "the first stage does not take 1"
    check {[lsort [lmap group [liberty_groups $cell pin] {lindex $group 2}]] eq {CLK RESET_B RST_N}} "pins"
    set timing [liberty_timing $cell RST_N CLK rising_edge]
    check {[catch {liberty_table $parsed $timing cell_fall}]} "a falling clock arc was written"
    near [lindex [dict get [liberty_table $parsed $timing cell_rise] values] 1 2] 0.112 1e-9 "clock to output"
    set width [liberty_table $parsed [liberty_timing $cell CLK CLK min_pulse_width] rise_constraint]
    near [lindex [dict get $width values] 0 0] 0.082 1e-9 "the second edge's wider clock pulse"
    foreach group [liberty_groups $cell leakage_power] {
        set when [liberty_attribute [lindex $group 3] when]
        check {![string match "*D*" [string map {RESET_B {}} $when]]} "leakage on a data pin: $when"
    }
    check {[catch {liberty_timing $cell RESET_B CLK setup_rising}]} "a setup arc was written"
    set power [lindex [liberty_groups [liberty_group $cell pin RST_N] internal_power] 0 3]
    check {[catch {liberty_group $power fall_power energy_4x4}]} "a falling output energy was written"
}

case char_verilog_sync_tied {
    file mkdir build/tests/char
    set channel [open build/tests/char/tied_tt.lib w]
    puts $channel [sync_tied_liberty]
    close $channel
    set text [exec tclsh char/verilog.tcl build/tests/char/tied_tt.lib rstsync_ad]
    foreach line {
        "module rstsync_ad (CLK, RESET_B, RST_N);"
        "input CLK, RESET_B;"
        "IQ1 <= 1'b1;"
        "RST_N <= IQ1;"
        "(posedge CLK => (RST_N +: 1'b1)) = 0.1220;"
        "(negedge RESET_B => (RST_N +: 1'b0))"
        {$recrem(posedge RESET_B, posedge CLK, 0.0250, 0.0250);}
    } {
        check {[string first $line $text] >= 0} "no '$line' in $text"
    }
    check {[string first setuphold $text] < 0} "a tied cell has a setup and hold check: $text"
}

case char_run_cmos_no_corner {
    refuses "no corner nokit" env NETLISTS=tests/cases/char tclsh char/run.tcl build/tests/char/lib zivor_cmos nokit
}

case char_run_cmos_no_netlist {
    refuses "no extracted netlist" env NETLISTS=tests/cases/nothere tclsh char/run.tcl build/tests/char/lib zivor_cmos tt
}

case char_run_cmos_no_lef {
    refuses "no LEF" env NETLISTS=tests/cases/char LEFS=tests/cases/nothere tclsh char/run.tcl build/tests/char/lib zivor_cmos tt
}

library_use zivor_cml

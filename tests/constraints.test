source tools/constraint_check.tcl

proc constraints {name liberty netlist corner {cell sync2_rb}} {
    return [list env CONSTRAINT_RUNS=build/tests/constraints/$name tclsh tools/constraint_check.tcl $liberty $netlist $corner $cell]
}

set extracted build/extracted/sync2_rb.spice

# a table's line from the check's output
proc table_line {output name} {
    if {![regexp -line "^$name .*$" $output line]} {error "no line for $name in: $output"}
    return $line
}

foreach corner {tt ss} {
    case constraints_committed_$corner [string map [list CORNER $corner] {
        set output [exec {*}[constraints committed_CORNER lib/zivor_cmos_CORNER.lib $extracted CORNER] 2>@1]
        foreach name {{setup rise} {setup fall} {hold rise} {hold fall} recovery removal} {
            check {[string match "*  pass" [table_line $output $name]]} [table_line $output $name]
        }
        check {[string match "*6 of 6 tables pass at CORNER*" $output]} $output
    }]
}

# rstsync_ad has no data pin, so only its recovery and removal are judged
foreach corner {tt ss} {
    case constraints_rstsync_ad_$corner [string map [list CORNER $corner] {
        set output [exec {*}[constraints rstsync_ad_CORNER lib/zivor_cmos_CORNER.lib build/extracted/rstsync_ad.spice \
            CORNER rstsync_ad] 2>@1]
        foreach name {recovery removal} {
            check {[string match "*  pass" [table_line $output $name]]} [table_line $output $name]
        }
        check {[string match "*2 of 2 tables pass at CORNER*" $output]} $output
    }]
}

# -4.4 ps moved by 5 ps, as 30 % of it is less
case constraints_short_setup {
    check {[catch {exec {*}[constraints short_setup tests/cases/constraints/short_setup.lib $extracted tt] 2>@1} output]} \
        "a setup 5 ps short passed"
    check {[string match "*  FAIL" [table_line $output {setup rise}]]} [table_line $output {setup rise}]
    check {[string match "*5 of 6 tables pass at tt*" $output]} $output
}

# 81.7 ps moved by 30 %
case constraints_short_hold {
    check {[catch {exec {*}[constraints short_hold tests/cases/constraints/short_hold.lib $extracted tt] 2>@1} output]} \
        "a hold 30 % short passed"
    check {[string match "*  FAIL" [table_line $output {hold rise}]]} [table_line $output {hold rise}]
    check {[string match "*5 of 6 tables pass at tt*" $output]} $output
}

case constraints_no_recovery {
    refuses "no recovery_rising timing from CLK on pin RESET_B" \
        {*}[constraints no_recovery tests/cases/constraints/no_recovery.lib $extracted tt]
}
case constraints_no_netlist {
    refuses "no netlist" {*}[constraints no_netlist lib/zivor_cmos_tt.lib tests/cases/constraints/absent.spice tt]
}
case constraints_no_liberty {
    refuses "no Liberty" {*}[constraints no_liberty tests/cases/constraints/absent.lib $extracted tt]
}
case constraints_transposed {
    refuses "is not indexed by the clock's and then the pin's transition" \
        {*}[constraints transposed tests/cases/constraints/transposed.lib $extracted tt]
}
case constraints_other_corner {
    refuses "has nom_voltage 1.2, the ss corner 1.08" {*}[constraints other_corner lib/zivor_cmos_tt.lib $extracted ss]
}
case constraints_unknown_corner {
    refuses "no corner nokit" {*}[constraints unknown_corner lib/zivor_cmos_tt.lib $extracted nokit]
}
case constraints_usage {
    refuses "usage" tclsh tools/constraint_check.tcl lib/zivor_cmos_tt.lib $extracted tt
}
case constraints_unknown_cell {
    refuses "no cell nokit_dff" {*}[constraints unknown_cell lib/zivor_cmos_tt.lib $extracted tt nokit_dff]
}
# the netlist of one cell given for another
case constraints_wrong_netlist {
    refuses "no subcircuit rstsync_ad" {*}[constraints wrong_netlist lib/zivor_cmos_tt.lib $extracted tt rstsync_ad]
}

# ngspice stops at wrdata with no vector for the first stage
case constraints_ngspice_error {
    refuses "no such vector" {*}[constraints ngspice_error lib/zivor_cmos_tt.lib tests/cases/constraints/no_stage.spice tt]
}

# a run folder whose waveform holds a nan
proc garbled_run {} {
    file mkdir build/tests/constraints/garbled
    set channel [open build/tests/constraints/garbled/wave.txt w]
    puts $channel " time v(clk) v(xdut.a_sn)\n 0 0 0\n 1e-11 0 nan\n 2e-11 0 0"
    close $channel
    return build/tests/constraints/garbled
}

case constraints_garbled_wave {
    check {[catch {constraint_wave [garbled_run] {}} message]} "a waveform holding nan was read"
    check {[string match "unparsed value*" $message]} $message
}
case constraints_aborted_run {
    set log "doAnalyses: TRAN:  Timestep too small; time = 1e-9\ntran simulation(s) aborted"
    check {[catch {constraint_wave [garbled_run] $log} message]} "an aborted run was read"
    check {[string match "*Timestep too small*" $message]} $message
}
case constraints_no_wave {
    file mkdir build/tests/constraints/no_wave
    check {[catch {constraint_wave build/tests/constraints/no_wave {}} message]} "a run without a waveform was read"
    check {[string match "no waveform*" $message]} $message
}

# 30 % of the limit, or 3 ps where that is less; 10 ps is where the two meet
case constraints_offsets {
    foreach {limit kept short} {20e-12 22e-12 14e-12 -20e-12 -18e-12 -26e-12 5e-12 7e-12 2e-12 -1e-12 1e-12 -4e-12
            9.9e-12 11.9e-12 6.9e-12 10.1e-12 12.1e-12 7.07e-12} {
        lassign [constraint_offsets $limit] met missed_by
        near $met $kept 1e-16 "met offset of $limit"
        near $missed_by $short 1e-16 "missed offset of $limit"
    }
}

# 100 ps far, so a capture by 110 ps works; 1.2 V, so a 1 ends above 1.08 V and a 0 below 0.12 V
case constraints_capture_limits {
    foreach {value delay end works} {1 109.9e-12 1.2 1 1 110.1e-12 1.2 0 1 100e-12 1.0801 1 1 100e-12 1.0799 0
            0 100e-12 0.1199 1 0 100e-12 0.1201 0 1 {} 1.2 0} {
        set seen [dict create delay $delay peak 1.2 end $end]
        check {[constraint_works setup $value $seen 100e-12 1.2] == $works} "delay '$delay' ending at $end V"
    }
}

case constraints_removal_limits {
    check {[constraint_works removal 1 {delay {} peak 0.1199 end 0.0} 100e-12 1.2]} "a 119.9 mV peak was a capture"
    check {![constraint_works removal 1 {delay {} peak 0.1201 end 0.0} 100e-12 1.2]} "a 120.1 mV peak was ignored"
}

# a removal waits for whichever comes later: the capture window or the reset's ramp and a reference after it
case constraints_removal_stop {
    near [constraint_stop removal 1e-9 0.95e-9 100e-12 100e-12] 1.16e-9 1e-15 "stop after a late capture window"
    near [constraint_stop removal 1e-9 1.20e-9 100e-12 100e-12] 1.35e-9 1e-15 "stop after a late reset"
    near [constraint_stop setup 1e-9 0.90e-9 100e-12 100e-12] 1.16e-9 1e-15 "stop of a setup"
}

proc stage_wave {clock stage} {
    return [dict create time {0 1e-9 2e-9 3e-9} v(clk) $clock v(xdut.a_sn) $stage]
}

# clock at 0.6 V at 1.5 ns; the stage crosses 0.6 V at 2.5 ns
case constraints_observe_capture {
    set seen [constraint_observe [stage_wave {0 0 1.2 1.2} {0 0 0 1.2}] 1 1.5e-9 1e-9 3e-9 1.2]
    near [dict get $seen delay] 1e-9 1e-15 delay
    near [dict get $seen end] 1.2 1e-12 "end level"
}
case constraints_observe_late {
    set seen [constraint_observe [stage_wave {0 0 1.2 1.2} {0 0 0 1.2}] 1 1.5e-9 1e-9 2.4e-9 1.2]
    check {[dict get $seen delay] eq ""} "a crossing after stop was seen: [dict get $seen delay]"
}
case constraints_observe_wrong_way {
    set seen [constraint_observe [stage_wave {0 0 1.2 1.2} {1.2 1.2 1.2 0}] 1 1.5e-9 1e-9 3e-9 1.2]
    check {[dict get $seen delay] eq ""} "a fall was taken for a rise"
}

# the session on a stand-in that answers like ngspice
proc stand_in_constraints {name} {
    file mkdir build/tests/constraints/$name
    set channel [open |[list [info nameofexecutable] tests/cases/char/ngspice_stand_in.tcl] r+]
    fconfigure $channel -buffering line
    return [list $channel build/tests/constraints/$name]
}

case constraints_session_answer {
    set session [stand_in_constraints session_answer]
    set log [constraint_send $session {"alter @vclk[pwl] = [ 0 0 ]"}]
    catch {close [lindex $session 0]}
    check {[string match "*alter @vclk*" $log]} $log
}
case constraints_session_error {
    set session [stand_in_constraints session_error]
    set refused [catch {constraint_send $session {"tran broken"}} message]
    catch {close [lindex $session 0]}
    check {$refused} "an ngspice error passed"
    check {[string match "ngspice in *: Error: no such vector broken" $message]} $message
}
case constraints_session_stopped {
    set session [stand_in_constraints session_stopped]
    check {[catch {constraint_send $session {"crash"}} message]} "a session that ended passed"
    check {[string match "ngspice in * stopped*" $message]} $message
}

# a stand-in for the runs: the clock crosses 0.6 V at the edge, which is
# the window before stop (four windows on the second run), and the stage
# 0.9 ns after it
proc reference_runs {folder title corner netlist ports drives stop} {
    global constraint_check
    lappend ::reference_stops $stop
    set edge [expr {$stop - ([llength $::reference_stops] == 1 ? 1 : 4) * $constraint_check(window)}]
    set times [lsort -real -unique [list 0 [expr {$edge - 10e-12}] [expr {$edge + 10e-12}] [expr {$edge + 0.89e-9}] \
        [expr {$edge + 0.91e-9}] [expr {$stop + 10e-12}]]]
    set clock [lmap time $times {expr {$time > $edge ? 1.2 : 0.0}}]
    set stage [lmap time $times {expr {$time > $edge + 0.9e-9 ? 1.2 : 0.0}}]
    return [dict create time $times v(clk) $clock v(xdut.a_sn) $stage]
}

# a window of 0.6 ns misses a stage 0.9 ns late, four windows take it in
case constraints_reference_longer {
    rename constraint_simulate constraint_simulate_whole
    rename reference_runs constraint_simulate
    set ::reference_stops {}
    array unset constraint_references
    constraint_cell sync2_rb
    set crashed [catch {constraint_reference build/tests/constraints/reference tt {} {} setup 1 180e-12 20e-12} reference]
    rename constraint_simulate reference_runs
    rename constraint_simulate_whole constraint_simulate
    if {$crashed} {error $reference}
    check {[llength $::reference_stops] == 2} "runs stopping at $::reference_stops"
    near $reference 0.9e-9 1e-13 "reference"
}

# a stage that comes after every run's stop gives no reference
case constraints_reference_never {
    rename constraint_simulate constraint_simulate_whole
    proc constraint_simulate {folder title corner netlist ports drives stop} {
        set ::reference_stops {}
        return [reference_runs $folder $title $corner $netlist $ports $drives $stop]
    }
    array unset constraint_references
    constraint_cell sync2_rb
    set refused [catch {constraint_reference build/tests/constraints/reference tt {} {} setup 1 180e-12 20e-12} message]
    rename constraint_simulate {}
    rename constraint_simulate_whole constraint_simulate
    check {$refused} "a reference was taken from runs that end before the stage moves"
    check {[string match "the first stage did not take 1*" $message]} $message
}

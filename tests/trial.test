# four cml_dff_di_1 and a cml_bias routed by OpenROAD on the platform's tracks

proc trial_run {name args} {
    set folder build/tests/trial/$name
    file delete -force $folder
    file mkdir $folder
    set env_settings [list TRIAL_DIR=$folder {*}$args]
    set failed [catch {exec env {*}$env_settings openroad -no_init -exit flow/cml_trial.tcl < /dev/null 2>@1} log]
    set channel [open $folder/run.log w]
    puts $channel $log
    close $channel
    if {$failed} {error "openroad failed in $folder: [string range $log end-300 end]"}
    set counts {}
    foreach {key pattern} {
        pin_access {^DRT-0419 warnings: (\d+)$}
        on_pins {^router warnings naming block pins: (\d+)$}
        violations {^detailed route violations: (\d+)$}
        unrouted {^unrouted signal nets: (\d+)}
    } {
        if {![regexp -line $pattern $log -> value]} {error "no '$key' count in $folder/run.log"}
        dict set counts $key $value
    }
    return $counts
}

case trial_committed {
    set counts [trial_run committed]
    dict for {key value} $counts {
        check {$value == 0} "$key is $value"
    }
}

# the pins as they were before they were widened: 0.2 um strips off the tracks
case trial_strip_pins {
    set counts [trial_run strips FLOP_LEF=tests/cases/trial/cml_dff_di_1_strips.lef \
        BIAS_LEF=tests/cases/trial/cml_bias_strips.lef]
    check {[dict get $counts pin_access] == 25} "DRT-0419 on [dict get $counts pin_access] pins, expected 25"
    check {[dict get $counts on_pins] == 25} "[dict get $counts on_pins] warnings name block pins, expected 25"
}

case trial_missing_lef {
    check {[catch {trial_run missing FLOP_LEF=tests/cases/trial/absent.lef} message]} "a missing LEF passed"
    check {[string match "openroad failed*" $message]} $message
}

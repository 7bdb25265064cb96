# the kit comparison's runs and readers, on stand-in flip-flops, Liberty and LEF

source studies/kit_compare/measure.tcl

set cases [file normalize tests/cases/kit_compare]
set study studies/kit_compare

# a netlist that includes the stand-in and then overrides its parameters
proc stand_in {name flop args} {
    set folder build/tests/kit_compare
    file mkdir $folder
    set path $folder/$name.sp
    set channel [open $path w]
    puts $channel "* stand-in $flop for the case $name"
    puts $channel ".include $::cases/$flop.sp"
    foreach {key value} $args {puts $channel ".param $key=$value"}
    close $channel
    return $path
}

proc cml_case {name deck args} {
    set netlist [stand_in $name cml_flop {*}$args]
    set values [expr {$deck eq "cml_power" ? {HOLD 0} : {}}]
    return [cml_run build/tests/kit_compare_$name $::study/$deck.sp [list $netlist $::cases/cml_bias.sp] $values]
}

proc kit_case {name deck values args} {
    return [kit_run build/tests/kit_compare_$name $::study/$deck.sp [stand_in $name kit_flop {*}$args] $values]
}

set gigahertz {PERIOD 1n HOLD 0 STEP 0.5p FROM 2n STOP 4n}

# clock-to-Q of an ideal flip-flop behind delay lines, slower edge in both orders

case kit_compare_cml_delay {
    set delays [clock_to_q [cml_case cml_delay cml_delay] 0.15]
    near [dict get $delays rise] 40 1 "rise, 40 ps line"
    near [dict get $delays fall] 20 1 "fall, 20 ps line"
}

case kit_compare_cml_delay_reversed {
    set delays [clock_to_q [cml_case cml_delay_reversed cml_delay rise_delay 20p fall_delay 40p] 0.15]
    near [dict get $delays rise] 20 1 "rise, 20 ps line"
    near [dict get $delays fall] 40 1 "fall, 40 ps line"
}

case kit_compare_kit_delay {
    set delays [clock_to_q [kit_case kit_delay kit_delay {}] 0.6]
    near [dict get $delays rise] 200 1 "rise, 200 ps line"
    near [dict get $delays fall] 150 1 "fall, 150 ps line"
}

case kit_compare_kit_delay_reversed {
    set delays [clock_to_q [kit_case kit_delay_reversed kit_delay {} rise_delay 150p fall_delay 200p] 0.6]
    near [dict get $delays rise] 150 1 "rise, 150 ps line"
    near [dict get $delays fall] 200 1 "fall, 200 ps line"
}

# Q that moves by 0.1 V, less than the 0.15 V asked for
case kit_compare_small_step {
    set figures [cml_case small_step cml_delay swing 0.1]
    check {[catch {clock_to_q $figures 0.15} message]} "a 0.1 V step gave delays"
    check {[string match "Q moved by*" $message]} $message
}

case kit_compare_stuck_q {
    check {[catch {clock_to_q [cml_case stuck_q cml_delay swing 0] 0.15}]} "a Q that never moves gave delays"
}

# power of known branch currents and a known resistor

case kit_compare_cml_power {
    set figures [cml_case cml_power cml_power]
    near [positive $figures power_mw] 7.92 0.001 "power_mw, 2.4 mA from 3.3 V"
    near [branch_current_sum $figures] 2.4 0.0001 "branch sum, 2.4 mA"
    near [figure $figures tail_mea_ma] 0.5 0.0001 tail_mea_ma
    near [figure $figures follower_ckl_n_ma] 0.2 0.0001 follower_ckl_n_ma
}

case kit_compare_resistor_load {
    set figures [cml_case resistor_load cml_power rload 3.3k]
    near [positive $figures power_mw] 11.22 0.001 "power_mw, 2.4 mA and 3.3 kohm from 3.3 V"
}

case kit_compare_kit_power {
    near [positive [kit_case kit_power kit_power $gigahertz rload 1.44k] power_w] 1e-3 1e-7 "power_w, 1.44 kohm at 1.2 V"
}

case kit_compare_kit_leakage {
    set values {PERIOD 1n HOLD 1 STEP 5p FROM 2n STOP 4n}
    near [positive [kit_case kit_leakage kit_power $values rload 2.4e12] power_w] 6e-13 1e-15 "power_w, 2.4 Tohm at 1.2 V"
}

# the hand check, 15 % either way, in the run and on bare numbers

proc hand_case {name extra} {
    set figures [cml_case $name cml_power iextra $extra]
    return [hand_check [figure $figures power_mw] [expr {3.3 * [branch_current_sum $figures]}]]
}

case kit_compare_hand_above {
    check {[catch {hand_case hand_above 0.3624m} message]} "15.1 % above the estimate passed"
    check {[string match "simulated power*" $message]} $message
}

case kit_compare_hand_below {
    check {[catch {hand_case hand_below -0.3624m} message]} "15.1 % below the estimate passed"
    check {[string match "simulated power*" $message]} $message
}

case kit_compare_hand_inside {
    near [hand_case hand_inside_above 0.3576m] 1.149 0.0005 "ratio 14.9 % above"
    near [hand_case hand_inside_below -0.3576m] 0.851 0.0005 "ratio 14.9 % below"
}

case kit_compare_hand_limits {
    near [hand_check 1.149 1.0] 1.149 1e-9 "1.149 over 1"
    near [hand_check 0.851 1.0] 0.851 1e-9 "0.851 over 1"
    check {[catch {hand_check 1.151 1.0}]} "1.151 over 1 passed"
    check {[catch {hand_check 0.849 1.0}]} "0.849 over 1 passed"
    check {[catch {hand_check 2.0 1.0}]} "a factor of 2 passed"
}

case kit_compare_hand_garbled {
    check {[catch {hand_check 8.2 ""}]} "an empty estimate passed"
    check {[catch {hand_check nan 8.2}]} "a simulated nan passed"
    check {[catch {hand_check 0 0}]} "two zeros passed"
}

# missing and garbled inputs

case kit_compare_missing_netlist {
    check {[catch {cml_run build/tests/kit_compare_missing $study/cml_delay.sp [list $cases/nothere.sp $cases/cml_bias.sp]} message]} \
        "a missing netlist ran"
    check {[string match "no netlist*" $message]} $message
}

case kit_compare_ngspice_error {
    set netlists [list $cases/kit_flop.sp $cases/cml_bias.sp]
    check {[catch {cml_run build/tests/kit_compare_wrong_cell $study/cml_delay.sp $netlists} message]} \
        "a deck without its flip-flop gave figures"
    check {[string match "ngspice in *" $message]} $message
}

case kit_compare_placeholder_left {
    check {[catch {kit_case placeholder kit_power {PERIOD 1n HOLD 0}} message]} "a deck with an unset value ran"
    check {[string match "no value for STEP*" $message]} $message
}

case kit_compare_figure_missing {
    check {[catch {clock_to_q {step_rise_v 0.3 step_fall_v 0.3 rise_ps 30} 0.15} message]} "a missing fall_ps passed"
    check {[string match "no figure fall_ps" $message]} $message
}

case kit_compare_figure_garbled {
    check {[catch {clock_to_q {step_rise_v 0.3 step_fall_v 0.3 rise_ps nan fall_ps 30} 0.15}]} "a nan delay passed"
    check {[catch {clock_to_q {step_rise_v 0.3 step_fall_v 0.3 rise_ps 30 fall_ps -2} 0.15}]} "a negative delay passed"
    check {[catch {clock_to_q {step_rise_v 0.3 step_fall_v 0.3 rise_ps 30 fall_ps 0} 0.15}]} "a zero delay passed"
    check {[catch {branch_current_sum {tail_mea_ma 0.5 tail_meb_ma 0.5 tail_sea_ma 0.5 tail_seb_ma 0.5 follower_ckl_ma 0.2}}]} \
        "a missing follower current passed"
}

# Liberty and LEF readers

case kit_compare_liberty_delay {
    set delays [liberty_clock_to_q $cases/flop.lib flop Q CLK 20 11]
    near [dict get $delays rise] 250 1e-6 "rise at the table's centre"
    near [dict get $delays fall] 200 1e-6 "fall at the table's centre"
    set delays [liberty_clock_to_q $cases/flop.lib flop Q CLK 10 21]
    near [dict get $delays rise] 200 1e-6 "rise at a corner"
}

case kit_compare_liberty_outside {
    check {[catch {liberty_clock_to_q $cases/flop.lib flop Q CLK 5 11} message]} "a slew below the table passed"
    check {[string match "*outside*" $message]} $message
    check {[catch {liberty_clock_to_q $cases/flop.lib flop Q CLK 20 30}]} "a load past the table passed"
}

case kit_compare_liberty_pin {
    near [liberty_pin_capacitance $cases/flop.lib flop D] 1.5 1e-9 "D capacitance in fF"
    near [liberty_leakage $cases/flop.lib flop {!CLK !D RESET_B !Q Q_N}] 517.5 1e-9 "leakage written with *"
    near [liberty_leakage $cases/flop.lib flop {Q_N !Q RESET_B !D !CLK}] 517.5 1e-9 "leakage, pins in another order"
    near [liberty_leakage $cases/flop.lib flop {!CLK D RESET_B Q !Q_N}] 400 1e-9 "leakage, Q high"
}

case kit_compare_liberty_missing {
    check {[catch {liberty_clock_to_q $cases/flop.lib nocell Q CLK 20 11}]} "a missing cell passed"
    check {[catch {liberty_clock_to_q $cases/flop.lib flop Q CK 20 11}]} "a missing clock arc passed"
    check {[catch {liberty_leakage $cases/flop.lib flop {CLK D}}]} "a missing leakage state passed"
    check {[catch {liberty_clock_to_q $cases/nothere.lib flop Q CLK 20 11}]} "a missing Liberty passed"
}

case kit_compare_liberty_garbled {
    set lib $cases/garbled.lib
    check {[catch {liberty_clock_to_q $lib flop_bad_value Q CLK 20 11} message]} "a letter O in a table passed"
    check {[string match "*O.4*no number" $message]} $message
    check {[catch {liberty_clock_to_q $lib flop_short_row Q CLK 20 11}]} "a short table row passed"
    check {[catch {liberty_clock_to_q $lib flop_load_first Q CLK 20 11}]} "a load-by-transition table passed"
    check {[catch {liberty_pin_capacitance $lib flop_bad_value D}]} "a capacitance of 1.5f passed"
    check {[catch {liberty_leakage $lib flop_bad_value {!CLK !D RESET_B !Q Q_N}}]} "a leakage of 'about 500' passed"
    check {[catch {liberty_clock_to_q $cases/picoseconds.lib flop Q CLK 20 11} message]} "a library in ps passed"
    check {[string match "time_unit*" $message]} $message
}

case kit_compare_lef {
    lassign [lef_size $cases/flop.lef flop] width height
    near $width 13.92 1e-9 width
    near $height 3.78 1e-9 height
    check {[catch {lef_size $cases/flop.lef noflop}]} "a missing macro passed"
    check {[catch {lef_size $cases/flop.lef flop_garbled}]} "a height of x passed"
    check {[catch {lef_size $cases/flop.lef flop_no_size}]} "a macro without SIZE passed"
}

# whole-number indices must not divide as integers
case kit_compare_whole_indices {
    set table {index_1 {0 10} index_2 {0 4} values {{0 0} {100 100}}}
    near [liberty_interpolate $table 5 1] 50.0 1e-9 "value halfway along index_1"
}

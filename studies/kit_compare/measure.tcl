# runs and readers for the comparison of cml_dff_di_1 with the kit's sg13g2_dfrbp_1

source [file join [file dirname [file normalize [info script]]] .. .. tools spice.tcl]
source [file join [file dirname [file normalize [info script]]] .. .. char liberty_read.tcl]

proc need_file {path what} {
    if {![file isfile $path] || [file size $path] == 0} {error "no $what at $path"}
}

# the deck's body without its title, with its placeholders filled in
proc deck_body {deck {values {}}} {
    need_file $deck deck
    set lines [lmap line [lrange [spice_lines $deck] 1 end] {string map $values $line}]
    foreach line $lines {
        if {[regexp {\m(PERIOD|HOLD|STEP|FROM|STOP)\M} $line - placeholder]} {error "no value for $placeholder in $deck"}
    }
    return $lines
}

# netlists holds the flip-flop's and the bias cell's
proc cml_run {folder deck netlists {values {}}} {
    set lines {}
    foreach netlist $netlists {
        need_file $netlist netlist
        lappend lines ".include [file normalize $netlist]"
    }
    lappend lines {*}[deck_body $deck $values]
    return [spice_run $folder [file rootname [file tail $deck]] tt $lines]
}

# The kit cell runs at its own typical corner, with mos_tt here and 1.2 V in
# the deck. Its 25 C comes from spice_run's tt corner, whose HBT and resistor
# libraries are loaded but not used.
proc kit_run {folder deck netlist {values {}}} {
    need_file $netlist netlist
    set lines [list ".lib cornerMOSlv.lib mos_tt" ".include [file normalize $netlist]"]
    lappend lines {*}[deck_body $deck $values]
    return [spice_run $folder [file rootname [file tail $deck]] tt $lines]
}

proc positive {figures key} {
    set value [figure $figures $key]
    if {!($value > 0 && $value < 1e300)} {error "$key is $value, expected a positive figure"}
    return $value
}

# least_step: Q must move by this much at both edges, or the delays mean nothing
proc clock_to_q {figures least_step} {
    foreach key {step_rise_v step_fall_v} {
        set step [figure $figures $key]
        if {!($step >= $least_step)} {error "Q moved by $step V ($key), less than $least_step V"}
    }
    return [dict create rise [positive $figures rise_ps] fall [positive $figures fall_ps]]
}

proc branch_current_sum {figures} {
    set total 0.0
    foreach key {tail_mea_ma tail_meb_ma tail_sea_ma tail_seb_ma follower_ckl_ma follower_ckl_n_ma} {
        set total [expr {$total + [positive $figures $key]}]
    }
    return $total
}

# the simulated power may differ from the estimate by 15 % at most
proc hand_check {simulated estimate} {
    foreach value [list $simulated $estimate] {
        if {![string is double -strict $value] || !($value > 0)} {error "power figure '$value' is not a positive number"}
    }
    set ratio [expr {double($simulated) / $estimate}]
    if {abs($ratio - 1.0) > 0.15} {
        error "simulated power $simulated is [format %.3f $ratio] times the estimate $estimate, outside 15 %"
    }
    return $ratio
}

# Liberty, through the project's reader; returns the library group's body
proc liberty_library {path} {
    need_file $path Liberty
    set library [lindex [liberty_groups [liberty_read $path] library] 0 3]
    if {$library eq ""} {error "no library group in $path"}
    # the readers below convert from these units
    foreach {name unit} {time_unit 1ns leakage_power_unit 1pW} {
        if {[liberty_attribute $library $name] ne $unit} {error "$name is not $unit in $path"}
    }
    set load_unit [lsearch -inline -index 1 [lsearch -all -inline -index 0 $library complex] capacitive_load_unit]
    if {[string map {" " ""} [join [lindex $load_unit 2] ,]] ne "1,pf"} {error "capacitive_load_unit is not 1 pF in $path"}
    return $library
}

proc liberty_number {body name} {
    set value [liberty_attribute $body $name]
    if {![string is double -strict $value]} {error "unparsed $name '$value'"}
    return $value
}

# index_1 must be the input transition and index_2 the output load
proc transition_by_load {library timing name} {
    set table [liberty_table $library $timing $name]
    set shape [liberty_group $library lu_table_template [dict get $table template]]
    if {[liberty_attribute $shape variable_1] ne "input_net_transition" ||
        [liberty_attribute $shape variable_2] ne "total_output_net_capacitance"} {
        error "template [dict get $table template] is not transition by load"
    }
    return $table
}

# clock-to-Q of a rising-edge flip-flop in ps, at slew (ps) and load (fF)
proc liberty_clock_to_q {path cell pin clock slew load} {
    set library [liberty_library $path]
    set timing [liberty_timing [liberty_group $library cell $cell] $pin $clock rising_edge]
    set delays {}
    foreach {edge table} {rise cell_rise fall cell_fall} {
        set value [liberty_interpolate [transition_by_load $library $timing $table] [expr {$slew / 1e3}] [expr {$load / 1e3}]]
        dict set delays $edge [expr {$value * 1e3}]
    }
    return $delays
}

# a pin's capacitance in fF
proc liberty_pin_capacitance {path cell pin} {
    set body [liberty_group [liberty_group [liberty_library $path] cell $cell] pin $pin]
    return [expr {[liberty_number $body capacitance] * 1e3}]
}

# leakage in pW for one state, given as pins such as {!CLK D}
proc liberty_leakage {path cell state} {
    set wanted [lsort $state]
    foreach group [liberty_groups [liberty_group [liberty_library $path] cell $cell] leakage_power] {
        set body [lindex $group 3]
        # the kit writes both & and * for and
        set when [lsort [lmap pin [split [string map {* & " " ""} [liberty_attribute $body when]] &] {set pin}]]
        if {$when eq $wanted} {return [liberty_number $body value]}
    }
    error "no leakage of $cell for the state [join $state &]"
}

# LEF

proc lef_size {path macro} {
    need_file $path LEF
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp -line -indices -- "^MACRO $macro\\s*\$" $text start] ||
        ![regexp -line -indices -start [lindex $start 1] -- "^END $macro\\s*\$" $text end]} {
        error "no macro $macro in $path"
    }
    set body [string range $text [lindex $start 1] [lindex $end 0]]
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $body - width height]} {error "no SIZE for $macro"}
    foreach value [list $width $height] {
        if {![string is double -strict $value] || !($value > 0)} {error "unparsed size '$value' of $macro"}
    }
    return [list $width $height]
}

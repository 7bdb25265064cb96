# runs and readers for the comparison of cml_dff_di_1 with the kit's sg13g2_dfrbp_1

source [file join [file dirname [file normalize [info script]]] .. .. tools spice.tcl]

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

# Liberty

proc liberty_text {path} {
    need_file $path Liberty
    set channel [open $path]
    set text [read $channel]
    close $channel
    set text [string map [list "\\\n" " "] $text]
    # the readers below convert from these units
    foreach {name unit} {time_unit 1ns leakage_power_unit 1pW} {
        if {[liberty_attribute $text $name] ne $unit} {error "$name is not $unit in $path"}
    }
    if {![regexp {capacitive_load_unit\s*\(\s*1\s*,\s*pf\s*\)} $text]} {error "capacitive_load_unit is not 1 pF in $path"}
    return $text
}

# body of the first group whose header matches pattern, from start on
proc liberty_group {text pattern {start 0}} {
    if {![regexp -indices -start $start -- $pattern $text header]} {return {}}
    set open [string first "\{" $text [lindex $header 1]]
    if {$open < 0} {error "group '$pattern' has no body"}
    set depth 0
    for {set index $open} {$index < [string length $text]} {incr index} {
        switch -- [string index $text $index] {
            "\{" {incr depth}
            "\}" {
                incr depth -1
                if {$depth == 0} {return [list [string range $text [expr {$open + 1}] [expr {$index - 1}]] $index]}
            }
        }
    }
    error "group '$pattern' is not closed"
}

proc liberty_attribute {text name} {
    if {![regexp -line -- "^\\s*$name\\s*:\\s*\"?(\[^\";\]*)\"?\\s*;" $text - value]} {error "no Liberty attribute $name"}
    return [string trim $value]
}

proc liberty_numbers {text name} {
    if {![regexp -- "\\m$name\\s*\\(\\s*\"(\[^)\]*)\"\\s*\\)" $text - list]} {error "no Liberty list $name"}
    set numbers {}
    foreach item [split [string map {\" ""} $list] ,] {
        set item [string trim $item]
        if {![string is double -strict $item]} {error "unparsed number '$item' in $name"}
        lappend numbers $item
    }
    return $numbers
}

proc liberty_cell {text cell} {
    set group [liberty_group $text "\\mcell\\s*\\(\\s*\"?$cell\"?\\s*\\)"]
    if {$group eq ""} {error "no cell $cell in the Liberty"}
    return [lindex $group 0]
}

proc liberty_pin {cell_text pin} {
    set group [liberty_group $cell_text "\\mpin\\s*\\(\\s*\"?$pin\"?\\s*\\)"]
    if {$group eq ""} {error "no pin $pin in the Liberty cell"}
    return [lindex $group 0]
}

# straight-line interpolation inside the table; a point outside it is refused
proc bracket {axis value} {
    set last [expr {[llength $axis] - 1}]
    if {$last < 1 || $value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$value lies outside the table's index [lindex $axis 0] to [lindex $axis end]"
    }
    for {set index 0} {$index < $last - 1 && $value > [lindex $axis $index+1]} {incr index} {}
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    return [list $index [expr {($value - $low) / ($high - $low)}]]
}

proc table_value {table slew load} {
    lassign [bracket [dict get $table slews] $slew] row u
    lassign [bracket [dict get $table loads] $load] column v
    set values [dict get $table values]
    set corners {}
    foreach r [list $row [expr {$row + 1}]] {
        foreach c [list $column [expr {$column + 1}]] {
            set value [lindex $values $r $c]
            if {![string is double -strict $value]} {error "table has no value at row $r, column $c"}
            lappend corners $value
        }
    }
    lassign $corners a b c d
    return [expr {(1 - $u) * ((1 - $v) * $a + $v * $b) + $u * ((1 - $v) * $c + $v * $d)}]
}

# index_1 must be the input transition and index_2 the output load
proc liberty_table {library timing name} {
    set group [liberty_group $timing "\\m$name\\s*\\(\\s*(\\w+)\\s*\\)"]
    if {$group eq ""} {error "no $name table"}
    set body [lindex $group 0]
    regexp -- "\\m$name\\s*\\(\\s*(\\w+)\\s*\\)" $timing - template
    set shape [liberty_group $library "\\mlu_table_template\\s*\\(\\s*$template\\s*\\)"]
    if {$shape eq ""} {error "no template $template"}
    set shape [lindex $shape 0]
    if {[liberty_attribute $shape variable_1] ne "input_net_transition" ||
        [liberty_attribute $shape variable_2] ne "total_output_net_capacitance"} {
        error "template $template is not transition by load"
    }
    set slews [expr {[regexp {\mindex_1\M} $body] ? [liberty_numbers $body index_1] : [liberty_numbers $shape index_1]}]
    set loads [expr {[regexp {\mindex_2\M} $body] ? [liberty_numbers $body index_2] : [liberty_numbers $shape index_2]}]
    if {![regexp -- {\mvalues\s*\((.*?)\)\s*;} $body - text]} {error "$name has no values"}
    set values {}
    foreach row [regexp -all -inline {"[^"]*"} $text] {
        set numbers [lmap item [split [string trim $row \"] ,] {string trim $item}]
        foreach number $numbers {
            if {![string is double -strict $number]} {error "unparsed number '$number' in $name"}
        }
        if {[llength $numbers] != [llength $loads]} {error "$name row of [llength $numbers] values for [llength $loads] loads"}
        lappend values $numbers
    }
    if {[llength $values] != [llength $slews]} {error "$name has [llength $values] rows for [llength $slews] slews"}
    return [dict create slews $slews loads $loads values $values]
}

# clock-to-Q of a rising-edge flip-flop in ps, at slew (ps) and load (fF)
proc liberty_clock_to_q {path cell pin clock slew load} {
    set library [liberty_text $path]
    set body [liberty_pin [liberty_cell $library $cell] $pin]
    set start 0
    while {[set group [liberty_group $body {\mtiming\s*\(\s*\)} $start]] ne ""} {
        lassign $group timing start
        if {[liberty_attribute $timing related_pin] eq $clock &&
            [liberty_attribute $timing timing_type] eq "rising_edge"} {
            set delays {}
            foreach {edge table} {rise cell_rise fall cell_fall} {
                set value [table_value [liberty_table $library $timing $table] [expr {$slew / 1e3}] [expr {$load / 1e3}]]
                dict set delays $edge [expr {$value * 1e3}]
            }
            return $delays
        }
    }
    error "no rising_edge arc from $clock to $pin of $cell"
}

# a pin's capacitance in fF
proc liberty_pin_capacitance {path cell pin} {
    set value [liberty_attribute [liberty_pin [liberty_cell [liberty_text $path] $cell] $pin] capacitance]
    if {![string is double -strict $value]} {error "unparsed capacitance '$value' of $pin"}
    return [expr {$value * 1e3}]
}

# leakage in pW for one state, given as pins such as {!CLK D}
proc liberty_leakage {path cell state} {
    set body [liberty_cell [liberty_text $path] $cell]
    set wanted [lsort $state]
    set start 0
    while {[set group [liberty_group $body {\mleakage_power\s*\(\s*\)} $start]] ne ""} {
        lassign $group leakage start
        # the kit writes both & and * for and
        set when [lsort [split [string map {* &} [liberty_attribute $leakage when]] &]]
        if {$when ne $wanted} continue
        set value [liberty_attribute $leakage value]
        if {![string is double -strict $value]} {error "unparsed leakage '$value' of $cell"}
        return $value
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

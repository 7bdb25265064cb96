#!/usr/bin/env tclsh
# usage: tclsh tools/datasheet.tcl [--config NAME] CELL [VALUES_CSV] > doc/datasheets/CELL.md
# without --config, the configuration is the one whose [library] cells lists
# CELL; VALUES_CSV is needed when the cell has specification rows.
# DATASHEET_ROOT, when set, is read in place of the project's root for the
# configuration, the pending list, the Liberty, the LEF and the cell's notes;
# the kit's Liberty is read under PDK_ROOT. The page takes the first paragraph
# and the Devices section of cells/CELL/notes.md, and where the notes have
# them, the labels of a Datasheet labels table in place of the rows' about
# text and the paragraphs of a Datasheet notes section below the figures

package require csv

set project [file dirname [file dirname [file normalize [info script]]]]
source [file join $project char liberty_read.tcl]

set usage "usage: datasheet.tcl \[--config NAME\] CELL \[VALUES_CSV\]"

# the kit cell that a synchroniser's page is set against, and its output
set kit_cell sg13g2_dfrbp_1
set kit_output Q

proc fail {message} {
    puts stderr "datasheet: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {error "cannot read $path"}
    set text [read $channel]
    close $channel
    return $text
}

# toml: the subset that signoff's files use, one statement a line

proc toml_space {text positionName} {
    upvar $positionName position
    while {[string is space -strict [string index $text $position]]} {incr position}
}

proc toml_scan {text positionName} {
    upvar $positionName position
    toml_space $text position
    set rest [string range $text $position end]
    if {[regexp {^"((?:[^"\\]|\\.)*)"} $rest all inner]} {
        incr position [string length $all]
        return [subst -nocommands -novariables $inner]
    }
    if {[regexp {^(?:true|false)\M} $rest all]
        || [regexp {^[+-]?\d[\d_]*(?:\.\d[\d_]*)?(?:[eE][+-]?\d+)?} $rest all]} {
        incr position [string length $all]
        return [string map {_ ""} $all]
    }
    set opening [string index $rest 0]
    if {$opening ni {[ \{}} {error "unreadable value '[string range $rest 0 20]'"}
    set closing [expr {$opening eq "\[" ? "\]" : "\}"}]
    incr position
    set items {}
    while 1 {
        toml_space $text position
        if {[string index $text $position] eq $closing} break
        if {$opening eq "\{"} {
            if {![regexp {^([\w-]+)\s*=} [string range $text $position end] all key]} {
                error "unreadable inline table at '[string range $text $position [expr {$position + 20}]]'"
            }
            incr position [string length $all]
            lappend items $key
        }
        lappend items [toml_scan $text position]
        toml_space $text position
        set next [string index $text $position]
        if {$next eq $closing} break
        if {$next ne ","} {error "expected ',' or '$closing' at '[string range $text $position [expr {$position + 20}]]'"}
        incr position
    }
    incr position
    return $items
}

# tables become {top DICT tables {NAME DICT} arrays {NAME {DICT ...}}}
proc toml_read {path} {
    set top [dict create]
    set tables [dict create]
    set arrays [dict create]
    set target top
    set lines [split [read_text $path] "\n"]
    for {set index 0} {$index < [llength $lines]} {incr index} {
        set line [string trim [lindex $lines $index]]
        set where "line [expr {$index + 1}] of $path"
        if {$line eq "" || [string index $line 0] eq "#"} continue

        if {[regexp {^\[\[\s*([\w.-]+)\s*\]\]\s*(#.*)?$} $line -> name]} {
            dict lappend arrays $name {}
            set target [list array $name]
            continue
        }
        if {[regexp {^\[\s*([\w.-]+)\s*\]\s*(#.*)?$} $line -> name]} {
            if {![dict exists $tables $name]} {dict set tables $name {}}
            set target [list table $name]
            continue
        }
        if {![regexp {^([\w-]+)\s*=\s*(.*)$} $line -> key rest]} {error "unparsed $where: $line"}

        if {[string match {"""*} $rest]} {
            set value [string range $rest 3 end]
            while {[string first {"""} $value] < 0} {
                if {[incr index] >= [llength $lines]} {error "unclosed string from $where"}
                append value "\n" [lindex $lines $index]
            }
            set value [string range $value 0 [expr {[string first {"""} $value] - 1}]]
        } else {
            set position 0
            if {[catch {toml_scan $rest position} value]} {error "unparsed $where: $value"}
            if {![regexp {^\s*(#.*)?$} [string range $rest $position end]]} {error "unparsed $where: $line"}
        }

        switch [lindex $target 0] {
            top {dict set top $key $value}
            table {dict set tables [lindex $target 1] $key $value}
            array {
                set entries [dict get $arrays [lindex $target 1]]
                lset entries end [dict merge [lindex $entries end] [dict create $key $value]]
                dict set arrays [lindex $target 1] $entries
            }
        }
    }
    return [dict create top $top tables $tables arrays $arrays]
}

# the configuration with its included limits, corners merged by name
proc config_read {root path} {
    set config [toml_read [file join $root $path]]
    set parts {}
    if {[dict exists $config top include]} {
        foreach included [dict get $config top include] {
            lappend parts [toml_read [file join $root $included]]
        }
    }
    lappend parts $config

    set corners [dict create]
    set specs {}
    set goals {}
    set cells {}
    set library {}
    foreach part $parts {
        set arrays [dict get $part arrays]
        foreach corner [expr {[dict exists $arrays corner] ? [dict get $arrays corner] : {}}] {
            set name [dict get $corner name]
            dict set corners $name [dict merge [expr {[dict exists $corners $name] ? [dict get $corners $name] : {}}] $corner]
        }
        if {[dict exists $arrays spec]} {lappend specs {*}[dict get $arrays spec]}
        if {[dict exists $arrays goal]} {lappend goals {*}[dict get $arrays goal]}
        if {[dict exists $arrays cell]} {lappend cells {*}[dict get $arrays cell]}
        if {[dict exists $part tables library]} {set library [dict merge $library [dict get $part tables library]]}
    }
    return [dict create corners $corners specs $specs goals $goals cells $cells library $library]
}

proc library_cells {config} {
    return [expr {[dict exists $config library cells] ? [dict get $config library cells] : {}}]
}

# the configuration whose [library] cells lists the cell
proc config_find {root cell} {
    set paths [lsort [glob -nocomplain -directory [file join $root signoff] *.toml]]
    set found {}
    foreach path $paths {
        set name [file rootname [file tail $path]]
        if {[string match *.limits $name]} continue
        if {$cell in [library_cells [config_read $root signoff/$name.toml]]} {lappend found $name}
    }
    if {![llength $found]} {error "no cell $cell in the \[library\] cells of any configuration in signoff"}
    if {[llength $found] > 1} {error "$cell is listed in [word_list $found]; choose one with --config"}
    return [lindex $found 0]
}

# values.csv

proc values_read {path corners} {
    set lines [split [string trimright [read_text $path] "\n"] "\n"]
    if {[csv::split [lindex $lines 0]] ne {row where value unit netlist}} {
        error "$path does not begin with row,where,value,unit,netlist"
    }
    set values {}
    set seen {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [csv::split $line]
        if {[llength $fields] != 5} {error "line $number of $path has [llength $fields] columns, not 5"}
        lassign $fields row where value unit netlist
        if {$value ne "" && ![string is double -strict $value]} {error "line $number of $path: '$value' is no number"}
        set settings [lassign [split [string trim $where]] corner]
        if {$corner ni $corners} {error "line $number of $path: no corner '$corner'"}
        set at [dict create]
        foreach setting $settings {
            if {![regexp {^(\w+)=(\S+)$} $setting -> key setting_value]} {
                error "line $number of $path: unreadable setting '$setting'"
            }
            dict set at $key $setting_value
        }
        if {[list $row $where] in $seen} {error "line $number of $path: $row at '$where' again"}
        lappend seen [list $row $where]
        lappend values [dict create row $row where $where corner $corner at $at value $value unit $unit netlist $netlist]
    }
    return $values
}

# signoff/pending

proc pending_read {path} {
    set rows {}
    foreach line [split [read_text $path] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        regexp {^(\S+)\s*(.*)$} $line -> key reason
        lappend rows [split $key :] $reason
    }
    return $rows
}

proc pending_reason {pending config row} {
    foreach {key reason} $pending {
        lassign $key name check item
        if {$check ne "spec" || [llength $key] > 3} continue
        if {$name ne $config && ![string match $config-* $name]} continue
        if {[llength $key] == 2 || [string match $item $row]} {return $reason}
    }
    return ""
}

# judging a spec row

proc same_setting {first second} {
    if {[string is double -strict $first] && [string is double -strict $second]} {return [expr {$first == $second}]}
    return [expr {$first eq $second}]
}

proc setting_combinations {at} {
    set combinations {{}}
    dict for {key choices} $at {
        set next {}
        foreach combination $combinations {
            foreach choice $choices {lappend next [dict merge $combination [dict create $key $choice]]}
        }
        set combinations $next
    }
    return $combinations
}

proc same_settings {first second} {
    if {[lsort [dict keys $first]] ne [lsort [dict keys $second]]} {return 0}
    dict for {key value} $first {
        if {![same_setting $value [dict get $second $key]]} {return 0}
    }
    return 1
}

# distance to the nearer limit, negative when past it
proc margin {spec value} {
    set margins {}
    if {[dict exists $spec min]} {lappend margins [expr {$value - [dict get $spec min]}]}
    if {[dict exists $spec max]} {lappend margins [expr {[dict get $spec max] - $value}]}
    set least [tcl::mathfunc::min {*}$margins]
    # signoff fails a lone max that a figure meets only by being negative
    if {![dict exists $spec min] && $value < 0} {set least [expr {min($least, $value)}]}
    return $least
}

# enough digits that a value past its limit does not print as the limit
proc figure {value spec} {
    foreach digits {4 5 6 7 8 9 10} {
        set text [format %#.${digits}g $value]
        set collides 0
        foreach key {min max} {
            if {[dict exists $spec $key] && $text == [dict get $spec $key] && $value != [dict get $spec $key]} {
                set collides 1
            }
        }
        if {!$collides} break
    }
    return [regsub {\.$} $text ""]
}

proc setting_text {at} {
    set words {}
    dict for {key value} $at {
        switch $key {
            temp {lappend words "$value °C"}
            vdd {lappend words "$value V"}
            default {lappend words "$key = $value"}
        }
    }
    return [join $words ", "]
}

proc word_list {words} {
    if {[llength $words] < 2} {return [lindex $words 0]}
    return "[join [lrange $words 0 end-1] {, }] and [lindex $words end]"
}

proc limit_text {spec all_corners} {
    if {[dict exists $spec min] && [dict exists $spec max]} {
        set text "[dict get $spec min] to [dict get $spec max]"
    } elseif {[dict exists $spec min]} {
        set text "at least [dict get $spec min]"
    } else {
        set text "at most [dict get $spec max]"
    }
    if {[dict exists $spec corners] && [lsort [dict get $spec corners]] ne [lsort $all_corners]} {
        append text " at [word_list [dict get $spec corners]]"
    }
    return $text
}

# {cells {CORNER TEXT} status TEXT}
proc spec_judge {spec values all_corners pending config} {
    set name [dict get $spec name]
    set judged [expr {[dict exists $spec corners] ? [dict get $spec corners] : $all_corners}]
    set expected [setting_combinations [expr {[dict exists $spec at] ? [dict get $spec at] : {}}]]
    set unit [expr {[dict exists $spec unit] ? [dict get $spec unit] : ""}]
    set failed {}
    set missing {}
    set cells [dict create]

    foreach corner $all_corners {
        set entries [lmap entry $values {
            if {[dict get $entry row] ne $name || [dict get $entry corner] ne $corner} continue
            set entry
        }]
        if {$corner ni $judged} {
            if {[llength $entries]} {error "$name has a value at $corner, which it does not judge"}
            dict set cells $corner "not judged"
            continue
        }

        set worst ""
        set measured {}
        foreach entry $entries {
            if {[dict get $entry unit] ne $unit} {error "$name at '[dict get $entry where]' is in '[dict get $entry unit]', not '$unit'"}
            set matches {}
            foreach combination $expected {
                lappend matches [same_settings $combination [dict get $entry at]]
            }
            set index [lsearch -exact $matches 1]
            if {$index < 0} {error "$name has a value at '[dict get $entry where]', which its \[\[spec\]\] does not name"}
            if {[dict get $entry value] eq ""} continue
            lappend measured $index
            set entry_margin [margin $spec [dict get $entry value]]
            if {$worst eq "" || $entry_margin < [dict get $worst margin]} {
                set worst [dict merge $entry [dict create margin $entry_margin]]
            }
        }

        if {[llength [lsort -unique $measured]] < [llength $expected]} {lappend missing $corner}
        if {$worst eq ""} {
            dict set cells $corner "not measured"
            continue
        }
        if {[dict get $worst margin] < 0} {lappend failed $corner}
        set text [figure [dict get $worst value] $spec]
        set notes {}
        if {[dict size [dict get $worst at]]} {lappend notes [setting_text [dict get $worst at]]}
        if {[dict get $worst netlist] ne "layout"} {lappend notes "[dict get $worst netlist] netlist"}
        if {[llength $notes]} {append text " ([join $notes {, }])"}
        dict set cells $corner $text
    }

    set parts {}
    if {[llength $failed]} {lappend parts "not met at [word_list $failed]"}
    if {[llength $missing]} {
        set text "not measured at [word_list $missing]"
        set reason [pending_reason $pending $config $name]
        if {$reason ne ""} {append text " ($reason)"}
        lappend parts $text
    }
    if {![llength $parts]} {lappend parts met}
    set status [join $parts ", "]
    if {[dict exists $spec stretch] && [string is true -strict [dict get $spec stretch]]} {append status " (stretch)"}
    return [dict create cells $cells status $status]
}

# lef

proc lef_read {path cell} {
    set state outside
    set pins {}
    set size ""
    foreach line [split [read_text $path] "\n"] {
        set words [regexp -all -inline {\S+} $line]
        lassign $words first second
        switch $state {
            outside {
                if {$first eq "MACRO" && $second eq $cell} {set state macro}
            }
            macro {
                if {$first eq "SIZE"} {
                    if {![regexp {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $line -> width height]
                        || ![string is double -strict $width] || ![string is double -strict $height]} {
                        error "unreadable SIZE in $path: [string trim $line]"
                    }
                    set size [list $width $height]
                } elseif {$first eq "PIN"} {
                    set pin $second
                    dict set pins $pin {direction "" use ""}
                    set state pin
                } elseif {$first eq "END" && $second eq $cell} {
                    set state done
                }
            }
            pin {
                if {$first eq "DIRECTION"} {dict set pins $pin direction [string tolower $second]}
                if {$first eq "USE"} {dict set pins $pin use [string tolower $second]}
                if {$first eq "END" && $second eq $pin} {set state macro}
            }
        }
    }
    if {$state ne "done"} {error "no complete MACRO $cell in $path"}
    if {$size eq ""} {error "MACRO $cell in $path has no SIZE"}
    return [dict create size $size pins $pins]
}

# liberty

proc middle_index {table key} {
    set values [dict get $table $key]
    return [lindex $values [expr {[llength $values] / 2}]]
}

proc all_values {tables} {
    return [concat {*}[lmap table $tables {concat {*}[dict get $table values]}]]
}

proc unit_check {library name expected} {
    set value [string map {" " ""} [liberty_attribute $library $name]]
    if {$value ne $expected} {error "$name is $value, expected $expected"}
}

proc liberty_library {path} {
    set libraries [liberty_groups [liberty_read $path] library]
    if {[llength $libraries] != 1} {error "$path holds [llength $libraries] library groups"}
    return [lindex $libraries 0 3]
}

proc load_unit {library} {
    set load_unit [lsearch -inline -index 1 -exact $library capacitive_load_unit]
    return [string tolower [string map {" " ""} [join [lindex $load_unit 2] ,]]]
}

proc optional_attribute {body name} {
    if {[catch {liberty_attribute $body $name} value]} {return ""}
    return $value
}

# a flip-flop has one ff group and no clear, a synchroniser a chain of ff
# groups that one pin clears
proc liberty_figures {path cell} {
    set library [liberty_library $path]
    unit_check $library time_unit 1ns
    if {[load_unit $library] ne "1,ff"} {error "capacitive_load_unit is not (1, ff) in $path"}
    if {![llength [liberty_groups $library cell $cell]]} {error "no cell $cell in $path"}
    set body [liberty_group $library cell $cell]

    set flops [liberty_groups $body ff]
    set clears [lmap flop $flops {expr {[optional_attribute [lindex $flop 3] clear] ne ""}}]
    if {[llength $flops] == 1 && $clears eq 0} {
        set kind flop
        unit_check $library leakage_power_unit 1uW
    } elseif {[llength $flops] && 0 ni $clears} {
        set kind sync
        unit_check $library leakage_power_unit 1nW
    } else {
        error "$cell in $path is neither a flip-flop nor a synchroniser with a clear"
    }

    set figures [dict create path $path kind $kind area [liberty_attribute $body area] \
        leakage [liberty_attribute $body cell_leakage_power] vcc [liberty_attribute $library nom_voltage]]
    foreach key {lower upper} {
        dict set figures slew_$key [optional_attribute $library slew_${key}_threshold_pct_rise]
    }
    dict set figures slew_derate [optional_attribute $library slew_derate_from_library]
    foreach key {area leakage vcc} {
        if {![string is double -strict [dict get $figures $key]]} {error "$key '[dict get $figures $key]' in $path is no number"}
    }

    set pins [dict create]
    foreach group [liberty_groups $body pg_pin] {
        dict set pins [lindex $group 2 0] {}
    }
    set outputs {}
    foreach group [liberty_groups $body pin] {
        set pin [lindex $group 2 0]
        set pin_body [lindex $group 3]
        set capacitance [optional_attribute $pin_body capacitance]
        if {$capacitance ne "" && ![string is double -strict $capacitance]} {error "capacitance of $pin is no number"}
        dict set pins $pin $capacitance
        if {[liberty_attribute $pin_body direction] eq "output"} {lappend outputs $pin}
    }
    dict set figures pins $pins
    dict set figures outputs $outputs

    set figures [dict merge $figures [${kind}_pins $body $flops]]
    foreach key {clock data reset} {
        if {[dict exists $figures $key] && [dict get $figures $key] ne "" && ![dict exists $pins [dict get $figures $key]]} {
            error "the $key [dict get $figures $key] of $cell is no pin in $path"
        }
    }
    set clock [dict get $figures clock]
    set data [dict get $figures data]

    # with its first stage tied to 1, a clock edge can only raise the output
    set directions [expr {$data eq "" ? {rise} : {rise fall}}]
    foreach output $outputs {
        set timing [liberty_timing $body $output $clock rising_edge]
        foreach direction {rise fall} {
            if {$direction in $directions} {
                dict set figures delay $output $direction [liberty_table $library $timing cell_$direction]
            } elseif {[llength [liberty_groups $timing cell_$direction]]} {
                error "$output of $cell has cell_$direction from $clock, which a stage tied to 1 cannot give"
            }
        }
        foreach power [liberty_groups [liberty_group $body pin $output] internal_power] {
            if {[catch {liberty_attribute [lindex $power 3] related_pin} related] || $related ne $clock} continue
            foreach direction {rise fall} {
                if {$direction in $directions} {
                    dict set figures energy $output $direction [liberty_table $library [lindex $power 3] ${direction}_power]
                } elseif {[llength [liberty_groups [lindex $power 3] ${direction}_power]]} {
                    error "$output of $cell has ${direction}_power from $clock, which a stage tied to 1 cannot give"
                }
            }
        }
    }
    if {$data ne ""} {
        foreach constraint {setup hold} {
            set timing [liberty_timing $body $data $clock ${constraint}_rising]
            foreach direction {rise fall} {
                dict set figures $constraint $direction [liberty_table $library $timing ${direction}_constraint]
            }
        }
    }

    set power [liberty_groups [liberty_group $body pin $clock] internal_power]
    if {[llength $power] != 1} {error "expected one internal_power on $clock, found [llength $power]"}
    return [${kind}_figures $library $body [lindex $power 0 3] $figures]
}

# flip-flop

proc flop_pins {body flops} {
    set flop [lindex $flops 0 3]
    set clock [liberty_attribute $flop clocked_on]
    set data [liberty_attribute $flop next_state]
    if {![regexp {^\w+$} $clock] || ![regexp {^\w+$} $data]} {error "only a plain clock and data pin can be read"}
    return [dict create clock $clock data $data]
}

proc flop_figures {library body clock_power figures} {
    set clock [dict get $figures clock]
    foreach direction {rise fall} {
        set found [liberty_groups $clock_power ${direction}_power]
        if {[llength $found] != 1} {error "expected one ${direction}_power on $clock"}
        set rows [liberty_values [lindex $found 0 3]]
        if {[llength $rows] != 1 || [llength [lindex $rows 0]] != 1} {error "${direction}_power of $clock is no single value"}
        dict set figures clock_energy $direction [lindex $rows 0 0]
    }
    return $figures
}

# synchroniser

proc sync_pins {body flops} {
    set states [lmap flop $flops {lindex $flop 2 0}]
    foreach key {clocked_on clear} {
        set found [lsort -unique [lmap flop $flops {liberty_attribute [lindex $flop 3] $key}]]
        if {[llength $found] != 1} {error "the stages differ in $key: [join $found {, }]"}
        set common($key) [lindex $found 0]
    }
    set clock $common(clocked_on)
    if {![regexp {^\w+$} $clock]} {error "only a plain clock pin can be read"}
    if {![regexp {^(!?)(\w+)$} $common(clear) -> inverted reset]} {error "only a plain clear pin can be read"}

    # a reset synchroniser's first stage takes 1, written as its own state or its
    # complement (or the older way, the constant 1), and leaves no data pin
    set inputs {}
    foreach flop $flops {
        set next [liberty_attribute [lindex $flop 3] next_state]
        set state [lindex $flop 2 0]
        if {[regexp {^(\w+) \| !(\w+)$} $next -> first second] && $first eq $state && $second eq $state} {set next 1}
        if {$next ni $states} {lappend inputs $next}
    }
    if {[llength $inputs] != 1 || ![regexp {^\w+$} [lindex $inputs 0]]} {
        error "expected one stage to take a plain data pin or the constant 1, found [llength $inputs]"
    }
    set data [lindex $inputs 0]
    if {$data eq "1"} {set data ""}
    if {[string is digit -strict $data]} {error "a stage takes the constant $data, which only 1 can be"}
    return [dict create clock $clock data $data reset $reset \
        active [expr {$inverted eq "!" ? "low" : "high"}] stages [llength $flops]]
}

proc sync_figures {library body clock_power figures} {
    set clock [dict get $figures clock]
    set reset [dict get $figures reset]
    set active [dict get $figures active]
    # an active-low reset is released by its rising edge and asserted by a low pulse
    set release [expr {$active eq "low" ? "rise" : "fall"}]
    set assert [expr {$active eq "low" ? "fall" : "rise"}]

    foreach output [dict get $figures outputs] {
        set timing [liberty_timing $body $output $reset clear]
        dict set figures clear $output [liberty_table $library $timing cell_fall]
    }
    foreach kind {recovery removal} {
        set timing [liberty_timing $body $reset $clock ${kind}_rising]
        dict set figures $kind [liberty_table $library $timing ${release}_constraint]
    }

    set timing [liberty_timing $body $clock $clock min_pulse_width]
    dict set figures width high [liberty_table $library $timing rise_constraint]
    dict set figures width low [liberty_table $library $timing fall_constraint]
    set timing [liberty_timing $body $reset $reset min_pulse_width]
    dict set figures width reset [liberty_table $library $timing ${assert}_constraint]

    foreach direction {rise fall} {
        dict set figures clock_energy $direction [liberty_table $library $clock_power ${direction}_power]
    }

    set states {}
    foreach group [liberty_groups $body leakage_power] {
        set value [liberty_attribute [lindex $group 3] value]
        if {![string is double -strict $value]} {error "leakage_power value '$value' is no number"}
        lappend states $value
    }
    if {![llength $states]} {error "no leakage_power state"}
    dict set figures leakage_states $states
    return $figures
}

# the kit cell's clock to output, bilinear in transition and load

proc table_check {library table} {
    set shape [liberty_group $library lu_table_template [dict get $table template]]
    if {[liberty_attribute $shape variable_1] ne "input_net_transition"
        || [liberty_attribute $shape variable_2] ne "total_output_net_capacitance"} {
        error "template [dict get $table template] is not transition by load"
    }
}

# the kit Liberty of a corner, by the kit's naming (typ_1p20V_25C)
proc kit_liberty_path {settings} {
    global env
    if {![info exists env(PDK_ROOT)]} {error "PDK_ROOT is not set, so the kit's Liberty cannot be found"}
    set process [dict get $settings process]
    if {![dict exists {tt typ ss slow ff fast} $process]} {error "no kit Liberty for process $process"}
    set vdd [string map {. p} [format %.2f [dict get $settings vdd]]]
    set temp [string map {- m} [format %d [dict get $settings temp]]]
    return [file join $env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib \
        sg13g2_stdcell_[dict get {tt typ ss slow ff fast} $process]_${vdd}V_${temp}C.lib]
}

# clock to output in ns at a transition in ns and a load in fF, and the area;
# with clear, also the reset pin to output falling at the same point
proc kit_figures {path cell output settings slew load {clear 0}} {
    set library [liberty_library $path]
    unit_check $library time_unit 1ns
    set scale [dict get {1,pf 1e-3 1,ff 1.0} [load_unit $library]]
    foreach {key wanted} [list nom_voltage [dict get $settings vdd] nom_temperature [dict get $settings temp]] {
        if {[liberty_attribute $library $key] != $wanted} {error "$key of $path is [liberty_attribute $library $key], not $wanted"}
    }

    if {![llength [liberty_groups $library cell $cell]]} {error "no cell $cell in $path"}
    set body [liberty_group $library cell $cell]
    set area [liberty_attribute $body area]
    if {![string is double -strict $area]} {error "area of $cell in $path is no number"}
    set flop [liberty_group $body ff *]
    set clock [liberty_attribute $flop clocked_on]
    set timing [liberty_timing $body $output $clock rising_edge]
    set figures [dict create area $area clock $clock]
    foreach key {lower upper} {
        dict set figures slew_$key [optional_attribute $library slew_${key}_threshold_pct_rise]
    }
    dict set figures slew_derate [optional_attribute $library slew_derate_from_library]
    foreach direction {rise fall} {
        set table [liberty_table $library $timing cell_$direction]
        table_check $library $table
        dict set figures delay $direction [liberty_interpolate $table $slew [expr {$load * $scale}]]
    }
    if {$clear} {
        if {![regexp {^!?(\w+)$} [optional_attribute $flop clear] -> reset]} {error "$cell in $path has no plain clear pin"}
        set table [liberty_table $library [liberty_timing $body $output $reset clear] cell_fall]
        table_check $library $table
        dict set figures reset $reset
        dict set figures clear [liberty_interpolate $table $slew [expr {$load * $scale}]]
    }
    return $figures
}

# the page

proc row {cells} {
    return "| [join $cells { | }] |"
}

proc rule {count} {
    return "|[join [lrepeat $count ---] |]|"
}

proc notes_read {path cell} {
    set text [read_text $path]
    set lines [split $text "\n"]
    if {[string trim [lindex $lines 0]] ne "# $cell"} {error "$path does not begin with '# $cell'"}
    set paragraphs [regexp -all -inline {(?:[^\n]+\n?)+} [join [lrange $lines 1 end] "\n"]]
    set function [string trim [lindex $paragraphs 0]]
    if {$function eq "" || [string match "#*" $function]} {error "$path has no paragraph under its title"}
    set devices [notes_section $path $lines Devices]
    if {$devices eq ""} {error "$path has no Devices section"}
    return [dict create function $function devices $devices \
        labels [notes_labels $path [notes_section $path $lines "Datasheet labels"]] \
        remarks [notes_section $path $lines "Datasheet notes"]]
}

# a section's text up to the next heading, or nothing where the notes lack it
proc notes_section {path lines title} {
    set starts [lsearch -all -exact $lines "## $title"]
    if {![llength $starts]} {return ""}
    if {[llength $starts] > 1} {error "$path has [llength $starts] $title sections"}
    set body {}
    foreach line [lrange $lines [lindex $starts 0]+1 end] {
        if {[string match "#*" $line]} break
        lappend body $line
    }
    set body [string trim [join $body "\n"]]
    if {$body eq ""} {error "$path has an empty $title section"}
    return $body
}

# the table of the Datasheet labels section: a specification row's name and
# the label that the page prints for it in place of the row's about text
proc notes_labels {path body} {
    set labels [dict create]
    if {$body eq ""} {return $labels}
    set lines [split $body "\n"]
    if {[llength $lines] < 3 || [lindex $lines 0] ne "| Row | Label |" || [lindex $lines 1] ne "|---|---|"} {
        error "$path: the Datasheet labels section is not a table of Row and Label with at least one row"
    }
    foreach line [lrange $lines 2 end] {
        if {![regexp {^\| ([A-Za-z0-9_]+) \| ([^|]*[^| ]) \|$} $line -> name label]} {
            error "$path: '$line' in the Datasheet labels section is not a row of its table"
        }
        if {[dict exists $labels $name]} {error "$path labels $name twice"}
        dict set labels $name $label
    }
    return $labels
}

proc ps {value} {format %.1f [expr {$value * 1000.0}]}
proc ps_label {value} {format %g [expr {$value * 1000.0}]}

proc commit_text {project inputs} {
    if {[catch {exec git -C $project rev-parse --short HEAD} commit]} {error "no commit: $commit"}
    if {[catch {exec git -C $project status --porcelain -- {*}$inputs} changes]} {error "git status: $changes"}
    set changed [lmap line [split $changes "\n"] {string range $line 3 end}]
    if {[llength $changed]} {append commit ", with uncommitted changes in [word_list $changed]"}
    return $commit
}

proc project_root {} {
    global project env
    return [expr {[info exists env(DATASHEET_ROOT)] ? $env(DATASHEET_ROOT) : $project}]
}

# the least to the greatest entry of some tables, in ps
proc table_range {tables} {
    set all [all_values $tables]
    return "[ps [tcl::mathfunc::min {*}$all]] to [ps [tcl::mathfunc::max {*}$all]]"
}

proc table_largest {tables} {
    return [ps [tcl::mathfunc::max {*}[all_values $tables]]]
}

# the middle entry of an index, which must be the same at every corner
proc middle_label {tables key} {
    set labels [lsort -unique [lmap table $tables {ps_label [middle_index $table $key]}]]
    if {[llength $labels] != 1} {error "the corners' Liberty tables have different indices"}
    return [lindex $labels 0]
}

proc corner_tables {liberty corners args} {
    return [lmap corner $corners {dict get $liberty $corner {*}$args}]
}

proc pin_use {figures pin bias} {
    if {[dict get $figures kind] eq "flop"} {return [expr {$pin in $bias ? "bias" : "CML level A"}]}
    if {$pin eq [dict get $figures clock]} {return clock}
    if {$pin eq [dict get $figures data]} {return data}
    if {$pin eq [dict get $figures reset]} {return "asynchronous reset, active [dict get $figures active]"}
    if {$pin in [dict get $figures outputs]} {return output}
    error "pin $pin is neither clock, data, reset nor output of the synchroniser"
}

proc direction_word {direction} {
    return [dict get {rise rising fall falling} $direction]
}

proc number_word {count} {
    set words {1 one 2 two 3 three 4 four 5 five}
    return [expr {[dict exists $words $count] ? [dict get $words $count] : $count}]
}

# clock to output and the data pin's constraints, alike in both kinds
proc clock_rows {liberty corners point constraint_point} {
    set first [dict get $liberty [lindex $corners 0]]
    set clock [dict get $first clock]
    set data [dict get $first data]
    set outputs [dict get $first outputs]
    set rows {}
    foreach output $outputs {
        foreach direction [dict keys [dict get $first delay $output]] {
            lappend rows [list "$clock to $output [direction_word $direction], $point (ps)" \
                [lmap corner $corners {ps [liberty_middle [dict get $liberty $corner delay $output $direction]]}]]
        }
    }
    lappend rows [list "$clock to [join $outputs { or }], over the table (ps)" [lmap corner $corners {
        table_range [concat {*}[lmap {output tables} [dict get $liberty $corner delay] {dict values $tables}]]
    }]]
    if {$data eq ""} {return $rows}
    foreach kind {setup hold} title {Setup Hold} {
        foreach direction {rise fall} word {rising falling} {
            lappend rows [list "$title, $data $word, $constraint_point (ps)" \
                [lmap corner $corners {ps [liberty_middle [dict get $liberty $corner $kind $direction]]}]]
        }
        lappend rows [list "$title, largest over the table (ps)" [lmap corner $corners {
            table_largest [dict values [dict get $liberty $corner $kind]]
        }]]
    }
    return $rows
}

proc output_energy_rows {liberty corners point} {
    set first [dict get $liberty [lindex $corners 0]]
    set rows {}
    if {[dict exists $first energy]} {
        dict for {output tables} [dict get $first energy] {
            foreach direction [dict keys $tables] {
                lappend rows [list "$output output energy, [direction_word $direction], $point (fJ)" [lmap corner $corners {
                    format %.1f [liberty_middle [dict get $liberty $corner energy $output $direction]]
                }]]
            }
        }
    }
    return $rows
}

# static power and the clock pin's energy of a CML flip-flop
proc flop_rows {liberty corners point} {
    set clock [dict get $liberty [lindex $corners 0] clock]
    set rows {}
    lappend rows [list "Static power, cell_leakage_power (mW)" [lmap corner $corners {
        format %.3f [expr {[dict get $liberty $corner leakage] / 1000.0}]
    }]]
    lappend rows [list "Supply current, static power over VCC (mA)" [lmap corner $corners {
        format %.3f [expr {[dict get $liberty $corner leakage] / 1000.0 / [dict get $liberty $corner vcc]}]
    }]]
    foreach direction {rise fall} word {rising falling} {
        lappend rows [list "$clock pin energy, $word (fJ)" [lmap corner $corners {
            format %.1f [dict get $liberty $corner clock_energy $direction]
        }]]
    }
    return $rows
}

proc flop_notes {figures transitions} {
    return [list \
        "Clock-to-output delay, setup and hold are read at the middle entry of each Liberty table, and the ranges\
        span every entry.$transitions" "" \
        "Static power is the Liberty's cell_leakage_power. For a CML cell it is the supply current times VCC, and\
        it is nearly all of the cell's power, because the tails draw the same current whether the cell switches or not." "" \
        "The energies are as written in the Liberty. The output energy is negative because the characteriser takes\
        out the half C V² that a power tool adds for every output toggle at the full supply, which overstates a\
        300 mV swing."]
}

# the reset's timing, pulse widths, leakage and the clock pin's energy of a CMOS synchroniser
proc sync_rows {liberty corners point} {
    set first [dict get $liberty [lindex $corners 0]]
    set clock [dict get $first clock]
    set reset [dict get $first reset]
    set active [dict get $first active]
    set outputs [dict get $first outputs]
    set release [expr {$active eq "low" ? "rising" : "falling"}]
    set clock_ps [middle_label [corner_tables $liberty $corners recovery] index_1]
    set reset_ps [middle_label [corner_tables $liberty $corners recovery] index_2]
    set reset_point "at $clock_ps ps clock and $reset_ps ps reset transition"
    set rows {}

    # the reset row is labelled with the clock arc's point
    foreach corner $corners {
        foreach output $outputs {
            foreach key {index_1 index_2} {
                if {[middle_index [dict get $liberty $corner clear $output] $key]
                    != [middle_index [dict get $liberty $corner delay $output rise] $key]} {
                    error "the middle $key of $reset to $output differs from that of $clock to $output at $corner"
                }
            }
        }
    }

    foreach output $outputs {
        lappend rows [list "$reset to $output falling, $point (ps)" \
            [lmap corner $corners {ps [liberty_middle [dict get $liberty $corner clear $output]]}]]
    }
    lappend rows [list "$reset to [join $outputs { or }], over the table (ps)" [lmap corner $corners {
        table_range [dict values [dict get $liberty $corner clear]]
    }]]
    foreach kind {recovery removal} title {Recovery Removal} {
        lappend rows [list "$title, $reset $release, $reset_point (ps)" \
            [lmap corner $corners {ps [liberty_middle [dict get $liberty $corner $kind]]}]]
        lappend rows [list "$title, largest over the table (ps)" [lmap corner $corners {
            table_largest [list [dict get $liberty $corner $kind]]
        }]]
    }
    foreach key {high low reset} label [list "$clock high" "$clock low" "$reset $active"] {
        set width_ps [middle_label [corner_tables $liberty $corners width $key] index_1]
        lappend rows [list "Minimum pulse width, $label, at $width_ps ps transition (ps)" \
            [lmap corner $corners {ps [liberty_middle [dict get $liberty $corner width $key]]}]]
    }

    lappend rows [list "Leakage, cell_leakage_power (nW)" [lmap corner $corners {
        format %.3f [dict get $liberty $corner leakage]
    }]]
    lappend rows [list "Leakage over the pin states, least to greatest (nW)" [lmap corner $corners {
        set states [dict get $liberty $corner leakage_states]
        string cat [format %.3f [tcl::mathfunc::min {*}$states]] " to " [format %.3f [tcl::mathfunc::max {*}$states]]
    }]]
    foreach direction {rise fall} word {rising falling} {
        set energy_ps [middle_label [corner_tables $liberty $corners clock_energy $direction] index_1]
        lappend rows [list "$clock pin energy, $word, at $energy_ps ps transition (fJ)" [lmap corner $corners {
            format %.1f [liberty_middle [dict get $liberty $corner clock_energy $direction]]
        }]]
    }
    return $rows
}

proc sync_notes {figures transitions} {
    set text [list "Delays, constraints, pulse widths and energies are read at the middle entry of each Liberty table,\
        and the ranges span every entry.$transitions" ""]
    if {[dict get $figures data] eq ""} {
        set output [join [dict get $figures outputs] " and "]
        lappend text "The first stage's input is tied high, so a clock edge can only raise $output, and $output falls\
            only through [dict get $figures reset]. The Liberty therefore has no falling arc from\
            [dict get $figures clock], and with no data pin it has no setup or hold." ""
    }
    lappend text \
        "Leakage is the Liberty's cell_leakage_power, the mean over the states held in characterisation. Each\
        state that the Liberty lists is one state of the pins, averaged over the levels of the first stage that\
        were held with it." "" \
        "The clock pin energy is that of an edge that moves neither stage. The output energy is what the supply\
        delivers over a clock edge that switches the output, the clock pin's own share included, less the C V²\
        that a rising output puts into its load. A power tool that also adds the clock pin's entry on such an edge\
        counts that share twice."
    return $text
}

# a synchroniser against a chain of the kit's flip-flops with reset; a reset
# synchroniser is also set against the kit's reset to output, which is the
# edge that it exists for
proc kit_section {cell config liberty corners point} {
    global kit_cell kit_output
    set first [dict get $liberty [lindex $corners 0]]
    set clock [dict get $first clock]
    set reset [dict get $first reset]
    set output [lindex [dict get $first outputs] 0]
    set stages [dict get $first stages]
    set tied [expr {[dict get $first data] eq ""}]
    set delay [dict get $first delay $output rise]
    set slew [middle_index $delay index_1]
    set load [middle_index $delay index_2]

    set kit [dict create]
    set names {}
    foreach corner $corners {
        set settings [dict get $config corners $corner]
        set path [kit_liberty_path $settings]
        set figures [kit_figures $path $kit_cell $kit_output $settings $slew $load $tied]
        # the kit's transitions must be measured as the cell's are
        foreach key {slew_lower slew_upper slew_derate} {
            if {[dict get $figures $key] ne [dict get $liberty $corner $key]} {
                error "$key is '[dict get $figures $key]' in $path and '[dict get $liberty $corner $key]' in the cell's Liberty"
            }
        }
        dict set kit $corner $figures
        lappend names [file tail $path]
    }

    set goal ""
    foreach entry [dict get $config goals] {
        if {[dict exists $entry figure] && [dict get $entry figure] eq "$cell.area_um2" && [dict exists $entry max]} {
            set goal [dict get $entry max]
        }
    }

    if {$tied} {
        set about "$kit_cell is the kit's flip-flop with an asynchronous active-low reset. The kit has no reset\
            synchroniser, and the one built from standard cells is a chain of [number_word $stages] of them with\
            the first D tied high. Its delays from [dict get $kit [lindex $corners 0] clock] and from\
            [dict get $kit [lindex $corners 0] reset] to $kit_output are"
    } else {
        set about "$kit_cell is the kit's flip-flop with an asynchronous active-low reset, and a chain of\
            [number_word $stages] of them is the synchroniser built from standard cells. Its clock-to-output delay is"
    }
    append about " interpolated bilinearly in transition and load in the kit's Liberty ([join $names { and }]) at the\
        point of $cell's middle table entry. The kit's Liberty is its own characterisation, not that of char/run.tcl."
    if {$goal ne ""} {append about " The area goal is the one that `make signoff` judges as $cell.area_um2."}
    set text [list "## Against $kit_cell" "" $about "" [row [list Figure $cell $kit_cell]] [rule 3]]
    foreach corner $corners {
        foreach direction [dict keys [dict get $liberty $corner delay $output]] {
            lappend text [row [list "$clock to $output [direction_word $direction], $corner, $point (ps)" \
                [ps [liberty_middle [dict get $liberty $corner delay $output $direction]]] \
                [ps [dict get $kit $corner delay $direction]]]]
        }
        if {$tied} {
            lappend text [row [list "$reset to $output falling, $corner, $point (ps)" \
                [ps [liberty_middle [dict get $liberty $corner clear $output]]] \
                [ps [dict get $kit $corner clear]]]]
        }
    }
    set kit_areas [lsort -unique [lmap corner $corners {dict get $kit $corner area}]]
    if {[llength $kit_areas] != 1} {error "the kit's Liberty differ in the area of $kit_cell"}
    lappend text [row [list "Area (µm²)" [format %.2f [dict get $first area]] [format %.2f [lindex $kit_areas 0]]]]
    if {$goal ne ""} {
        lappend text [row [list "Area goal, [number_word $stages] $kit_cell (µm²)" "at most $goal" \
            [format %.2f [expr {$stages * [lindex $kit_areas 0]}]]]]
    }
    return $text
}

proc page {cell values_path config_name} {
    global project usage
    set root [project_root]
    set config_path signoff/$config_name.toml
    set config [config_read $root $config_path]
    if {$cell ni [library_cells $config]} {error "no cell $cell in the \[library\] cells of $config_path"}
    set corners [dict keys [dict get $config corners]]
    if {![llength $corners]} {error "no corner in $config_path"}

    # liberty first, so that an unknown cell fails before any other view
    set liberty [dict create]
    set inputs {}
    foreach corner $corners {
        set paths [expr {[dict exists $config corners $corner lib] ? [dict get $config corners $corner lib] : {}}]
        if {[llength $paths] != 1} {error "corner $corner names [llength $paths] Liberty files, expected one"}
        set path [lindex $paths 0]
        dict set liberty $corner [liberty_figures [file join $root $path] $cell]
        dict set liberty $corner path $path
        lappend inputs [file join $root $path]
    }

    set specs [lmap spec [dict get $config specs] {
        if {![dict exists $spec cell] || [dict get $spec cell] ne $cell} continue
        set spec
    }]
    if {$values_path ne ""} {
        set values [values_read $values_path $corners]
    } elseif {[llength $specs]} {
        error "$cell has [llength $specs] specification rows in $config_name, so VALUES_CSV is needed ($usage)"
    } else {
        set values {}
    }
    set pending [pending_read [file join $root signoff pending]]

    set lef_path ""
    foreach pattern [expr {[dict exists $config library lef] ? [dict get $config library lef] : {}}] {
        set candidate [string map [list \{cell\} $cell] $pattern]
        if {[file exists [file join $root $candidate]]} {
            set lef_path $candidate
            break
        }
    }
    if {$lef_path eq ""} {error "no LEF for $cell in [dict get $config library lef]"}
    set lef [lef_read [file join $root $lef_path] $cell]
    set notes_path cells/$cell/notes.md
    set notes [notes_read [file join $root $notes_path] $cell]
    lappend inputs [file join $root $lef_path] [file join $root $notes_path] [file join $root $config_path]

    set bias [expr {[dict exists $config library bias] ? [dict keys [dict get $config library bias]] : {}}]
    foreach entry [dict get $config cells] {
        if {[dict get $entry name] eq $cell && [dict exists $entry bias]} {set bias [dict keys [dict get $entry bias]]}
    }

    # the views must agree on pins and area
    lassign [dict get $lef size] width height
    set lef_area [expr {$width * $height}]
    foreach corner $corners {
        set figures [dict get $liberty $corner]
        if {abs([dict get $figures area] - $lef_area) > 0.1} {
            error "area [dict get $figures area] in [dict get $figures path] is not the LEF's [format %.2f $lef_area]"
        }
        foreach pin [dict keys [dict get $figures pins]] {
            if {![dict exists $lef pins $pin]} {error "pin $pin of [dict get $figures path] is not in $lef_path"}
        }
        foreach pin [dict keys [dict get $lef pins]] {
            if {![dict exists $figures pins $pin]} {error "pin $pin of $lef_path is not in [dict get $figures path]"}
        }
    }
    set supplies [dict keys [dict filter [dict get $lef pins] script {pin info} {expr {[dict get $info use] eq "power"}}]]
    if {[llength $supplies] != 1} {error "$lef_path has [llength $supplies] power pins, expected one"}

    set first [dict get $liberty [lindex $corners 0]]
    set kind [dict get $first kind]
    set keys [expr {$kind eq "sync" ? {kind clock data outputs reset active stages} : {kind clock data outputs}}]
    set outputs [dict get $first outputs]
    foreach corner $corners {
        foreach key $keys {
            if {![dict exists $liberty $corner $key] || [dict get $liberty $corner $key] ne [dict get $first $key]} {
                error "the corners' Liberty differ in $key"
            }
        }
        set energies [expr {[dict exists $liberty $corner energy] ? [dict keys [dict get $liberty $corner energy]] : {}}]
        set first_energies [expr {[dict exists $first energy] ? [dict keys [dict get $first energy]] : {}}]
        if {$energies ne $first_energies} {error "the corners' Liberty differ in which outputs carry energy"}
    }

    set commit [commit_text $project $inputs]
    set lib_paths [lmap corner $corners {dict get $liberty $corner path}]
    set names [lmap spec $specs {dict get $spec name}]
    foreach name [dict keys [dict get $notes labels]] {
        if {$name ni $names} {error "$notes_path labels $name, which is not a specification row of $cell in $config_name"}
    }
    set netlists [lsort -unique [lmap entry $values {
        if {[dict get $entry row] ni $names || [dict get $entry value] eq ""} continue
        dict get $entry netlist
    }]]

    set text {}
    lappend text "# $cell" "" [dict get $notes function] ""
    set origin "This page is generated by tools/datasheet.tcl (`make datasheets`) and must not be edited.\
        Its figures are from commit $commit."
    if {[llength $specs]} {
        append origin " The specification rows are from `make signoff` ($values_path)"
        if {$netlists eq "layout"} {append origin ", on the netlist extracted from the layout"}
        append origin "."
    } else {
        append origin " $config_name has no specification rows for $cell yet."
    }
    append origin " Capacitance, timing and power are from the committed Liberty\
        ([join $lib_paths { and }]), which `make lib` writes with char/run.tcl."
    lappend text $origin ""

    lappend text [row [list Corner Models [lindex $supplies 0] Temperature]] [rule 4]
    dict for {corner settings} [dict get $config corners] {
        set models [expr {[dict exists $settings process] ? [dict get $settings process] : ""}]
        foreach {key label} {hbt HBT res resistor cap capacitor} {
            if {[dict exists $settings $key]} {append models ", $label [dict get $settings $key]"}
        }
        set vdd [expr {[dict exists $settings vdd] ? "[dict get $settings vdd] V" : ""}]
        set temp [expr {[dict exists $settings temp] ? "[dict get $settings temp] °C" : ""}]
        lappend text [row [list $corner $models $vdd $temp]]
    }
    lappend text ""

    # pins
    set use_title [expr {$kind eq "flop" ? "Level or use" : "Use"}]
    lappend text "## Pins" "" \
        [row [concat Pin Direction [list $use_title] [lmap corner $corners {string cat "Capacitance, $corner (fF)"}]]] \
        [rule [expr {3 + [llength $corners]}]]
    dict for {pin info} [dict get $lef pins] {
        switch [dict get $info use] {
            power {set use supply}
            ground {set use ground}
            default {set use [pin_use $first $pin $bias]}
        }
        set capacitances [lmap corner $corners {
            set value [dict get $liberty $corner pins $pin]
            if {$value ne ""} {set value [format %.2f $value]}
            set value
        }]
        lappend text [row [concat $pin [dict get $info direction] [list $use] $capacitances]]
    }
    lappend text "" "Capacitance is the Liberty's pin capacitance. A blank entry has none in the Liberty." ""

    # devices
    lappend text "## Devices" "" [dict get $notes devices] "" \
        "The cell is [format %.2f $width] µm by [format %.2f $height] µm ($lef_path), and the Liberty gives its area as\
        [dict get $first area] µm²." ""

    # figures
    set judging [expr {[llength $specs] ? {Limit Status} : {}}]
    set header [concat Figure $corners $judging Run]
    lappend text "## Figures" "" [row $header] [rule [llength $header]]
    foreach spec $specs {
        set judged [spec_judge $spec $values $corners $pending $config_name]
        set label [dict get $spec about]
        if {[dict exists $notes labels [dict get $spec name]]} {set label [dict get $notes labels [dict get $spec name]]}
        set label [string toupper $label 0 0]
        if {[dict exists $spec unit] && [dict get $spec unit] ne ""} {append label " ([dict get $spec unit])"}
        lappend text [row [concat [list $label] [lmap corner $corners {dict get $judged cells $corner}] \
            [list [limit_text $spec $corners] [dict get $judged status] "`make signoff`, [dict get $spec name]"]]]
    }

    set points [lsort -unique [lmap corner $corners {
        set delay [dict get $liberty $corner delay [lindex $outputs 0] rise]
        set point [list [ps_label [middle_index $delay index_1]] [middle_index $delay index_2]]
        if {[dict get $first data] ne ""} {
            lappend point [ps_label [middle_index [dict get $liberty $corner setup rise] index_2]]
        }
        set point
    }]]
    if {[llength $points] != 1} {error "the corners' Liberty tables have different indices"}
    lassign [lindex $points 0] slew_ps load_ff data_ps
    set point "at $slew_ps ps and $load_ff fF"
    set constraint_point "at $slew_ps ps clock and $data_ps ps data transition"

    set liberty_rows [concat [clock_rows $liberty $corners $point $constraint_point] \
        [${kind}_rows $liberty $corners $point] [output_energy_rows $liberty $corners $point]]
    foreach entry $liberty_rows {
        lassign $entry label cells
        lappend text [row [concat [list $label] $cells [lrepeat [llength $judging] ""] [list "`make lib`"]]]
    }

    set transitions ""
    if {[dict get $first slew_lower] ne "" && [dict get $first slew_upper] ne ""} {
        set transitions " Transitions run from [dict get $first slew_lower] to [dict get $first slew_upper] %."
    }
    lappend text ""
    if {[dict get $notes remarks] ne ""} {lappend text [dict get $notes remarks] ""}
    if {[llength $specs]} {
        lappend text \
            "A row judged at several settings shows its worst value at each corner and the setting where it occurred.\
            A row with no value is not measured, with its reason from signoff/pending where a row there covers it." ""
    }
    lappend text {*}[${kind}_notes $first $transitions]

    if {$kind eq "sync"} {
        lappend text "" {*}[kit_section $cell $config $liberty $corners $point]
    }
    return [join $text "\n"]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    set arguments $argv
    set config_name ""
    if {[lindex $arguments 0] eq "--config"} {
        if {[llength $arguments] < 2} {fail $usage}
        set config_name [lindex $arguments 1]
        set arguments [lrange $arguments 2 end]
    }
    if {[llength $arguments] < 1 || [llength $arguments] > 2 || [string match -* [lindex $arguments 0]]} {fail $usage}
    lassign $arguments cell values_path
    if {[catch {
        if {$config_name eq ""} {set config_name [config_find [project_root] $cell]}
        page $cell $values_path $config_name
    } text]} {
        fail $text
    }
    puts $text
}

source tools/mapping.tcl

set mapping_inputs tests/cases/mapping

proc mapping_case {name liberty lefs} {
    return [mapping_run build/tests/mapping/$name $::mapping_inputs/control_block.v control_block $liberty $lefs]
}

proc mapping_views {name liberty lefs} {
    mapping_read_views build/tests/mapping/$name $liberty $lefs
}

# a run that must fail, with this text among its reasons
proc mapping_refused {text args} {
    if {![catch {uplevel 1 $args} message]} {error "passed, expected a failure: $args"}
    if {[string first $text $message] < 0} {error "failed without '$text': $message"}
}

# rstsync_ad, sync2_rb and the kit's flip-flops in a corner's netlist
proc mapping_sequential {counts} {
    set flops 0
    dict for {cell count} $counts {
        if {[string match sg13g2_df* $cell]} {incr flops $count}
    }
    set rows [lmap cell {rstsync_ad sync2_rb} {expr {[dict exists $counts $cell] ? [dict get $counts $cell] : 0}}]
    return [list {*}$rows $flops]
}

# committed views
case mapping_committed {
    set liberty [dict create tt {lib/zivor_cmos_tt.lib lib/zivor_cml_tt.lib} ss {lib/zivor_cmos_ss.lib lib/zivor_cml_ss.lib}]
    set cells [mapping_case committed $liberty [lsort [glob lef/*.lef]]]
    check {[dict keys $cells] eq {tt ss}} "corners mapped: [dict keys $cells]"
    dict for {corner counts} $cells {
        check {[mapping_sequential $counts] eq {1 2 4}} "$corner: rstsync_ad, sync2_rb and kit flip-flops are [mapping_sequential $counts], not 1 2 4"
    }
}

# cut-down views, clean and with one fault each
set mapping_row_liberty [dict create tt $mapping_inputs/row_cells.lib]
set mapping_row_lef [list $mapping_inputs/row_cell.lef]

case mapping_cut_down {
    set cells [mapping_case cut_down $mapping_row_liberty $mapping_row_lef]
    check {[mapping_sequential [dict get $cells tt]] eq {1 2 4}} "rstsync_ad, sync2_rb and kit flip-flops are [mapping_sequential [dict get $cells tt]]"
}
case mapping_tied_first_stage {
    mapping_refused "Liberty parser: unrecognised character 1 while parsing Liberty expression 1" mapping_case tied_first_stage \
        [dict create tt $mapping_inputs/tied_first_stage.lib] $mapping_row_lef
}
case mapping_wire_extension {
    mapping_refused "names wire_extension.lef: \[WARNING ODB-0220\] WARNING (LEFPARS-2008)" mapping_views wire_extension \
        $mapping_row_liberty [list $mapping_inputs/wire_extension.lef]
}
case mapping_no_liberty {
    mapping_refused "names absent.lib: ERROR: File `" mapping_case no_liberty \
        [dict create tt $mapping_inputs/absent.lib] $mapping_row_lef
}
case mapping_garbled_liberty {
    mapping_refused "tt: Liberty parser: ERROR: Syntax error in liberty file on line 37." mapping_case garbled_liberty \
        [dict create tt $mapping_inputs/garbled.lib] $mapping_row_lef
}
case mapping_no_lef {
    mapping_refused "absent.lef does not exist" mapping_views no_lef $mapping_row_liberty [list $mapping_inputs/absent.lef]
}
case mapping_lef_without_macro {
    mapping_refused "no_macro.lef gave OpenROAD no cell" mapping_views lef_without_macro $mapping_row_liberty [list $mapping_inputs/no_macro.lef]
}
case mapping_no_liberty_given {
    check {[catch {mapping_case no_liberty_given {} $mapping_row_lef} message]} "a run without Liberty passed"
    check {$message eq "no Liberty given"} $message
}
case mapping_no_lef_given {
    check {[catch {mapping_case no_lef_given $mapping_row_liberty {}} message]} "a run without LEF passed"
    check {$message eq "no LEF given"} $message
}

# reading the messages
set mapping_bare_names [mapping_names {}]

case mapping_message_kit_only {
    set log "ABC: Warning: The network is combinational (run \"fraig\" or \"fraig_sweep\").\nEnd of script.\n"
    check {[yosys_reasons $log $mapping_bare_names] eq {}} [yosys_reasons $log $mapping_bare_names]
}
case mapping_message_cell {
    set log "Warning: Wire control_block.select1 is used but has no driver in cell sync2_rb.\nWarnings: 1 unique messages, 1 total\nEnd of script.\n"
    check {[yosys_reasons $log $mapping_bare_names] eq {{names sync2_rb: Warning: Wire control_block.select1 is used but has no driver in cell sync2_rb.}}} \
        [yosys_reasons $log $mapping_bare_names]
}
case mapping_message_cell_not_given {
    set log "Warning: Cell cml_vote3 has no area.\nWarnings: 1 unique messages, 1 total\nEnd of script.\n"
    check {[string match "names cml_vote3: *" [lindex [yosys_reasons $log $mapping_bare_names] 0]]} [yosys_reasons $log $mapping_bare_names]
}
case mapping_message_folder {
    set log "Warning: Found unsupported expression in /any/lib/zivor_cmos_ss.lib.\nWarnings: 1 unique messages, 1 total\nEnd of script.\n"
    check {[string match "names lib/zivor_cmos_ss.lib: *" [lindex [yosys_reasons $log $mapping_bare_names] 0]]} [yosys_reasons $log $mapping_bare_names]
}
case mapping_message_complaint {
    set log "unrecognised character 1 while parsing Liberty expression 1\nWarnings: 1 unique messages, 1 total\nEnd of script.\n"
    check {[yosys_reasons $log $mapping_bare_names] eq {{Liberty parser: unrecognised character 1 while parsing Liberty expression 1}}} \
        [yosys_reasons $log $mapping_bare_names]
}
case mapping_message_count_met {
    set log "Warning: Replacing memory \\mem with list of registers.\nWarnings: 1 unique messages, 1 total\nEnd of script.\n"
    check {[yosys_reasons $log $mapping_bare_names] eq {}} [yosys_reasons $log $mapping_bare_names]
}
case mapping_message_count_above {
    set log "Warning: Replacing memory \\mem with list of registers.\nan unknown complaint\nWarnings: 2 unique messages, 2 total\nEnd of script.\n"
    check {[yosys_reasons $log $mapping_bare_names] eq {{Yosys counted 2 warnings, 1 of them recognised}}} [yosys_reasons $log $mapping_bare_names]
}
case mapping_message_second_line {
    set log "\[WARNING ODB-0220\] WARNING (LEFPARS-2008): NOWIREEXTENSIONATPIN statement is obsolete in version 5.6 or later.\nThe NOWIREEXTENSIONATPIN statement will be ignored. See file /any/lef/cml_bias.lef at line 3.\n\n\[INFO ODB-0227\] LEF file: /any/lef/cml_bias.lef, created 1 library cells\n"
    set reasons [openroad_reasons $log $mapping_bare_names /any/lef/cml_bias.lef]
    check {[llength $reasons] == 1 && [string match "names lef/cml_bias.lef: *LEFPARS-2008*line 3." [lindex $reasons 0]]} $reasons
}
case mapping_message_next_message {
    set log "\[WARNING ODB-0220\] WARNING (LEFPARS-2008): a kit statement.\n\[INFO ODB-0227\] LEF file: /any/lef/cml_bias.lef, created 1 library cells\n"
    set reasons [openroad_reasons $log $mapping_bare_names /any/lef/cml_bias.lef]
    check {$reasons eq {}} $reasons
}

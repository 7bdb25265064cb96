# the datasheet generator, on the stand-in tree in tests/cases/datasheet

set datasheet_cases tests/cases/datasheet
set datasheet_build build/tests/datasheet
file delete -force $datasheet_build
file mkdir $datasheet_build

proc datasheet {values {root tests/cases/datasheet} {cell cml_dff_di_1}} {
    return [exec env DATASHEET_ROOT=$root tclsh tools/datasheet.tcl $cell $values 2>@1]
}

proc datasheet_refuses {text values {root tests/cases/datasheet} {cell cml_dff_di_1}} {
    refuses $text env DATASHEET_ROOT=$root tclsh tools/datasheet.tcl $cell $values
}

# the base values.csv less the lines of these rows at these places, plus more lines
proc values_variant {name dropped added} {
    global datasheet_cases datasheet_build
    set channel [open $datasheet_cases/values.csv]
    set lines [split [string trim [read $channel]] "\n"]
    close $channel
    set kept [lmap line $lines {
        lassign [split $line ,] row where
        if {"$row,$where" in $dropped || "$row,*" in $dropped} continue
        set line
    }]
    set path $datasheet_build/$name.csv
    set channel [open $path w]
    puts $channel [join [concat $kept $added] "\n"]
    close $channel
    return $path
}

# a copy of the stand-in tree with one file replaced or, for an empty text, deleted
proc root_variant {name file text} {
    global datasheet_cases datasheet_build
    set root $datasheet_build/$name
    file delete -force $root
    file copy $datasheet_cases $root
    if {$text eq ""} {
        file delete $root/$file
    } else {
        set channel [open $root/$file w]
        puts -nonewline $channel $text
        close $channel
    }
    return $root
}

proc figure_cells {page row} {
    foreach line [split $page "\n"] {
        if {[string match "*`make signoff`, $row |" $line]} {
            return [lrange [lmap cell [split $line |] {string trim $cell}] 1 end-1]
        }
    }
    error "no figure row $row"
}

proc liberty_cells {page label} {
    foreach line [split $page "\n"] {
        if {[string match "| $label |*" $line]} {
            return [lrange [lmap cell [split $line |] {string trim $cell}] 1 end-1]
        }
    }
    error "no Liberty row $label"
}

case datasheet_page {
    set page [datasheet $datasheet_cases/values.csv]
    check {[string match "# cml_dff_di_1\n\nA stand-in flip-flop for the datasheet tests.*" $page]} "title and function: [string range $page 0 120]"
    check {[string first "Not copied" $page] < 0} "a section other than Devices was copied"
    check {[string first "| tails | Nx = 2 | 20.0 |" $page] >= 0} "no Devices table"
    check {[string first "12.50 µm by 8.00 µm" $page] >= 0} "no cell size"
    check {[string first "its area as 100.0 µm²" $page] >= 0} "no Liberty area"
    check {[regexp {from commit [0-9a-f]{7,}} $page]} "no commit"
    check {[string first "| VBIAS | input | bias |  |  |" $page] >= 0} "VBIAS row"
    check {[string first "| VCC | inout | supply |  |  |" $page] >= 0} "VCC row"
    check {[string first "| D | input | CML level A | 20.18 | 23.17 |" $page] >= 0} "D row"
    check {[figure_cells $page cml_dff_di_1_swing] eq {{Single-ended output swing (V)} 0.3200 0.3300 {0.25 to 0.36} met {`make signoff`, cml_dff_di_1_swing}}} \
        "swing: [figure_cells $page cml_dff_di_1_swing]"
    check {[lindex [figure_cells $page cml_dff_di_1_vce] 1] eq "not judged"} "vce at tt: [figure_cells $page cml_dff_di_1_vce]"
    check {[lindex [figure_cells $page cml_dff_di_1_vce_all] 4] eq "met (stretch)"} "stretch: [figure_cells $page cml_dff_di_1_vce_all]"
    check {[string first cml_bias_load $page] < 0} "another cell's row is on the page"
}

case datasheet_liberty_middle {
    set page [datasheet $datasheet_cases/values.csv]
    check {[liberty_cells $page "CK to Q rising, at 30 ps and 30 fF (ps)"] eq {{CK to Q rising, at 30 ps and 30 fF (ps)} 33.1 41.4 {} {} {`make lib`}}} \
        "Q rise: [liberty_cells $page {CK to Q rising, at 30 ps and 30 fF (ps)}]"
    check {[lrange [liberty_cells $page "CK to Q_N falling, at 30 ps and 30 fF (ps)"] 1 2] eq {31.4 40.7}} "Q_N fall"
    check {[lrange [liberty_cells $page "CK to Q or Q_N, over the table (ps)"] 1 2] eq {{21.0 to 48.0} {24.0 to 54.8}}} \
        "range: [liberty_cells $page {CK to Q or Q_N, over the table (ps)}]"
    check {[lrange [liberty_cells $page "Setup, D rising, at 30 ps clock and 30 ps data transition (ps)"] 1 2] eq {11.0 17.5}} "setup"
    check {[lrange [liberty_cells $page "Setup, largest over the table (ps)"] 1 2] eq {16.0 18.0}} "largest setup"
    check {[lrange [liberty_cells $page "Hold, largest over the table (ps)"] 1 2] eq {7.0 12.0}} "largest hold"
    check {[lrange [liberty_cells $page "Static power, cell_leakage_power (mW)"] 1 2] eq {8.250 7.400}} "static power"
    check {[lrange [liberty_cells $page "Supply current, static power over VCC (mA)"] 1 2] eq {2.500 2.360}} "supply current"
    check {[lrange [liberty_cells $page "CK pin energy, falling (fJ)"] 1 2] eq {-22.2 -28.2}} "clock energy"
    check {[lrange [liberty_cells $page "Q output energy, rising, at 30 ps and 30 fF (fJ)"] 1 2] eq {-325.5 -294.8}} "output energy"
}

# the worst of a max row is its largest value, whichever line comes first
foreach {order first second} {larger_first 1.45 1.35 larger_second 1.35 1.45} {
    case datasheet_max_worst_$order [string map [list FIRST $first SECOND $second ORDER $order] {
        set values [values_variant max_ORDER {{cml_dff_di_1_vce,*}} \
            {cml_dff_di_1_vce,ss\ vdd=3.3,FIRST,V,layout cml_dff_di_1_vce,ss\ vdd=3.465,SECOND,V,layout}]
        set cells [figure_cells [datasheet $values] cml_dff_di_1_vce]
        set want [expr {FIRST > SECOND ? "1.450 (3.3 V)" : "1.450 (3.465 V)"}]
        check {[lindex $cells 2] eq $want} "ss shows [lindex $cells 2], expected $want"
        check {[lindex $cells 4] eq "met"} "status [lindex $cells 4]"
    }]
}

# the worst of a min row is its least value, whichever line comes first
foreach {order first second} {less_first 0.51 0.58 less_second 0.58 0.51} {
    case datasheet_min_worst_$order [string map [list FIRST $first SECOND $second ORDER $order] {
        set values [values_variant min_ORDER {{cml_dff_di_1_vre,tt vdd=3.135} {cml_dff_di_1_vre,tt vdd=3.465}} \
            {cml_dff_di_1_vre,tt\ vdd=3.135,FIRST,V,layout cml_dff_di_1_vre,tt\ vdd=3.465,SECOND,V,layout}]
        set cells [figure_cells [datasheet $values] cml_dff_di_1_vre]
        set want [expr {FIRST < SECOND ? "0.5100 (3.135 V)" : "0.5100 (3.465 V)"}]
        check {[lindex $cells 1] eq $want} "tt shows [lindex $cells 1], expected $want"
    }]
}

# a stretch row picks its worst over temperature and supply at each corner
case datasheet_stretch_worst {
    set values [values_variant stretch {{cml_dff_di_1_vce_all,ss temp=-40 vdd=3.135}} \
        {{cml_dff_di_1_vce_all,ss temp=-40 vdd=3.135,1.55,V,layout}}]
    set cells [figure_cells [datasheet $values] cml_dff_di_1_vce_all]
    check {[lindex $cells 2] eq "1.550 (-40 °C, 3.135 V)"} "ss shows [lindex $cells 2]"
}

case datasheet_max_just_past {
    set values [values_variant max_past {{cml_dff_di_1_tail_high,tt}} {cml_dff_di_1_tail_high,tt,0.55001,mA,layout}]
    set cells [figure_cells [datasheet $values] cml_dff_di_1_tail_high]
    check {[lindex $cells 4] eq "not met at tt"} "status [lindex $cells 4]"
    check {[lindex $cells 1] eq "0.55001"} "0.55001 mA printed as [lindex $cells 1]"
}

case datasheet_max_at_limit {
    set values [values_variant max_at {{cml_dff_di_1_tail_high,tt}} {cml_dff_di_1_tail_high,tt,0.55,mA,layout}]
    set cells [figure_cells [datasheet $values] cml_dff_di_1_tail_high]
    check {[lindex $cells 4] eq "met"} "status [lindex $cells 4]"
}

case datasheet_min_just_past {
    set values [values_variant min_past {{cml_dff_di_1_tail_low,ss}} {cml_dff_di_1_tail_low,ss,0.4499,mA,layout}]
    set cells [figure_cells [datasheet $values] cml_dff_di_1_tail_low]
    check {[lindex $cells 4] eq "not met at ss"} "status [lindex $cells 4]"
}

case datasheet_two_sided_just_past {
    set values [values_variant swing_past {{cml_dff_di_1_swing,tt}} {cml_dff_di_1_swing,tt,0.2499,V,layout}]
    set cells [figure_cells [datasheet $values] cml_dff_di_1_swing]
    check {[lindex $cells 4] eq "not met at tt"} "status [lindex $cells 4]"
}

case datasheet_stretch_past {
    set values [values_variant stretch_past {{cml_dff_di_1_vce_all,tt temp=125 vdd=3.465}} \
        {{cml_dff_di_1_vce_all,tt temp=125 vdd=3.465,1.61,V,layout}}]
    set cells [figure_cells [datasheet $values] cml_dff_di_1_vce_all]
    check {[lindex $cells 4] eq "not met at tt (stretch)"} "status [lindex $cells 4]"
}

case datasheet_missing_pending {
    set cells [figure_cells [datasheet $datasheet_cases/values.csv] cml_dff_di_1_rate]
    check {[lrange $cells 1 2] eq {{not measured} {not measured}}} "corners [lrange $cells 1 2]"
    check {[lindex $cells 4] eq "not measured at tt and ss (the rate search is not in the bench yet)"} "status [lindex $cells 4]"
}

case datasheet_empty_value {
    set values [values_variant empty {{cml_dff_di_1_swing,ss}} {cml_dff_di_1_swing,ss,,V,layout}]
    set cells [figure_cells [datasheet $values] cml_dff_di_1_swing]
    check {[lindex $cells 2] eq "not measured"} "ss [lindex $cells 2]"
    check {[lindex $cells 4] eq "not measured at ss"} "status [lindex $cells 4]"
}

# one supply of two measured: the worst of what ran is shown, and the row is not met
case datasheet_missing_setting {
    set values [values_variant partial {{cml_dff_di_1_vce,ss vdd=3.465}} {}]
    set cells [figure_cells [datasheet $values] cml_dff_di_1_vce]
    check {[lindex $cells 2] eq "1.240 (3.3 V)"} "ss [lindex $cells 2]"
    check {[lindex $cells 4] eq "not measured at ss"} "status [lindex $cells 4]"
}

case datasheet_unnamed_setting {
    set values [values_variant unnamed {} {{cml_dff_di_1_vce,ss vdd=3.2,1.3,V,layout}}]
    datasheet_refuses "does not name" $values
}

case datasheet_csv_columns {
    set values [values_variant columns {} {cml_dff_di_1_swing,tt,0.3,V}]
    datasheet_refuses "columns, not 5" $values
}

case datasheet_csv_value {
    set values [values_variant value {{cml_dff_di_1_swing,tt}} {cml_dff_di_1_swing,tt,0.3x,V,layout}]
    datasheet_refuses "is no number" $values
}

case datasheet_csv_corner {
    set values [values_variant corner {} {cml_dff_di_1_swing,nokit,0.3,V,layout}]
    datasheet_refuses "no corner 'nokit'" $values
}

case datasheet_csv_unit {
    set values [values_variant unit {{cml_dff_di_1_swing,tt}} {cml_dff_di_1_swing,tt,300,mV,layout}]
    datasheet_refuses "not 'V'" $values
}

case datasheet_csv_twice {
    set values [values_variant twice {} {cml_dff_di_1_swing,tt,0.3,V,layout}]
    datasheet_refuses "again" $values
}

case datasheet_csv_header {
    set path $datasheet_build/header.csv
    set channel [open $path w]
    puts $channel "cml_dff_di_1_swing,tt,0.32,V,layout"
    close $channel
    datasheet_refuses "does not begin with" $path
}

case datasheet_csv_missing {
    datasheet_refuses "cannot read" $datasheet_cases/nothere.csv
}

case datasheet_liberty_missing {
    datasheet_refuses "no Liberty" $datasheet_cases/values.csv [root_variant no_lib lib/zivor_cml_ss.lib ""]
}

case datasheet_liberty_garbled {
    set root [root_variant garbled_lib lib/zivor_cml_tt.lib "library (zivor_cml_tt) \{\n  cell (cml_dff_di_1) \{\n    area : 100.0;\n"]
    datasheet_refuses "unclosed" $datasheet_cases/values.csv $root
}

case datasheet_liberty_value {
    set channel [open $datasheet_cases/lib/zivor_cml_tt.lib]
    set text [string map {0.0331 0.03x1} [read $channel]]
    close $channel
    datasheet_refuses "no number" $datasheet_cases/values.csv [root_variant value_lib lib/zivor_cml_tt.lib $text]
}

case datasheet_liberty_no_cell {
    datasheet_refuses "no cell cml_dff_nokit_1" $datasheet_cases/values.csv $datasheet_cases cml_dff_nokit_1
}

case datasheet_lef_missing {
    datasheet_refuses "no LEF" $datasheet_cases/values.csv [root_variant no_lef lef/cml_dff_di_1.lef ""]
}

case datasheet_lef_area {
    set channel [open $datasheet_cases/lef/cml_dff_di_1.lef]
    set text [string map {"SIZE 12.500" "SIZE 13.000"} [read $channel]]
    close $channel
    datasheet_refuses "is not the LEF's" $datasheet_cases/values.csv [root_variant lef_area lef/cml_dff_di_1.lef $text]
}

case datasheet_notes_missing {
    datasheet_refuses "cannot read" $datasheet_cases/values.csv [root_variant no_notes cells/cml_dff_di_1/notes.md ""]
}

case datasheet_notes_no_devices {
    set root [root_variant no_devices cells/cml_dff_di_1/notes.md "# cml_dff_di_1\n\nA flip-flop.\n\n## Layout\n\nNone.\n"]
    datasheet_refuses "no Devices section" $datasheet_cases/values.csv $root
}

case datasheet_pending_missing {
    datasheet_refuses "cannot read" $datasheet_cases/values.csv [root_variant no_pending signoff/pending ""]
}

case datasheet_toml_garbled {
    set channel [open $datasheet_cases/signoff/zivor_cml.limits.toml]
    set text [string map {"max = 0.55" "max = 0.55 0.6"} [read $channel]]
    close $channel
    datasheet_refuses "unparsed line" $datasheet_cases/values.csv [root_variant garbled_toml signoff/zivor_cml.limits.toml $text]
}

case datasheet_usage {
    refuses "usage" tclsh tools/datasheet.tcl cml_dff_di_1
}

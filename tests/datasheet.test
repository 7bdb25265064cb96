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

# the notes' Datasheet labels and Datasheet notes sections
proc notes_with {sections} {
    global datasheet_cases
    set channel [open $datasheet_cases/cells/cml_dff_di_1/notes.md]
    set text [read $channel]
    close $channel
    return "$text\n$sections"
}

set labelled_notes [notes_with "## Datasheet labels\n\n| Row | Label |\n|---|---|\n| cml_dff_di_1_swing | single-ended output swing of settled levels |\n\n## Datasheet notes\n\nA first remark.\n\nA second remark.\n"]

case datasheet_notes_label {
    set page [datasheet $datasheet_cases/values.csv [root_variant labelled cells/cml_dff_di_1/notes.md $labelled_notes]]
    check {[lindex [figure_cells $page cml_dff_di_1_swing] 0] eq {Single-ended output swing of settled levels (V)}} \
        "label: [figure_cells $page cml_dff_di_1_swing]"
    check {[lindex [figure_cells $page cml_dff_di_1_vce] 0] eq {Greatest Vce (V)}} \
        "an unlabelled row changed: [figure_cells $page cml_dff_di_1_vce]"
    set table_end [string first "\n\n" $page [string first "## Figures" $page]]
    set table_end [string first "\n\n" $page [expr {$table_end + 2}]]
    check {[string first "\n\nA first remark.\n\nA second remark.\n\nA row judged" $page] == $table_end} \
        "remarks not right below the figures: [string range $page $table_end [expr {$table_end + 80}]]"
    check {[string first "Datasheet labels" $page] < 0 && [string first "| Row | Label |" $page] < 0} "the labels table was copied"
}

case datasheet_notes_label_unknown_row {
    set text [string map {cml_dff_di_1_swing cml_dff_di_1_swinging} $labelled_notes]
    datasheet_refuses "labels cml_dff_di_1_swinging, which is not a specification row of cml_dff_di_1" \
        $datasheet_cases/values.csv [root_variant label_unknown cells/cml_dff_di_1/notes.md $text]
}

case datasheet_notes_label_other_cell {
    set text [string map {cml_dff_di_1_swing cml_bias_load} $labelled_notes]
    datasheet_refuses "labels cml_bias_load, which is not a specification row of cml_dff_di_1" \
        $datasheet_cases/values.csv [root_variant label_other cells/cml_dff_di_1/notes.md $text]
}

case datasheet_notes_label_garbled {
    set text [string map {"| cml_dff_di_1_swing | single" "| cml_dff_di_1_swing single"} $labelled_notes]
    datasheet_refuses "is not a row of its table" $datasheet_cases/values.csv [root_variant label_garbled cells/cml_dff_di_1/notes.md $text]
}

case datasheet_notes_label_empty {
    set text [string map {"| single-ended output swing of settled levels |" "|  |"} $labelled_notes]
    datasheet_refuses "is not a row of its table" $datasheet_cases/values.csv [root_variant label_empty cells/cml_dff_di_1/notes.md $text]
}

case datasheet_notes_label_no_header {
    set text [string map {"| Row | Label |\n|---|---|\n" ""} $labelled_notes]
    datasheet_refuses "is not a table of Row and Label" $datasheet_cases/values.csv [root_variant label_no_header cells/cml_dff_di_1/notes.md $text]
}

case datasheet_notes_label_no_rows {
    set text [notes_with "## Datasheet labels\n\n| Row | Label |\n|---|---|\n"]
    datasheet_refuses "is not a table of Row and Label with at least one row" \
        $datasheet_cases/values.csv [root_variant label_no_rows cells/cml_dff_di_1/notes.md $text]
}

case datasheet_notes_label_twice {
    set text [string map {"|---|---|\n" "|---|---|\n| cml_dff_di_1_swing | output swing |\n"} $labelled_notes]
    datasheet_refuses "labels cml_dff_di_1_swing twice" $datasheet_cases/values.csv [root_variant label_twice cells/cml_dff_di_1/notes.md $text]
}

case datasheet_notes_remarks_empty {
    set text [notes_with "## Datasheet notes\n\n## Layout\n\nMore.\n"]
    datasheet_refuses "an empty Datasheet notes section" $datasheet_cases/values.csv [root_variant remarks_empty cells/cml_dff_di_1/notes.md $text]
}

case datasheet_notes_remarks_twice {
    set text [notes_with "## Datasheet notes\n\nOne.\n\n## Datasheet notes\n\nTwo.\n"]
    datasheet_refuses "2 Datasheet notes sections" $datasheet_cases/values.csv [root_variant remarks_twice cells/cml_dff_di_1/notes.md $text]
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

case datasheet_liberty_listed_cell {
    datasheet_refuses "no cell cml_bias in" $datasheet_cases/values.csv $datasheet_cases cml_bias
}

case datasheet_usage_arguments {
    refuses "usage" tclsh tools/datasheet.tcl
    refuses "usage" tclsh tools/datasheet.tcl --config
    refuses "usage" tclsh tools/datasheet.tcl -c zivor_cml cml_dff_di_1
    refuses "usage" tclsh tools/datasheet.tcl cml_dff_di_1 values.csv more.csv
}

# the synchroniser's page, on the same stand-in tree with a stand-in of the kit's Liberty under pdk/

proc sheet {root args} {
    return [exec env DATASHEET_ROOT=$root PDK_ROOT=$root/pdk tclsh tools/datasheet.tcl {*}$args 2>@1]
}

proc sheet_refuses {text root args} {
    refuses $text env DATASHEET_ROOT=$root PDK_ROOT=$root/pdk tclsh tools/datasheet.tcl {*}$args
}

# a copy of the stand-in tree with one text replaced in one file
proc root_edit {name file old new} {
    global datasheet_cases
    set channel [open $datasheet_cases/$file]
    set text [read $channel]
    close $channel
    if {[string first $old $text] < 0} {error "no '$old' in $file"}
    return [root_variant $name $file [string map [list $old $new] $text]]
}

proc datasheet_interp {} {
    set child [interp create]
    $child eval [list source tools/datasheet.tcl]
    return $child
}

proc rows_check {page expected} {
    foreach {label cells} $expected {
        set found [lrange [liberty_cells $page $label] 1 end]
        if {$found ne [concat $cells {{`make lib`}}]} {error "$label: $found, expected $cells"}
    }
}

case datasheet_cmos_page {
    set page [sheet $datasheet_cases sync2_rb]
    check {[string match "# sync2_rb\n\nA stand-in synchroniser for the datasheet tests.*" $page]} "title and function"
    check {[string first "zivor_cmos has no specification rows for sync2_rb yet." $page] >= 0} "no word on the missing rows"
    check {[string first "| Corner | Models | VDD | Temperature |" $page] >= 0} "corner header"
    check {[string first "| ss | ss | 1.08 V | 125 °C |" $page] >= 0} "ss corner"
    check {[string first "| CLK | input | clock | 3.10 | 2.90 |" $page] >= 0} "CLK row"
    check {[string first "| D | input | data | 3.80 | 3.70 |" $page] >= 0} "D row"
    check {[string first "| RESET_B | input | asynchronous reset, active low | 7.50 | 7.20 |" $page] >= 0} "RESET_B row"
    check {[string first "| Q | output | output |  |  |" $page] >= 0} "Q row"
    check {[string first "| VDD | inout | supply |  |  |" $page] >= 0} "VDD row"
    check {[string first "| VSS | inout | ground |  |  |" $page] >= 0} "VSS row"
    check {[string first "| input gate | N_T1, P_T1 | 0.42 / 0.42 |" $page] >= 0} "no Devices table"
    check {[string first "not copied" $page] < 0 && [string first "Not copied" $page] < 0} "a section other than Devices was copied"
    check {[string first "| Figure | tt | ss | Run |" $page] >= 0} "figures header"
    check {[string first "Limit" $page] < 0} "a Limit column without specification rows"
    check {[sheet $datasheet_cases --config zivor_cmos sync2_rb] eq $page} "--config gives another page"
}

# every middle entry of the stand-in differs, so a row read from a swapped table shows
case datasheet_cmos_rows {
    rows_check [sheet $datasheet_cases sync2_rb] {
        "CLK to Q rising, at 180 ps and 15 fF (ps)" {300.0 450.0}
        "CLK to Q falling, at 180 ps and 15 fF (ps)" {280.0 420.0}
        "RESET_B to Q falling, at 180 ps and 15 fF (ps)" {330.0 490.0}
        "Setup, D rising, at 180 ps clock and 180 ps data transition (ps)" {11.0 15.0}
        "Setup, D falling, at 180 ps clock and 180 ps data transition (ps)" {22.0 25.0}
        "Hold, D rising, at 180 ps clock and 180 ps data transition (ps)" {33.0 35.0}
        "Hold, D falling, at 180 ps clock and 180 ps data transition (ps)" {44.0 45.0}
        "Recovery, RESET_B rising, at 180 ps clock and 180 ps reset transition (ps)" {55.0 57.0}
        "Removal, RESET_B rising, at 180 ps clock and 180 ps reset transition (ps)" {66.0 68.0}
        "Minimum pulse width, CLK high, at 180 ps transition (ps)" {110.0 140.0}
        "Minimum pulse width, CLK low, at 180 ps transition (ps)" {120.0 150.0}
        "Minimum pulse width, RESET_B low, at 180 ps transition (ps)" {130.0 160.0}
        "Leakage, cell_leakage_power (nW)" {0.600 2.800}
        "CLK pin energy, rising, at 180 ps transition (fJ)" {13.0 10.0}
        "CLK pin energy, falling, at 180 ps transition (fJ)" {24.0 19.0}
        "Q output energy, rising, at 180 ps and 15 fF (fJ)" {30.0 24.0}
        "Q output energy, falling, at 180 ps and 15 fF (fJ)" {29.0 23.0}
    }
}

# at tt the greatest entry of each table comes first and the least last, at
# ss the other way round; the transition tables hold 900 ps, which no range may show
case datasheet_cmos_greatest_least {
    rows_check [sheet $datasheet_cases sync2_rb] {
        "CLK to Q, over the table (ps)" {{150.0 to 510.0} {190.0 to 750.0}}
        "RESET_B to Q, over the table (ps)" {{290.0 to 600.0} {280.0 to 650.0}}
        "Setup, largest over the table (ps)" {90.0 95.0}
        "Hold, largest over the table (ps)" {85.0 88.0}
        "Recovery, largest over the table (ps)" {100.0 120.0}
        "Removal, largest over the table (ps)" {110.0 130.0}
        "Leakage over the pin states, least to greatest (nW)" {{0.400 to 0.700} {2.200 to 3.300}}
    }
}

# the kit stand-in at 180 ps and 15 fF lies 0.8 of the way from the 0.1 ns row
# to the 0.2 ns row and halfway from the 0.01 pF column to the 0.02 pF column:
# tt rise 0.2 * (0.30 + 0.34) / 2 + 0.8 * (0.36 + 0.42) / 2 = 0.376 ns,
# tt fall 0.2 * 0.26 + 0.8 * 0.32 = 0.308, ss rise 0.2 * 0.475 + 0.8 * 0.575
# = 0.555 and ss fall 0.2 * 0.42 + 0.8 * 0.51 = 0.492
case datasheet_kit_hand_value {
    set page [sheet $datasheet_cases sync2_rb]
    foreach {label expected} {
        "CLK to Q rising, tt, at 180 ps and 15 fF (ps)" {300.0 376.0}
        "CLK to Q falling, tt, at 180 ps and 15 fF (ps)" {280.0 308.0}
        "CLK to Q rising, ss, at 180 ps and 15 fF (ps)" {450.0 555.0}
        "CLK to Q falling, ss, at 180 ps and 15 fF (ps)" {420.0 492.0}
        "Area (µm²)" {37.80 50.00}
        "Area goal, two sg13g2_dfrbp_1 (µm²)" {{at most 105.24} 100.00}
    } {
        set found [lrange [liberty_cells $page $label] 1 end]
        check {$found eq $expected} "$label: $found, expected $expected"
    }
}

# the kit's own typ_1p20V_25C table at 180 ps and 15 fF: between the 0.174 and
# 0.3294 ns rows (0.0386100 of the way) and the 0.001 and 0.0234 pF columns
# (0.625 of the way), rise 0.290367875 + 0.0386100 * (0.3288435 - 0.290367875)
# = 0.2918534 ns and fall 0.267681375 + 0.0386100 * (0.304493375 - 0.267681375)
# = 0.2691027 ns
case datasheet_kit_table {
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set path $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    set child [datasheet_interp]
    set figures [$child eval [list kit_figures $path sg13g2_dfrbp_1 Q {process tt vdd 1.2 temp 25} 0.18 15]]
    interp delete $child
    near [dict get $figures delay rise] 0.2918534 1e-6 "kit rise"
    near [dict get $figures delay fall] 0.2691027 1e-6 "kit fall"
    near [dict get $figures area] 52.6176 1e-9 "kit area"
}

case datasheet_kit_bracket {
    set child [datasheet_interp]
    set table {values {{1.0 2.0} {3.0 5.0}} index_1 {0.1 0.2} index_2 {10 20}}
    check {[$child eval [list liberty_bracket {0.1 0.2 0.4} 0.4]] eq {1 1.0}} "the last entry"
    check {[$child eval [list liberty_bracket {0.1 0.2 0.4} 0.1]] eq {0 0.0}} "the first entry"
    check {[$child eval [list liberty_interpolate $table 0.2 10]] == 3.0} "a grid point"
    near [$child eval [list liberty_interpolate $table 0.15 15]] 2.75 1e-12 "the centre"
    check {[catch {$child eval [list liberty_bracket {0.1 0.2 0.4} 0.4001]} message] && [string match "*lies outside*" $message]} "past the end"
    check {[catch {$child eval [list liberty_bracket {0.1 0.2 0.4} 0.0999]} message] && [string match "*lies outside*" $message]} "before the start"
    interp delete $child
}

case datasheet_config_not_listed {
    sheet_refuses "no cell sync2_rb in the \[library\] cells of signoff/zivor_cml.toml" $datasheet_cases --config zivor_cml sync2_rb
}

case datasheet_config_unknown {
    sheet_refuses "cannot read" $datasheet_cases --config nokit sync2_rb
}

case datasheet_config_twice {
    set root [root_edit config_twice signoff/zivor_cml.limits.toml {"cml_bias"]} {"cml_bias", "sync2_rb"]}]
    sheet_refuses "choose one with --config" $root sync2_rb
    check {[string match "# sync2_rb*" [sheet $root --config zivor_cmos sync2_rb]]} "--config zivor_cmos"
}

case datasheet_cmos_values_missing {
    sheet_refuses "cannot read" $datasheet_cases sync2_rb $datasheet_cases/nothere.csv
}

set cmos_spec "\n\[\[spec\]\]\nname = \"sync2_rb_tau\"\nfigure = \"sync2_rb.tau_ps\"\ncell = \"sync2_rb\"\nmax = 20\nunit = \"ps\"\nabout = \"resolution time constant\"\n"

case datasheet_cmos_spec_row {
    set channel [open $datasheet_cases/signoff/zivor_cmos.limits.toml]
    set root [root_variant cmos_spec signoff/zivor_cmos.limits.toml "[read $channel]$cmos_spec"]
    close $channel
    set values $datasheet_build/cmos_spec.csv
    set channel [open $values w]
    puts $channel "row,where,value,unit,netlist\nsync2_rb_tau,tt,12.5,ps,layout\nsync2_rb_tau,ss,21,ps,layout"
    close $channel
    set page [sheet $root sync2_rb $values]
    check {[figure_cells $page sync2_rb_tau] eq {{Resolution time constant (ps)} 12.50 21.00 {at most 20} {not met at ss} {`make signoff`, sync2_rb_tau}}} \
        "tau: [figure_cells $page sync2_rb_tau]"
    check {[string first "The specification rows are from `make signoff` ($values), on the netlist extracted from the layout." $page] >= 0} "origin"
    check {[lrange [liberty_cells $page "Setup, D rising, at 180 ps clock and 180 ps data transition (ps)"] 1 end] eq {11.0 15.0 {} {} {`make lib`}}} "Liberty row"
    sheet_refuses "VALUES_CSV is needed" $root sync2_rb
}

case datasheet_cmos_liberty_garbled {
    set root [root_variant cmos_garbled lib/zivor_cmos_ss.lib "library (zivor_cmos_ss) \{\n  cell (sync2_rb) \{\n    area : 37.8;\n"]
    sheet_refuses "unclosed" $root sync2_rb
}

case datasheet_cmos_no_recovery {
    set root [root_edit no_recovery lib/zivor_cmos_tt.lib "recovery_rising" "recovery_falling"]
    sheet_refuses "no recovery_rising timing from CLK on pin RESET_B" $root sync2_rb
}

case datasheet_cmos_no_reset_width {
    set root [root_edit no_width lib/zivor_cmos_ss.lib "timing_type : min_pulse_width;\n        fall_constraint (width_3) \{\n          values (\"0.1550" \
        "timing_type : min_pulse_width;\n        rise_constraint (width_3) \{\n          values (\"0.1550"]
    sheet_refuses "expected one fall_constraint table, found 0" $root sync2_rb
}

case datasheet_cmos_leakage_unit {
    set root [root_edit cmos_unit lib/zivor_cmos_tt.lib {"1nW"} {"1uW"}]
    sheet_refuses "leakage_power_unit is 1uW, expected 1nW" $root sync2_rb
}

case datasheet_cmos_leakage_state {
    set root [root_edit cmos_state lib/zivor_cmos_ss.lib "value : 2.9000;" "value : 2.9x00;"]
    sheet_refuses "is no number" $root sync2_rb
}

case datasheet_cmos_no_clear {
    set root [root_edit cmos_no_clear lib/zivor_cmos_tt.lib "next_state : \"D\";\n      clear : \"!RESET_B\";" "next_state : \"D\";"]
    sheet_refuses "neither a flip-flop nor a synchroniser" $root sync2_rb
}

case datasheet_kit_missing {
    set root [root_variant kit_missing pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib ""]
    sheet_refuses "no Liberty" $root sync2_rb
}

case datasheet_kit_no_pdk_root {
    refuses "PDK_ROOT is not set" env -u PDK_ROOT DATASHEET_ROOT=$datasheet_cases tclsh tools/datasheet.tcl sync2_rb
}

case datasheet_kit_voltage {
    set root [root_edit kit_voltage pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
        "nom_voltage : 1.2;" "nom_voltage : 1.5;"]
    sheet_refuses "nom_voltage of" $root sync2_rb
}

case datasheet_kit_thresholds {
    set root [root_edit kit_thresholds pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        "slew_lower_threshold_pct_rise : 20;" "slew_lower_threshold_pct_rise : 10;"]
    sheet_refuses "slew_lower is '10'" $root sync2_rb
}

case datasheet_kit_outside {
    set root [root_edit kit_outside pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
        {"0.02, 0.1, 0.2, 0.4"} {"0.02, 0.05, 0.1, 0.15"}]
    sheet_refuses "0.180 lies outside the table's index 0.02 to 0.15" $root sync2_rb
}

case datasheet_kit_garbled {
    set root [root_edit kit_garbled pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
        {"0.31, 0.36, 0.42, 0.55"} {"0.31, 0.3x6, 0.42, 0.55"}]
    sheet_refuses "no number" $root sync2_rb
}

# rstsync_ad, whose first stage is tied to 1: no data pin, and only a rising arc from CLK

proc section {page title} {
    set start [string first "\n## $title\n" $page]
    if {$start < 0} {error "no section $title"}
    set end [string first "\n## " $page [expr {$start + 1}]]
    return [string range $page $start [expr {$end < 0 ? "end" : $end - 1}]]
}

case datasheet_tied_page {
    set page [sheet $datasheet_cases --config zivor_cmos rstsync_ad]
    check {[string match "# rstsync_ad\n\nA stand-in reset synchroniser for the datasheet tests.*" $page]} "title and function"
    check {[string first "| CLK | input | clock | 3.20 | 3.00 |" $page] >= 0} "CLK row"
    check {[string first "| RESET_B | input | asynchronous reset, active low | 8.10 | 7.80 |" $page] >= 0} "RESET_B row"
    check {[string first "| RST_N | output | output |  |  |" $page] >= 0} "RST_N row"
    check {[string first "| D |" $page] < 0} "a D row"
    check {[string first "CLK to RST_N rising, at 180 ps and 15 fF (ps)" $page] >= 0} "no rise row"
    foreach absent {"CLK to RST_N falling" "Setup" "Hold" "data transition" "RST_N output energy, falling"} {
        check {[string first $absent $page] < 0} "the page has '$absent'"
    }
    check {[string first "The first stage's input is tied high, so a clock edge can only raise RST_N" $page] >= 0} "no word on the tied stage"
    check {[string first "its area as 36.288 µm²" $page] >= 0} "no Liberty area"
    check {[sheet $datasheet_cases rstsync_ad] eq $page} "without --config another page"
}

case datasheet_tied_rows {
    rows_check [sheet $datasheet_cases rstsync_ad] {
        "CLK to RST_N rising, at 180 ps and 15 fF (ps)" {310.0 460.0}
        "RESET_B to RST_N falling, at 180 ps and 15 fF (ps)" {335.0 500.0}
        "Recovery, RESET_B rising, at 180 ps clock and 180 ps reset transition (ps)" {56.0 58.0}
        "Removal, RESET_B rising, at 180 ps clock and 180 ps reset transition (ps)" {67.0 69.0}
        "Minimum pulse width, CLK high, at 180 ps transition (ps)" {115.0 145.0}
        "Minimum pulse width, CLK low, at 180 ps transition (ps)" {125.0 155.0}
        "Minimum pulse width, RESET_B low, at 180 ps transition (ps)" {135.0 165.0}
        "Leakage, cell_leakage_power (nW)" {0.610 2.900}
        "CLK pin energy, rising, at 180 ps transition (fJ)" {13.5 10.5}
        "CLK pin energy, falling, at 180 ps transition (fJ)" {24.5 19.5}
        "RST_N output energy, rising, at 180 ps and 15 fF (fJ)" {32.0 25.0}
    }
}

# at tt the greatest entry of each table comes first and the least last, at ss
# the other way round; the transition tables hold 900 ps, which no range may show
case datasheet_tied_greatest_least {
    rows_check [sheet $datasheet_cases rstsync_ad] {
        "CLK to RST_N, over the table (ps)" {{160.0 to 520.0} {260.0 to 710.0}}
        "RESET_B to RST_N, over the table (ps)" {{295.0 to 610.0} {290.0 to 660.0}}
        "Recovery, largest over the table (ps)" {105.0 125.0}
        "Removal, largest over the table (ps)" {115.0 135.0}
        "Leakage over the pin states, least to greatest (nW)" {{0.410 to 0.720} {2.100 to 3.400}}
    }
}

# the kit stand-in's clear table at 180 ps and 15 fF, 0.8 of the way from the
# 0.1 ns row to the 0.2 ns row and halfway across the 0.01 to 0.02 pF columns:
# tt 0.2 * (0.30 + 0.34) / 2 + 0.8 * (0.34 + 0.38) / 2 = 0.352 ns and
# ss 0.2 * (0.42 + 0.47) / 2 + 0.8 * (0.47 + 0.53) / 2 = 0.489 ns
case datasheet_tied_kit_hand_value {
    set kit [section [sheet $datasheet_cases rstsync_ad] "Against sg13g2_dfrbp_1"]
    foreach {label expected} {
        "CLK to RST_N rising, tt, at 180 ps and 15 fF (ps)" {310.0 376.0}
        "RESET_B to RST_N falling, tt, at 180 ps and 15 fF (ps)" {335.0 352.0}
        "CLK to RST_N rising, ss, at 180 ps and 15 fF (ps)" {460.0 555.0}
        "RESET_B to RST_N falling, ss, at 180 ps and 15 fF (ps)" {500.0 489.0}
        "Area (µm²)" {36.29 50.00}
        "Area goal, two sg13g2_dfrbp_1 (µm²)" {{at most 105.24} 100.00}
    } {
        set found [lrange [liberty_cells $kit $label] 1 end]
        check {$found eq $expected} "$label: $found, expected $expected"
    }
    check {[string first "CLK to RST_N falling" $kit] < 0} "a falling CLK row in the kit table"
    check {[string first "with the first D tied high" $kit] >= 0} "no word on the tied D"
}

# the kit's own RESET_B to Q table at 180 ps and 15 fF, at the same place in
# the grid as datasheet_kit_table: 0.35287125 + 0.0386100 * (0.410927625 -
# 0.35287125) = 0.3551128 ns
case datasheet_tied_kit_table {
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set path $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
    set child [datasheet_interp]
    set figures [$child eval [list kit_figures $path sg13g2_dfrbp_1 Q {process tt vdd 1.2 temp 25} 0.18 15 1]]
    set plain [$child eval [list kit_figures $path sg13g2_dfrbp_1 Q {process tt vdd 1.2 temp 25} 0.18 15]]
    interp delete $child
    check {[dict get $figures reset] eq "RESET_B"} "reset pin [dict get $figures reset]"
    near [dict get $figures clear] 0.3551128 1e-6 "kit clear"
    check {![dict exists $plain clear]} "the clear arc is read without being asked for"
    near [dict get $figures delay rise] 0.2918534 1e-6 "kit rise"
}

# the synchroniser with a data pin keeps both clock rows and gets no reset row
case datasheet_tied_sync2_rb_kit {
    set page [sheet $datasheet_cases sync2_rb]
    set kit [section $page "Against sg13g2_dfrbp_1"]
    check {[string first "RESET_B to Q falling, tt" $kit] < 0} "a reset row in sync2_rb's kit table"
    check {[string first "CLK to Q falling, ss, at 180 ps and 15 fF (ps)" $kit] >= 0} "no falling row"
    check {[string first "tied high" $page] < 0} "sync2_rb is said to be tied"
    check {[string first "Its clock-to-output delay is interpolated bilinearly" $kit] >= 0} "the kit paragraph changed"
}

case datasheet_tied_no_clock_arc {
    set root [root_edit tied_no_arc lib/zivor_cmos_ss.lib \
        "timing_type : rising_edge;\n        timing_sense : non_unate;\n        cell_rise (delay_3x3) \{\n          values (\"0.2600, 0.3100, 0.3600\"" \
        "timing_type : falling_edge;\n        timing_sense : non_unate;\n        cell_rise (delay_3x3) \{\n          values (\"0.2600, 0.3100, 0.3600\""]
    sheet_refuses "no rising_edge timing from CLK on pin RST_N" $root rstsync_ad
}

case datasheet_tied_no_rise_table {
    set root [root_edit tied_no_rise lib/zivor_cmos_tt.lib \
        "cell_rise (delay_3x3) \{\n          values (\"0.5200" "cell_fall (delay_3x3) \{\n          values (\"0.5200"]
    sheet_refuses "expected one cell_rise table, found 0" $root rstsync_ad
}

set tied_rise_tt "values (\"0.5200, 0.2100, 0.2600\", \"0.2700, 0.3100, 0.3600\", \"0.3700, 0.4100, 0.1600\");\n        \}"

case datasheet_tied_fall_arc {
    set root [root_edit tied_fall lib/zivor_cmos_tt.lib $tied_rise_tt \
        "$tied_rise_tt\n        cell_fall (delay_3x3) \{\n          values (\"0.2\", \"0.2\", \"0.2\");\n        \}"]
    sheet_refuses "has cell_fall from CLK, which a stage tied to 1 cannot give" $root rstsync_ad
}

case datasheet_tied_fall_power {
    set energy "values (\"24.0, 24.5, 26.0\", \"24.2, 25.0, 25.5\", \"24.4, 24.6, 24.8\");\n        \}"
    set root [root_edit tied_fall_power lib/zivor_cmos_ss.lib $energy \
        "$energy\n        fall_power (energy_3x3) \{\n          values (\"1.0, 1.0, 1.0\", \"1.0, 1.0, 1.0\", \"1.0, 1.0, 1.0\");\n        \}"]
    sheet_refuses "has fall_power from CLK, which a stage tied to 1 cannot give" $root rstsync_ad
}

case datasheet_tied_constant_zero {
    set root [root_edit tied_zero lib/zivor_cmos_tt.lib {next_state : "1";} {next_state : "0";}]
    sheet_refuses "takes the constant 0, which only 1 can be" $root rstsync_ad
}

# the Liberty now writes the tied stage's 1 as its state or its complement, which gives
# the same page; the state of another stage is a data input
case datasheet_tied_state_or_complement {
    set root [root_edit tied_state_or lib/zivor_cmos_tt.lib {next_state : "1";} {next_state : "IQ1 | !IQ1";}]
    check {[sheet $root rstsync_ad] eq [sheet $::datasheet_cases rstsync_ad]} "the page differs with IQ1 | !IQ1 as the next state"
}

case datasheet_tied_other_state {
    set root [root_edit tied_other_state lib/zivor_cmos_tt.lib {next_state : "1";} {next_state : "IQ | !IQ1";}]
    sheet_refuses "expected one stage to take a plain data pin or the constant 1" $root rstsync_ad
}

case datasheet_tied_liberty_garbled {
    set root [root_variant tied_garbled lib/zivor_cmos_tt.lib "library (zivor_cmos_tt) \{\n  cell (rstsync_ad) \{\n    area : 36.288;\n"]
    sheet_refuses "unclosed" $root rstsync_ad
}

case datasheet_tied_liberty_value {
    set root [root_edit tied_value lib/zivor_cmos_ss.lib {"0.3700, 0.4600, 0.4800"} {"0.3700, 0.4x00, 0.4800"}]
    sheet_refuses "no number" $root rstsync_ad
}

case datasheet_tied_clear_indices {
    set root [root_edit tied_indices lib/zivor_cmos_tt.lib "cell_fall (delay_3x3) \{\n          values (\"0.6100" \
        "cell_fall (delay_3x3) \{\n          index_2 (\"1, 10, 50\");\n          values (\"0.6100"]
    sheet_refuses "the middle index_2 of RESET_B to RST_N differs from that of CLK to RST_N at tt" $root rstsync_ad
}

# sync2_rb's page does not read the kit's clear arc, so it still comes out without one
case datasheet_tied_kit_no_clear {
    set root [root_edit tied_kit_no_clear pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        "timing_type : clear;" "timing_type : preset;"]
    sheet_refuses "no clear timing from RESET_B on pin Q" $root rstsync_ad
    check {[string match "# sync2_rb*" [sheet $root sync2_rb]]} "sync2_rb's page needs the kit's clear arc"
}

case datasheet_tied_kit_thresholds {
    set root [root_edit tied_kit_thresholds pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
        "slew_upper_threshold_pct_rise : 80;" "slew_upper_threshold_pct_rise : 70;"]
    sheet_refuses "slew_upper is '70'" $root rstsync_ad
}

case datasheet_tied_kit_garbled {
    set root [root_edit tied_kit_garbled pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib \
        {"0.42, 0.47, 0.53, 0.66"} {"0.42, 0.47, 0.5x3, 0.66"}]
    sheet_refuses "no number" $root rstsync_ad
}

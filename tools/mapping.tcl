proc mapping_setting {name default} {
    if {[info exists ::env($name)] && $::env($name) ne ""} {return $::env($name)}
    return $default
}

proc mapping_read {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc mapping_write {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc mapping_kit_liberty {corner} {
    if {![info exists ::env(PDK_ROOT)]} {error "PDK_ROOT is not set, so the kit's Liberty cannot be found"}
    set names {tt sg13g2_stdcell_typ_1p20V_25C.lib ss sg13g2_stdcell_slow_1p08V_125C.lib}
    if {![dict exists $names $corner]} {error "no kit Liberty for corner '$corner'"}
    return [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell lib [dict get $names $corner]]
}

# project names
# A message is the project's when it names a file given to the run, a view of
# the project's folders, or a library or cell that the given files define.
proc mapping_names {files} {
    set tails {}
    set cells {sync2_rb rstsync_ad}
    foreach path $files {
        lappend tails [file tail $path]
        if {![file isfile $path]} continue
        set text [mapping_read $path]
        foreach {- name} [regexp -all -inline -line {^\s*(?:library|cell)\s*\(\s*"?(\w+)"?\s*\)} $text] {lappend cells $name}
        foreach {- name} [regexp -all -inline -line {^\s*MACRO\s+(\w+)} $text] {lappend cells $name}
    }
    return [dict create files [lsort -unique $tails] cells [lsort -unique $cells]]
}

proc mapping_project_name {message names} {
    if {[regexp {(?:lib/zivor_\w+\.lib|lef/\w+\.lef|verilog/\w+\.v)} $message name]} {return $name}
    foreach tail [dict get $names files] {
        if {[string first $tail $message] >= 0} {return $tail}
    }
    foreach word [regexp -all -inline {\w+} $message] {
        if {$word in [dict get $names cells] || [string match cml_* $word]} {return $word}
    }
    return ""
}

# yosys messages
# Yosys prints the Liberty parser's complaints without its "Warning:" prefix, so
# they are told by their text. A complaint names no file, and every run reads
# the project's Liberty, so each complaint fails the run.
proc liberty_complaint {line} {
    return [regexp -nocase {while parsing liberty expression|syntax error in liberty file} $line]
}

proc yosys_messages {log} {
    set messages {}
    foreach line [split $log "\n"] {
        if {[regexp {^(?:Warning|ERROR): } $line] || [regexp {^ABC: (?:Warning|Error)\M} $line]
                || [liberty_complaint $line]} {
            lappend messages $line
        }
    }
    return $messages
}

# Yosys's closing count takes in the warnings without a prefix too, so a count
# above the warnings recognised here is a warning that this reading misses. A
# run cut short by an error prints no count.
proc yosys_reasons {log names} {
    set reasons {}
    set warnings 0
    foreach message [yosys_messages $log] {
        if {[liberty_complaint $message]} {
            lappend reasons "Liberty parser: $message"
        } else {
            set name [mapping_project_name $message $names]
            if {$name ne ""} {lappend reasons "names $name: $message"}
        }
        if {[string match "Warning: *" $message] || ([liberty_complaint $message] && ![string match "ERROR: *" $message])} {
            incr warnings
        }
    }
    if {[string first "\nEnd of script." $log] < 0} {return $reasons}
    set total 0
    regexp -line {^Warnings: \d+ unique messages, (\d+) total$} $log - total
    if {$total != $warnings} {lappend reasons "Yosys counted $total warnings, $warnings of them recognised"}
    return $reasons
}

# cell counts of the top module from stat
proc yosys_cells {log top} {
    set start [string first "=== $top ===" $log]
    if {$start < 0} {error "no statistics of $top"}
    set lines [split [string range $log $start end] "\n"]
    set at [lsearch -regexp $lines {^\s+\d+\s+[\d.]+\s+cells$}]
    if {$at < 0} {error "no cell count of $top"}
    regexp {^\s+(\d+)} [lindex $lines $at] - total
    set cells {}
    set sum 0
    foreach line [lrange $lines $at+1 end] {
        if {![regexp {^\s+(\d+)\s+[\d.]+\s+(\S+)$} $line - count cell]} break
        dict set cells $cell $count
        incr sum $count
    }
    if {$sum != $total} {error "the cells of $top add up to $sum, not $total"}
    return $cells
}

# openroad messages
# A message runs from its [WARNING ...] or [ERROR ...] line to the next blank or
# bracketed line, because the LEF parser names the file on a line of its own.
# A failed command ends the run with a line "Error: ...".
proc openroad_messages {log} {
    set messages {}
    set current ""
    foreach line [split $log "\n"] {
        if {[regexp {^\[(?:WARNING|ERROR) } $line] || [regexp {^(?:Error|Warning): } $line]} {
            if {$current ne ""} {lappend messages $current}
            set current $line
        } elseif {$current eq ""} {
            continue
        } elseif {[string trim $line] eq "" || [string match {\[*} $line]} {
            lappend messages $current
            set current ""
        } else {
            append current "\n" $line
        }
    }
    if {$current ne ""} {lappend messages $current}
    return $messages
}

proc openroad_reasons {log names lefs} {
    set reasons {}
    foreach message [openroad_messages $log] {
        set name [mapping_project_name $message $names]
        if {$name ne ""} {lappend reasons "names $name: [string map {"\n" " "} $message]"}
    }
    foreach lef $lefs {
        set count 0
        foreach line [split $log "\n"] {
            if {[string first "LEF file: $lef, created " $line] >= 0} {regexp {created (\d+) library cells} $line - count}
        }
        if {$count == 0} {lappend reasons "$lef gave OpenROAD no cell"}
    }
    return $reasons
}

# runs
proc mapping_exec {log args} {
    if {[catch {exec {*}$args >& $log} message options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {error "[lindex $args 0] did not run: $message"}
        return [lindex $code 2]
    }
    return 0
}

proc mapping_folder {folder} {
    file delete -force $folder
    file mkdir $folder
}

proc mapping_normalized {liberty} {
    if {![dict size $liberty]} {error "no Liberty given"}
    dict for {corner files} $liberty {
        dict set liberty $corner [lmap path $files {file normalize $path}]
    }
    return $liberty
}

proc mapping_lefs {lefs} {
    if {![llength $lefs]} {error "no LEF given"}
    return [lmap lef $lefs {file normalize $lef}]
}

# a reason repeated, as a complaint is on every cell type that dfflibmap looks for, is given once
proc mapping_verdict {reasons} {
    set counts {}
    foreach reason $reasons {dict incr counts $reason}
    if {![dict size $counts]} return
    set lines {}
    dict for {reason count} $counts {
        lappend lines [expr {$count > 1 ? "$reason ($count times)" : $reason}]
    }
    error [join $lines "\n"]
}

# dfflibmap and abc take every Liberty of the corner, as the OpenROAD flow's synthesis gives them
proc mapping_yosys {folder design top liberty names} {
    set reasons {}
    set cells {}
    dict for {corner files} $liberty {
        set kit [mapping_kit_liberty $corner]
        set options [join [lmap path [list $kit {*}$files] {list -liberty $path}]]
        set script {}
        foreach path [list $kit {*}$files] {lappend script "read_liberty -lib $path"}
        lappend script "read_verilog $design" "synth -top $top" "dfflibmap $options" "abc $options" \
            "opt_clean" "check -assert -mapped" "stat $options"
        mapping_write $folder/$corner.ys "[join $script \n]\n"
        set status [mapping_exec $folder/$corner.log yosys -s $folder/$corner.ys]
        set log [mapping_read $folder/$corner.log]
        foreach reason [yosys_reasons $log $names] {lappend reasons "$corner: $reason"}
        if {$status != 0} {
            lappend reasons "$corner: yosys exited with $status ($folder/$corner.log)"
        } elseif {[string first "\nEnd of script." $log] < 0} {
            lappend reasons "$corner: yosys did not reach the end of its script ($folder/$corner.log)"
        } elseif {[catch {dict set cells $corner [yosys_cells $log $top]} message]} {
            lappend reasons "$corner: $message ($folder/$corner.log)"
        }
    }
    return [list $cells $reasons]
}

proc mapping_openroad {folder liberty lefs names} {
    set platform [mapping_setting PLATFORM_DIR /opt/orfs/flow/platforms/ihp-sg13g2]
    set script [list "read_lef $platform/lef/sg13g2_tech.lef" "read_lef $platform/lef/sg13g2_stdcell.lef"]
    foreach lef $lefs {lappend script "read_lef $lef"}
    foreach path [concat {*}[dict values $liberty]] {lappend script "read_liberty $path"}
    mapping_write $folder/openroad.tcl "[join $script \n]\n"
    set status [mapping_exec $folder/openroad.log openroad -no_init -no_splash -threads 1 -exit $folder/openroad.tcl]
    set reasons [openroad_reasons [mapping_read $folder/openroad.log] $names $lefs]
    if {$status != 0} {lappend reasons "openroad exited with $status ($folder/openroad.log)"}
    return $reasons
}

# Maps module TOP of DESIGN with Yosys at each corner of LIBERTY, a dict of
# corner and the project's Liberty files, and reads LEFS and LIBERTY into
# OpenROAD; returns the cell counts of each corner.
proc mapping_run {folder design top liberty lefs} {
    set liberty [mapping_normalized $liberty]
    set lefs [mapping_lefs $lefs]
    set names [mapping_names [concat {*}[dict values $liberty] $lefs]]
    mapping_folder $folder
    lassign [mapping_yosys $folder [file normalize $design] $top $liberty $names] cells reasons
    lappend reasons {*}[mapping_openroad $folder $liberty $lefs $names]
    mapping_verdict $reasons
    return $cells
}

# OpenROAD alone
proc mapping_read_views {folder liberty lefs} {
    set liberty [mapping_normalized $liberty]
    set lefs [mapping_lefs $lefs]
    mapping_folder $folder
    mapping_verdict [mapping_openroad $folder $liberty $lefs [mapping_names [concat {*}[dict values $liberty] $lefs]]]
}

#!/usr/bin/env tclsh
# usage: tclsh tools/icarus.tcl NETLIST FOLDER
# runs the control block's testbench on NETLIST, with its run files in FOLDER

set icarus_root [file dirname [file dirname [file normalize [info script]]]]

proc kit_verilog {} {
    global env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set folder $pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
    return [list $folder/sg13g2_stdcell.v $folder/sg13g2_udp.v]
}

# the netlist must follow the testbench, whose timescale it takes, because a routed netlist has none
proc block_sources {netlist} {
    global icarus_root
    return [list $icarus_root/flow/tb/zivor_slice_tb.v [file normalize $netlist] \
        $icarus_root/verilog/sync2_rb.v $icarus_root/verilog/rstsync_ad.v {*}[kit_verilog]]
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc write_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# netlist edits
# an edit file starts with its description, from 'Deliberate test' to the first blank line; each line after it is
#   connect INSTANCE PIN NET    puts NET on the pin
#   delay FROM TO NANOSECONDS   adds net TO, which follows net FROM after the delay
proc netlist_edit {netlist edits output top} {
    if {![file isfile $netlist]} {error "no netlist $netlist"}
    if {![file isfile $edits]} {error "no edit file $edits"}
    set text [read_text $netlist]
    set lines [split [read_text $edits] "\n"]
    if {![string match "Deliberate test *" [lindex $lines 0]]} {error "$edits does not begin with 'Deliberate test'"}
    set blank [lsearch -regexp $lines {^\s*$}]
    if {$blank < 0} {error "$edits has no blank line after its description"}

    if {![regexp -indices "\\mmodule\\s+$top\\M\[^;\]*;" $text header]} {error "no module $top in $netlist"}
    set declarations {}
    set assignments {}
    set count 0
    foreach line [lrange $lines $blank+1 end] {
        if {[string trim $line] eq ""} continue
        if {[catch {llength $line}]} {error "$edits: unparsed line '$line'"}
        set arguments [lassign $line command]
        switch -- $command {
            connect {
                if {[llength $arguments] != 3} {error "$edits: connect takes an instance, a pin and a net: '$line'"}
                set text [connect_pin $text {*}$arguments]
            }
            delay {
                if {[llength $arguments] != 3} {error "$edits: delay takes two nets and a delay: '$line'"}
                lassign $arguments from to delay
                if {![string is double -strict $delay] || $delay <= 0} {error "$edits: delay '$delay' is not a positive number"}
                lappend declarations "  wire $to;"
                lappend assignments "  assign #$delay $to = $from;"
            }
            default {error "$edits: unknown edit '$command'"}
        }
        incr count
    }
    if {!$count} {error "$edits holds no edit"}

    # wires go straight after the module header, so that no pin names a net before its declaration
    if {[llength $declarations]} {
        regexp -indices "\\mmodule\\s+$top\\M\[^;\]*;" $text header
        set end [lindex $header 1]
        if {![regexp -indices -start $end {\mendmodule\M} $text close]} {error "module $top has no endmodule"}
        set at [lindex $close 0]
        set text "[string range $text 0 $end]\n[join $declarations "\n"][string range $text $end+1 $at-1][join $assignments "\n"]\n[string range $text $at end]"
    }
    write_text $output $text
}

proc connect_pin {text instance pin net} {
    set starts [regexp -all -indices -inline "\[\\s;\]\\w+\\s+$instance\\s*\\(" $text]
    if {[llength $starts] == 0} {error "no instance $instance"}
    if {[llength $starts] > 1} {error "more than one instance $instance"}
    set start [lindex $starts 0 1]
    set end [string first ";" $text $start]
    if {$end < 0} {error "instance $instance has no closing semicolon"}
    set body [string range $text $start $end]
    set count [regsub -all "\\.$pin\\s*\\(\[^()\]*\\)" $body ".$pin\($net\)" body]
    if {$count == 0} {error "instance $instance has no pin $pin"}
    if {$count > 1} {error "instance $instance names pin $pin more than once"}
    return [string replace $text $start $end $body]
}

# the testbench's last word is one summary line
proc icarus_summary {text top} {
    set lines [regexp -all -inline -line "^$top: .*$" $text]
    if {[llength $lines] == 0} {error "no summary line from $top"}
    if {[llength $lines] > 1} {error "more than one summary line from $top: [join $lines {; }]"}
    if {![regexp "^$top: (\\d+) checks, (\\d+) mismatches$" [lindex $lines 0] - checks mismatches]} {
        error "unparsed summary line '[lindex $lines 0]'"
    }
    return [dict create checks $checks mismatches $mismatches]
}

# compile with the specify delays, run and read the summary; the exit status of vvp goes into the result
proc icarus_run {folder top sources} {
    foreach source $sources {
        if {![file isfile $source]} {error "no file $source"}
    }
    file mkdir $folder
    set program $folder/$top.vvp
    file delete $program

    set failed [catch {exec iverilog -g2012 -gspecify -s $top -o $program {*}$sources 2>@1} output]
    write_text $folder/compile.log $output
    if {$failed} {
        set errors [lsearch -all -inline -regexp [split $output "\n"] {error|syntax|[Uu]nknown}]
        error "iverilog failed: [join [lrange $errors 0 4] "\n"]"
    }

    set status 0
    if {[catch {exec vvp -n $program 2>@1} output options]} {
        lassign [dict get $options -errorcode] kind - code
        if {$kind ne "CHILDSTATUS"} {error "vvp did not run: $output"}
        set status $code
    }
    write_text $folder/run.log $output
    set summary [icarus_summary $output $top]
    dict set summary status $status
    dict set summary log $output
    return $summary
}

proc icarus_verdict {summary minimum} {
    set checks [dict get $summary checks]
    set mismatches [dict get $summary mismatches]
    if {$mismatches > 0} {error "$mismatches mismatches in $checks checks"}
    if {$checks < $minimum} {error "$checks checks, fewer than $minimum"}
    if {[dict get $summary status] != 0} {error "vvp exited with [dict get $summary status]"}
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 2} {
        puts stderr "usage: tclsh tools/icarus.tcl NETLIST FOLDER"
        exit 1
    }
    lassign $argv netlist folder
    if {[catch {icarus_run $folder zivor_slice_tb [block_sources $netlist]} summary]} {
        puts stderr "icarus: $summary"
        exit 1
    }
    puts -nonewline [dict get $summary log]
    if {[catch {icarus_verdict $summary 1} message]} {
        puts stderr "icarus: $message"
        exit 1
    }
}

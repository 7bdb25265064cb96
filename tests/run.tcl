#!/usr/bin/env tclsh
# runs every tests/*.test; a case named in tests/misses is a known miss and does not fail the run

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root

set misses {}
if {[file exists tests/misses]} {
    set channel [open tests/misses]
    foreach line [split [read $channel] "\n"] {
        set line [string trim $line]
        if {$line eq "" || [string match "#*" $line]} continue
        lappend misses [lindex $line 0]
    }
    close $channel
}

set passed 0
set failed 0
set missed 0
set failures {}

# clock ticks of cpu time spent by this process and the children it has waited for;
# the fields after the command name are state, ppid and so on, utime being the 12th
proc cpu_ticks {} {
    set channel [open /proc/self/stat]
    set text [read $channel]
    close $channel
    set fields [string range $text [expr {[string last ")" $text] + 2}] end]
    lassign [lrange $fields 11 14] user system children_user children_system
    return [expr {$user + $system + $children_user + $children_system}]
}
set ticks_per_second [expr {double([exec getconf CLK_TCK])}]
set case_costs {}
set current_file ""

proc case {name script} {
    global passed failed missed failures misses case_costs current_file
    set before [cpu_ticks]
    set code [catch {uplevel #0 $script} message]
    lappend case_costs [list $current_file $name [expr {([cpu_ticks] - $before) / $::ticks_per_second}]]
    set known [expr {$name in $misses}]
    if {$code == 0} {
        incr passed
        puts "pass  $name"
        if {$known} {puts "      listed as a miss in tests/misses but passes now"}
    } elseif {$known} {
        incr missed
        puts "miss  $name: $message"
    } else {
        incr failed
        lappend failures $name
        puts "FAIL  $name: $message"
    }
}

proc check {condition message} {
    if {![uplevel 1 [list expr $condition]]} {error $message}
}

proc near {value expected tolerance what} {
    if {![string is double -strict $value] || abs($value - $expected) > $tolerance} {
        error "$what is $value, expected $expected within $tolerance"
    }
}

# a command that must fail, with this text in its output
proc refuses {text args} {
    if {![catch {exec {*}$args 2>@1} output]} {error "passed, expected a failure: $args"}
    if {[string first $text $output] < 0} {error "failed without '$text': $output"}
}

set only [lindex $argv 0]
foreach file [lsort [glob tests/*.test]] {
    if {$only ne "" && ![string match *$only* $file]} continue
    puts "-- $file"
    set current_file [file tail $file]
    source $file
}

# cpu seconds of each case, for the cost ledger; a run of some files only
# leaves the whole run's record alone
if {$only eq ""} {
    file mkdir build/tests
    set channel [open build/tests/cost.tsv w]
    foreach cost $case_costs {
        lassign $cost file name seconds
        puts $channel [join [list $file $name [format %.2f $seconds]] \t]
    }
    close $channel
}

puts ""
if {$missed} {puts "listed misses: $missed (tests/misses)"}
if {$failed} {puts "failed: [join $failures {, }]"}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]

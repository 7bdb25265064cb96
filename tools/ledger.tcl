#!/usr/bin/env tclsh
# usage: tclsh tools/ledger.tcl [BUILD]
# prints what each cell and each fixed step of the last run cost, in cpu seconds,
# and fails on a missing or garbled record; a cost over its budget is printed
# as over, and named on the last line unless signoff/pending lists it as
# ci:budget:ITEM

set budget(cell) 300
set budget(fixed) 600
set budget(whole) 6000
# not built yet, so taken at their budgets (shared/architecture.md, Budgets)
set budget(slice) 600
set budget(upset) 300

set configurations {zivor_cml zivor_cmos}
set sides {zivor_cml CML zivor_cmos CMOS}

# test files whose cases belong to one cell unless a case names another
set test_owners {
    benches.test cml_dff_di_1
    constraints.test sync2_rb
    energy.test rstsync_ad
}

proc fail {message} {
    puts stderr "ledger: $message"
    exit 1
}

proc read_text {path} {
    if {[catch {open $path} channel]} {fail "no record $path"}
    set text [read $channel]
    close $channel
    return $text
}

# cpu seconds of a GNU time record written with -f "wall %e user %U system %S";
# a command that failed leaves its exit status on the line before
proc time_record {path} {
    set lines [split [string trim [read_text $path]] "\n"]
    set last [lindex $lines end]
    if {![regexp {^wall ([0-9.]+) user ([0-9.]+) system ([0-9.]+)$} $last - wall user system]} {
        fail "garbled time record $path: '$last'"
    }
    foreach line [lrange $lines 0 end-1] {
        if {![string match "Command exited with non-zero status *" $line]
                && ![string match "Command terminated by signal *" $line]} {
            fail "garbled time record $path: '$line'"
        }
    }
    return [list $wall [expr {$user + $system}]]
}

proc time_cpu {path} {
    return [lindex [time_record $path] 1]
}

proc add {arrayName key value} {
    upvar 1 $arrayName table
    if {![info exists table($key)]} {set table($key) 0.0}
    set table($key) [expr {$table($key) + $value}]
}

# cells of a configuration, from its limits file, and whether each is drawn
proc configuration_cells {configuration} {
    set text [read_text signoff/$configuration.limits.toml]
    if {![regexp -line {^cells\s*=\s*\[(.*)\]\s*$} $text - list]} {fail "no cells list in signoff/$configuration.limits.toml"}
    set cells [regexp -all -inline {[A-Za-z0-9_]+} $list]
    if {![llength $cells]} {fail "an empty cells list in signoff/$configuration.limits.toml"}
    return $cells
}

proc owner_of {name cells} {
    set best ""
    foreach cell $cells {
        if {[string first $cell $name] >= 0 && [string length $cell] > [string length $best]} {set best $cell}
    }
    return $best
}

# wall seconds of every tool run that signoff logged in its folder, from the
# times its command file and its log were last written
proc signoff_runs {folder} {
    set runs {}
    foreach command [exec find $folder -name *.log.cmd] {
        set log [string range $command 0 end-4]
        if {![file exists $log]} {fail "signoff's run $command left no log"}
        set wall [expr {[file mtime $log] - [file mtime $command]}]
        lappend runs [string range $log [string length $folder/] end] [expr {max($wall, 0)}]
    }
    if {![llength $runs]} {fail "no tool runs in $folder"}
    return $runs
}

# the cell that a run of signoff belongs to, or "" for a fixed step:
# spec/BENCH/..., models/CELL/..., cells/CELL/...
proc run_owner {path cells} {
    set parts [file split $path]
    switch -- [lindex $parts 0] {
        spec {return [list [owner_of [lindex $parts 1] $cells] benches]}
        models - cells {
            if {[lindex $parts 1] in $cells && [llength $parts] > 2} {
                return [list [lindex $parts 1] [expr {[lindex $parts 0] eq "models" ? "logic and arcs" : "drawn checks"}]]
            }
        }
    }
    return {"" ""}
}

# plain conditions of each corner of a configuration, from its limits file
proc configuration_corners {configuration} {
    set text [read_text signoff/$configuration.limits.toml]
    set corners {}
    foreach block [lrange [split [string map {{[[corner]]} \x01} $text] \x01] 1 end] {
        set block [lindex [split [string map {{[[} \x01} $block] \x01] 0]
        if {![regexp -line {^name\s*=\s*"([^"]+)"} $block - name]
                || ![regexp -line {^vdd\s*=\s*([0-9.]+)} $block - vdd]
                || ![regexp -line {^temp\s*=\s*(-?[0-9.]+)} $block - temp]} {
            fail "a corner without name, vdd or temp in signoff/$configuration.limits.toml"
        }
        dict set corners $name [list $temp $vdd]
    }
    return $corners
}

# a bench run's conditions from its folder name, CORNER with _temp_T and _vdd_V
# where a row's at setting changes them
proc bench_run {configuration bench run share} {
    global bench_runs corners_of
    if {![info exists corners_of($configuration)]} {set corners_of($configuration) [configuration_corners $configuration]}
    if {![regexp {^([a-z]+)((?:_(?:temp|vdd)_-?[0-9.]+)*)$} $run - corner settings]
            || ![dict exists $corners_of($configuration) $corner]} {
        fail "unparsed bench run $bench/$run"
    }
    lassign [dict get $corners_of($configuration) $corner] temp vdd
    foreach {- key value} [regexp -all -inline {_(temp|vdd)_(-?[0-9.]+)} $settings] {set $key $value}
    lappend bench_runs($bench) [list $corner [expr {double($temp)}] [expr {double($vdd)}]] $share
}

proc seconds {value} {
    return [format %.0f $value]
}

set build [expr {[llength $argv] ? [lindex $argv 0] : "build"}]
if {[llength $argv] > 1} {fail "usage: ledger.tcl \[BUILD\]"}

# cells and their sides
set all_cells {}
foreach configuration $configurations {
    foreach cell [configuration_cells $configuration] {
        lappend all_cells $cell
        set side($cell) [dict get $sides $configuration]
        set built($cell) [file exists cells/$cell/$cell.mag]
    }
}

# characterisation, job by job
foreach job [glob -nocomplain -type d $build/char/*/*/*] {
    set cell [lindex [file split $job] end-1]
    if {$cell ni $all_cells} {fail "a characterisation job of an unknown cell: $job"}
    add part $cell,characterisation [time_cpu $job/time.txt]
}

# views, recipe by recipe, with place and route on its own
set views 0.0
set view_records [glob -nocomplain $build/cost/views/*.time]
if {![llength $view_records]} {fail "no record of the views in $build/cost/views"}
foreach record $view_records {set views [expr {$views + [time_cpu $record]}]}
set routing [time_cpu $build/cost/block.time]

# tests, case by case
set tests [time_cpu $build/cost/tests.time]
set cell_tests 0.0
set lines [split [string trim [read_text $build/tests/cost.tsv]] "\n"]
if {![llength $lines]} {fail "no cases in $build/tests/cost.tsv"}
foreach line $lines {
    set fields [split $line \t]
    lassign $fields file name cpu
    if {[llength $fields] != 3 || ![string is double -strict $cpu] || $cpu < 0} {
        fail "garbled line in $build/tests/cost.tsv: '$line'"
    }
    set owner [owner_of $name $all_cells]
    if {$owner eq "" && [dict exists $test_owners $file]} {set owner [dict get $test_owners $file]}
    if {$owner eq ""} continue
    add part $owner,tests $cpu
    set cell_tests [expr {$cell_tests + $cpu}]
}

# each signoff run, whole by GNU time, and shared among its tool runs by their wall time
foreach configuration $configurations {
    set whole [time_cpu $build/cost/signoff_$configuration.time]
    set runs [signoff_runs $build/signoff/$configuration]
    set total_wall 0.0
    foreach {path wall} $runs {set total_wall [expr {$total_wall + $wall}]}
    set own 0.0
    foreach {path wall} $runs {
        lassign [run_owner $path $all_cells] owner kind
        if {$owner eq "" || $total_wall == 0} continue
        set share [expr {$whole * $wall / $total_wall}]
        add part $owner,$kind $share
        set own [expr {$own + $share}]
        if {$kind eq "benches"} {bench_run $configuration {*}[lrange [file split $path] 1 2] $share}
    }
    set signoff_whole($configuration) $whole
    set signoff_rest($configuration) [expr {$whole - $own}]
}

# the whole run
lassign [time_record $build/cost/ci.time] run_wall run_cpu
set cores_text [string trim [read_text $build/cost/cores]]
if {![string is integer -strict $cores_text] || $cores_text < 1} {fail "garbled core count in $build/cost/cores: '$cores_text'"}

# pending rows of the form ci:budget:ITEM
set listed {}
foreach line [split [read_text signoff/pending] "\n"] {
    if {[regexp {^ci:budget:(\S+)} $line - item]} {lappend listed $item}
}

set over {}
proc verdict {item cost limit} {
    global over listed
    if {$cost <= $limit} {return within}
    if {$item ni $listed} {lappend over $item}
    return [expr {$item in $listed ? "over, listed" : "over"}]
}

set kinds {characterisation benches {logic and arcs} {drawn checks} tests}
puts "| Cell | Side | CPU-s | Parts | Budget | State |"
puts "|---|---|---|---|---|---|"
set costliest(CML) 0.0
set costliest(CMOS) 0.0
set built_total 0.0
foreach cell $all_cells {
    if {!$built($cell)} continue
    set total 0.0
    set parts {}
    foreach kind $kinds {
        if {![info exists part($cell,$kind)]} continue
        set total [expr {$total + $part($cell,$kind)}]
        lappend parts "$kind [seconds $part($cell,$kind)]"
    }
    set cost($cell) $total
    set built_total [expr {$built_total + $total}]
    if {$total > $costliest($side($cell))} {set costliest($side($cell)) $total}
    puts "| $cell | $side($cell) | [seconds $total] | [join $parts {, }] | $budget(cell) | [verdict $cell $total $budget(cell)] |"
}

puts ""
puts "| Fixed step | CPU-s | Budget | State |"
puts "|---|---|---|---|"
set view_rest $views
set test_rest [expr {$tests - $cell_tests}]
puts "| views, besides the characterisation jobs and place and route | [seconds $view_rest] | | |"
puts "| place and route | [seconds $routing] | | |"
puts "| tests, less the cells' own cases | [seconds $test_rest] | | |"
set fixed [expr {$view_rest + $routing + $test_rest}]
foreach configuration $configurations {
    puts "| signoff run $configuration ([seconds $signoff_whole($configuration)] whole), less its cells' runs | [seconds $signoff_rest($configuration)] | | |"
    set fixed [expr {$fixed + $signoff_rest($configuration)}]
}
puts "| fixed steps together | [seconds $fixed] | $budget(fixed) | [verdict fixed $fixed $budget(fixed)] |"

# runs of a bench at conditions that another of its runs had already
puts ""
puts "| Bench | Runs | CPU-s | Runs that repeat another's conditions | Their CPU-s |"
puts "|---|---|---|---|---|"
foreach bench [lsort [array names bench_runs]] {
    set seen {}
    set repeats 0
    set repeat_cpu 0.0
    set cpu 0.0
    foreach {conditions share} $bench_runs($bench) {
        set cpu [expr {$cpu + $share}]
        if {$conditions in $seen} {
            incr repeats
            set repeat_cpu [expr {$repeat_cpu + $share}]
        }
        lappend seen $conditions
    }
    puts "| $bench | [expr {[llength $bench_runs($bench)] / 2}] | [seconds $cpu] | $repeats | [seconds $repeat_cpu] |"
}

set counted [expr {$built_total + $fixed}]
puts ""
puts "Run: [seconds $run_cpu] CPU-s in [seconds $run_wall] s on $cores_text cores, packing [format %.0f [expr {100.0 * $run_cpu / ($run_wall * $cores_text)}]] %; [seconds [expr {$run_cpu - $counted}]] CPU-s of it are in no line above."

set projection $fixed
set unbuilt {}
foreach cell $all_cells {
    if {$built($cell)} {
        set projection [expr {$projection + $cost($cell)}]
    } else {
        if {$costliest($side($cell)) == 0} {fail "no built $side($cell) cell to project $cell from"}
        set projection [expr {$projection + $costliest($side($cell))}]
        lappend unbuilt $cell
    }
}
set projection [expr {$projection + $budget(slice) + $budget(upset)}]
puts "Projection for the whole library: [format %.1f [expr {$projection / 60.0}]] CPU-minutes against $budget(whole) CPU-s ([expr {$budget(whole) / 60}] CPU-minutes), [verdict whole $projection $budget(whole)]."
puts "It counts the built cells as measured, the [llength $unbuilt] cells not built yet at the costliest built cell of their side (CML [seconds $costliest(CML)], CMOS [seconds $costliest(CMOS)] CPU-s), the fixed steps as measured, and the slice run ($budget(slice)) and the upset rows ($budget(upset)) at their budgets."

# the locked pending list has no ci:budget keys yet, so an unlisted cost over
# its budget is printed here in every run rather than failing it
if {[llength $over]} {puts "Over budget and not listed in signoff/pending: [join $over {, }]."}

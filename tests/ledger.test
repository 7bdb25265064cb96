# the cost ledger on small project trees written here

proc ledger_write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ledger_time {path cpu} {
    ledger_write $path "wall [expr {$cpu + 1}] user $cpu system 0.00\n"
}

# a tool run of signoff that took wall seconds, as its command file and log leave it
proc ledger_run {path wall} {
    ledger_write $path.cmd "cd here && tool\n"
    ledger_write $path "done\n"
    file mtime $path.cmd 1700000000
    file mtime $path [expr {1700000000 + $wall}]
}

# settings: cml (cells of zivor_cml in order), built, char (cell -> cpu of
# one job at tt and one at ss), bench and logic (cell -> wall seconds in a
# signoff run of 100 cpu seconds whose drc took 50), tests (file case cpu
# lines), pending
proc ledger_tree {name settings} {
    set defaults {
        cml {cml_dff_di_1 cml_bias cml_dff_std_1}
        built {cml_dff_di_1 cml_bias sync2_rb rstsync_ad}
        char {cml_dff_di_1 30 sync2_rb 50}
        bench {cml_dff_di_1 30}
        logic {cml_dff_di_1 20}
        tests {benches.test bench_swing 10 route.test route_stub 4 constraints.test constraints_rstsync_ad_tt 3}
        pending ""
        signoff 100
    }
    set settings [dict merge $defaults $settings]
    set root [file normalize build/tests/ledger/$name]
    file delete -force $root

    set corners "\[\[corner\]\]\nname = \"tt\"\nprocess = \"tt\"\nvdd = 3.3\ntemp = 25\n\n\[\[corner\]\]\nname = \"ss\"\nvdd = 3.135\ntemp = 125\n"
    ledger_write $root/signoff/zivor_cml.limits.toml "\[library\]\ncells = \[[join [lmap cell [dict get $settings cml] {string cat \"$cell\"}] {, }]\]\n\n$corners"
    ledger_write $root/signoff/zivor_cmos.limits.toml "\[library\]\ncells = \[\"sync2_rb\", \"rstsync_ad\"\]\n"
    ledger_write $root/signoff/pending [dict get $settings pending]
    foreach cell [dict get $settings built] {ledger_write $root/cells/$cell/$cell.mag "magic\n"}

    dict for {cell cpu} [dict get $settings char] {
        foreach corner {tt ss} {ledger_time $root/build/char/$corner/$cell/delay_0.010/time.txt $cpu}
    }
    ledger_time $root/build/cost/views/gds_cml_dff_di_1.time 20
    ledger_time $root/build/cost/block.time 15
    set tests 0
    set lines {}
    foreach {file case cpu} [dict get $settings tests] {
        lappend lines [join [list $file $case $cpu] \t]
        if {[string is double -strict $cpu]} {set tests [expr {$tests + $cpu}]}
    }
    ledger_write $root/build/tests/cost.tsv [join $lines \n]\n
    ledger_time $root/build/cost/tests.time [expr {$tests + 5}]

    foreach configuration {zivor_cml zivor_cmos} {
        set folder $root/build/signoff/$configuration
        ledger_time $root/build/cost/signoff_$configuration.time [dict get $settings signoff]
        ledger_run $folder/drc/front.log 50
    }
    dict for {cell wall} [dict get $settings bench] {ledger_run $root/build/signoff/zivor_cml/spec/$cell/tt/run.log $wall}
    dict for {cell wall} [dict get $settings logic] {ledger_run $root/build/signoff/zivor_cml/models/$cell/tt/logic.log $wall}
    ledger_run $root/build/signoff/zivor_cmos/models/sync2_rb/tt/logic.log 50

    ledger_time $root/build/cost/ci.time 500
    ledger_write $root/build/cost/cores "2\n"
    return $root
}

# runs the ledger in a tree; returns {exit output}
proc ledger_in {root} {
    set here [pwd]
    cd $root
    set code [catch {exec tclsh $here/tools/ledger.tcl build 2>@1} output]
    cd $here
    return [list $code $output]
}

proc ledger_line {output cell} {
    if {![regexp -line "^\\| $cell \\|.*$" $output line]} {error "no line for $cell in: $output"}
    return [lmap field [split [string trim $line |] |] {string trim $field}]
}

# cml_dff_di_1: characterisation 60, bench 30 and logic 20 of a 100 s run whose
# tool runs took 100 s of wall in all, tests 10
case ledger_cell_parts {
    lassign [ledger_in [ledger_tree parts {}]] code output
    check {$code == 0} $output
    set line [ledger_line $output cml_dff_di_1]
    check {[lindex $line 2] == 120} "cml_dff_di_1 costs [lindex $line 2], expected 120: $line"
    check {[lindex $line 5] eq "within"} $line
    check {[string match "*characterisation 60*benches 30*logic and arcs 20*tests 10*" [lindex $line 3]]} $line
}

case ledger_cell_just_over {
    lassign [ledger_in [ledger_tree just_over {char {cml_dff_di_1 120.26 sync2_rb 50}}]] code output
    check {$code == 0} $output
    check {[lindex [ledger_line $output cml_dff_di_1] 5] eq "over"} $output
    check {[string match "*Over budget and not listed in signoff/pending: cml_dff_di_1.*" $output]} $output
}

case ledger_cell_at_budget {
    lassign [ledger_in [ledger_tree at_budget {char {cml_dff_di_1 120 sync2_rb 50}}]] code output
    check {$code == 0} $output
    check {[lindex [ledger_line $output cml_dff_di_1] 5] eq "within"} $output
    check {![string match "*Over budget*" $output]} $output
}

case ledger_cell_over_listed {
    set settings {char {cml_dff_di_1 130 sync2_rb 50} pending "ci:budget:cml_dff_di_1  320 cpu seconds\n"}
    lassign [ledger_in [ledger_tree over_listed $settings]] code output
    check {$code == 0} $output
    check {[lindex [ledger_line $output cml_dff_di_1] 5] eq "over, listed"} $output
    check {![string match "*Over budget*" $output]} $output
}

# views 20, place and route 15 and tests 9 of their own, and half of each signoff
# run: 44 + 557 is 601
case ledger_fixed_just_over {
    lassign [ledger_in [ledger_tree fixed_over {signoff 557}]] code output
    check {[string match "*Over budget and not listed in signoff/pending: *fixed.*" $output]} "fixed steps over 600 not named: $output"
    check {[regexp -line {^\| fixed steps together \| (\d+) \| 600 \| over \|$} $output - fixed] && $fixed > 600} $output
}

# the unbuilt CML cell takes the costlier built one in either order of the list
foreach {name order bench_costs} {
    first {cml_dff_di_1 cml_bias cml_dff_std_1} {cml_dff_di_1 30 cml_bias 10}
    second {cml_bias cml_dff_di_1 cml_dff_std_1} {cml_dff_di_1 30 cml_bias 10}
    swapped {cml_dff_di_1 cml_bias cml_dff_std_1} {cml_dff_di_1 10 cml_bias 90}
    swapped_second {cml_bias cml_dff_di_1 cml_dff_std_1} {cml_dff_di_1 10 cml_bias 90}
} {
    case ledger_projection_$name [list apply {{name order bench_costs} {
        lassign [ledger_in [ledger_tree projection_$name [list cml $order bench $bench_costs]]] code output
        check {$code == 0} $output
        set high 0
        foreach cell {cml_dff_di_1 cml_bias} {set high [expr {max($high, [lindex [ledger_line $output $cell] 2])}]}
        check {[regexp {CML (\d+), CMOS} $output - costliest] && $costliest == $high} \
            "costliest CML cell taken as [expr {[info exists costliest] ? $costliest : {none}}], expected $high: $output"
    }} $name $order $bench_costs]
}

case ledger_missing_job_time {
    set root [ledger_tree missing_job {}]
    file delete $root/build/char/ss/cml_dff_di_1/delay_0.010/time.txt
    lassign [ledger_in $root] code output
    check {$code != 0 && [string match "*no record*delay_0.010/time.txt*" $output]} $output
}

case ledger_garbled_job_time {
    set root [ledger_tree garbled_job {}]
    ledger_write $root/build/char/tt/sync2_rb/delay_0.010/time.txt "wall 3 user x system 0\n"
    lassign [ledger_in $root] code output
    check {$code != 0 && [string match "*garbled time record*" $output]} $output
}

case ledger_failed_job_counts {
    set root [ledger_tree failed_job {}]
    ledger_write $root/build/char/tt/cml_dff_di_1/delay_0.010/time.txt "Command exited with non-zero status 1\nwall 31 user 30 system 0.00\n"
    lassign [ledger_in $root] code output
    check {$code == 0 && [lindex [ledger_line $output cml_dff_di_1] 2] == 120} $output
}

case ledger_missing_signoff_time {
    set root [ledger_tree missing_signoff {}]
    file delete $root/build/cost/signoff_zivor_cmos.time
    lassign [ledger_in $root] code output
    check {$code != 0 && [string match "*no record*signoff_zivor_cmos.time*" $output]} $output
}

case ledger_signoff_log_missing {
    set root [ledger_tree log_missing {}]
    file delete $root/build/signoff/zivor_cml/drc/front.log
    lassign [ledger_in $root] code output
    check {$code != 0 && [string match "*left no log*" $output]} $output
}

case ledger_garbled_test_line {
    lassign [ledger_in [ledger_tree garbled_test {tests {benches.test bench_swing ten}}]] code output
    check {$code != 0 && [string match "*garbled line*" $output]} $output
}

case ledger_missing_cores {
    set root [ledger_tree missing_cores {}]
    file delete $root/build/cost/cores
    lassign [ledger_in $root] code output
    check {$code != 0 && [string match "*no record*cores*" $output]} $output
}

# 500 cpu seconds in 501 s on 2 cores
case ledger_packing {
    lassign [ledger_in [ledger_tree packing {}]] code output
    check {$code == 0 && [string match "*packing 50 %*" $output]} $output
}

# 125 C at 3.135 V is the plain ss corner, and 3.465 V is the same with or without the temperature
case ledger_bench_repeats {
    set root [ledger_tree repeats {}]
    foreach {run wall} {ss 5 ss_temp_125_vdd_3.135 5 ss_vdd_3.465 5 ss_temp_125_vdd_3.465 5 ss_temp_-40_vdd_3.465 5 tt_vdd_3.3 5} {
        ledger_run $root/build/signoff/zivor_cml/spec/cml_dff_di_1/$run/run.log $wall
    }
    lassign [ledger_in $root] code output
    check {$code == 0} $output
    check {[regexp -line {^\| cml_dff_di_1 \| 7 \| \d+ \| 3 \| \d+ \|$} $output]} "expected 7 runs, 3 of them repeats: $output"
}

case ledger_bench_run_unparsed {
    set root [ledger_tree unparsed_run {}]
    ledger_run $root/build/signoff/zivor_cml/spec/cml_dff_di_1/ss_hot/run.log 5
    lassign [ledger_in $root] code output
    check {$code != 0 && [string match "*unparsed bench run*" $output]} $output
}

case ledger_bench_run_unknown_corner {
    set root [ledger_tree unknown_corner {}]
    ledger_run $root/build/signoff/zivor_cml/spec/cml_dff_di_1/ff/run.log 5
    lassign [ledger_in $root] code output
    check {$code != 0 && [string match "*unparsed bench run*" $output]} $output
}

# nine CML cells not built at cml_dff_di_1's 560, with the rest, come to 6797 CPU-s
case ledger_projection_over {
    set cml {cml_dff_di_1 cml_bias cml_dff_std_1 cml_dff_std_2 cml_dff_di_2 cml_dff_gfc_1 cml_dff_gfc_2 cml_vote3 cml_clkbuf_gfc cml_and2 cmos2cml}
    lassign [ledger_in [ledger_tree projection_over [list cml $cml char {cml_dff_di_1 250 sync2_rb 50}]]] code output
    check {$code == 0} $output
    check {[string match "*Projection for the whole library: 113.3 CPU-minutes against 6000 CPU-s (100 CPU-minutes), over.*" $output]} $output
    check {[string match "*Over budget and not listed in signoff/pending: *whole.*" $output]} $output
}

source tools/icarus.tcl

# the routed netlist, which make block writes and make test builds first
set block_netlist build/block/zivor_slice.v
set block_minimum 3500

proc block_run {name netlist} {
    return [icarus_run build/tests/block/$name zivor_slice_tb [block_sources $netlist]]
}

proc block_edited {name} {
    file mkdir build/tests/block/$name
    set copy build/tests/block/$name/zivor_slice.v
    netlist_edit $::block_netlist tests/cases/block/$name.edit $copy zivor_slice
    return [block_run $name $copy]
}

# a failed run must show mismatches and end in $fatal
proc caught {summary} {
    check {[dict get $summary mismatches] > 0} "no mismatch in [dict get $summary checks] checks"
    check {[dict get $summary status] != 0} "vvp exited with 0 after [dict get $summary mismatches] mismatches"
}

case block_netlist {
    icarus_verdict [block_run netlist $block_netlist] $block_minimum
}

case block_routed_style {
    icarus_verdict [block_run routed_style tests/cases/block/routed_style.v] $block_minimum
}

foreach name {enable2_select1 select3_reset_direct enable3_reset_bypassed
        enable3_reset_slow_outside enable2_select_slow_outside select2_late_outside select1_early_outside
        reset2_early_outside} {
    case block_$name "caught \[block_edited $name\]"
}
# wiring faults that leave every enable as it was; listed in tests/misses
foreach name {enable3_reset_port select1_reset_copy2 enable1_reset_copy2} {
    case block_$name "caught \[block_edited $name\]"
}
foreach name {enable3_reset_slow_inside enable2_select_slow_inside select2_late_inside select1_early_inside
        reset2_early_inside} {
    case block_$name "icarus_verdict \[block_edited $name\] \$block_minimum"
}

case block_no_netlist {
    check {[catch {block_run no_netlist tests/cases/block/absent.v} message]} "a missing netlist ran"
    check {[string match "no file */tests/cases/block/absent.v" $message]} $message
}

case block_garbled {
    check {[catch {block_run garbled tests/cases/block/garbled.v} message]} "a garbled netlist ran"
    check {[string match "iverilog failed: *garbled.v:*" $message]} $message
}

case block_no_model {
    check {[catch {icarus_run build/tests/block/no_model zivor_slice_tb \
        [lreplace [block_sources $block_netlist] 2 2 tests/cases/block/absent_model.v]} message]} "a run without sync2_rb's model passed"
    check {[string match "no file tests/cases/block/absent_model.v" $message]} $message
}

# summary line
case block_summary {
    check {[icarus_summary "case random: 3 checks\nzivor_slice_tb: 3585 checks, 0 mismatches\n" zivor_slice_tb] eq
        {checks 3585 mismatches 0}} "summary not read"
}
case block_summary_missing {
    check {[catch {icarus_summary "case random: 3 checks, 0 mismatches\n" zivor_slice_tb} message]} "no summary line was read"
    check {$message eq "no summary line from zivor_slice_tb"} $message
}
case block_summary_twice {
    check {[catch {icarus_summary "zivor_slice_tb: 3 checks, 0 mismatches\nzivor_slice_tb: 3 checks, 0 mismatches" zivor_slice_tb} message]} \
        "two summary lines were read"
    check {[string match "more than one summary line*" $message]} $message
}
case block_summary_garbled {
    check {[catch {icarus_summary "zivor_slice_tb: 3585 checks, no mismatches" zivor_slice_tb} message]} "a garbled summary was read"
    check {[string match "unparsed summary line*" $message]} $message
}
case block_verdict_at_minimum {
    icarus_verdict {checks 3500 mismatches 0 status 0} $block_minimum
}
case block_verdict_below_minimum {
    check {[catch {icarus_verdict {checks 3499 mismatches 0 status 0} $block_minimum} message]} "3499 checks passed"
    check {$message eq "3499 checks, fewer than 3500"} $message
}
case block_verdict_one_mismatch {
    check {[catch {icarus_verdict {checks 3585 mismatches 1 status 1} $block_minimum} message]} "one mismatch passed"
    check {$message eq "1 mismatches in 3585 checks"} $message
}
case block_verdict_status {
    check {[catch {icarus_verdict {checks 3585 mismatches 0 status 1} $block_minimum} message]} "a nonzero exit passed"
    check {$message eq "vvp exited with 1"} $message
}

# netlist edits
proc edit_case {name text} {
    file mkdir build/tests/block/edits
    set path build/tests/block/edits/$name.edit
    write_text $path $text
    return $path
}

case block_edit_routed_style {
    set output build/tests/block/edits/routed_style.v
    file mkdir build/tests/block/edits
    netlist_edit tests/cases/block/routed_style.v tests/cases/block/select1_early_inside.edit $output zivor_slice
    set text [read_text $output]
    check {[regexp {select1_sync \(\.CLK\(clock1_late\),\s+\.D\(S1\),\s+\.Q\(select1\),\s+\.RESET_B\(reset1_late\)\);} $text]} \
        "select1_sync not edited: $text"
    check {[regexp {S3\);\n  wire clock1_late;\n  wire reset1_late;\n input CLK_CTL;} $text]} "wires not after the header: $text"
    check {[regexp {\n  assign #0.15 clock1_late = CLK_CTL;\n  assign #0.15 reset1_late = reset1_n;\nendmodule} $text]} \
        "assignments not before endmodule: $text"
}
case block_edit_unknown {
    set path [edit_case unknown "Deliberate test bug: an unknown edit.\n\nswap enable1 A B\n"]
    check {[catch {netlist_edit $block_netlist $path build/tests/block/edits/out.v zivor_slice} message]} "an unknown edit was applied"
    check {[string match "*unknown edit 'swap'" $message]} $message
}
case block_edit_no_instance {
    set path [edit_case no_instance "Deliberate test bug: no such instance.\n\nconnect enable4 A select1\n"]
    check {[catch {netlist_edit $block_netlist $path build/tests/block/edits/out.v zivor_slice} message]} "an absent instance was edited"
    check {$message eq "no instance enable4"} $message
}
case block_edit_no_pin {
    set path [edit_case no_pin "Deliberate test bug: no such pin.\n\nconnect enable1 C select1\n"]
    check {[catch {netlist_edit $block_netlist $path build/tests/block/edits/out.v zivor_slice} message]} "an absent pin was edited"
    check {$message eq "instance enable1 has no pin C"} $message
}
case block_edit_bad_delay {
    set path [edit_case bad_delay "Deliberate test bug: a delay of no time.\n\ndelay S2 S2_late 0\n"]
    check {[catch {netlist_edit $block_netlist $path build/tests/block/edits/out.v zivor_slice} message]} "a zero delay was applied"
    check {[string match "*delay '0' is not a positive number" $message]} $message
}
case block_edit_empty {
    set path [edit_case empty "Deliberate test bug: a description and nothing else.\n\n"]
    check {[catch {netlist_edit $block_netlist $path build/tests/block/edits/out.v zivor_slice} message]} "an empty edit file was applied"
    check {[string match "*holds no edit" $message]} $message
}
case block_edit_no_description {
    set path [edit_case no_description "connect enable2 A select1\n"]
    check {[catch {netlist_edit $block_netlist $path build/tests/block/edits/out.v zivor_slice} message]} "an edit file without a description was applied"
    check {[string match "*does not begin with 'Deliberate test'" $message]} $message
}
case block_edit_no_file {
    check {[catch {netlist_edit $block_netlist tests/cases/block/absent.edit build/tests/block/edits/out.v zivor_slice} message]} \
        "an absent edit file was applied"
    check {$message eq "no edit file tests/cases/block/absent.edit"} $message
}

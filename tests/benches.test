# the benches run outside signoff on stand-in cells, with the kit's typical models

source tools/spice.tcl

proc bench {deck args} {
    set name [file rootname [file tail $deck]]
    regsub -all {[^A-Za-z0-9_.-]} [join [list $name {*}$args] _] _ label
    set lines [list \
        ".include [file normalize tests/cases/benches/stub_cml_dff_di_1.sp]" \
        ".include [file normalize tests/cases/benches/stub_cml_bias.sp]"]
    foreach {key value} $args {lappend lines ".param $key=$value"}
    lappend lines {*}[lrange [spice_lines $deck] 1 end]
    return [spice_run build/tests/bench_$label "$name on stand-in cells" tt $lines]
}

set deck benches/cml_dff_di_1.sp

case bench_swing {
    near [figure [bench $deck] swing_v] 0.3 0.001 swing_v
}

case bench_swing_past_limit {
    near [figure [bench $deck qsecond 2.93] swing_v] 0.37 0.001 "swing_v, 0.37 V"
}

case bench_swing_rising {
    near [figure [bench $deck qfirst 3.0 qsecond 3.3] swing_v] 0.3 0.001 "swing_v, low before high"
}

case bench_vce_first {
    near [figure [bench $deck vckl 1.65] vce_max_v] 1.65 0.001 "vce_max_v, clock follower at 1.65 V"
}

case bench_vce_last {
    near [figure [bench $deck vstb 2.15] vce_max_v] 1.65 0.001 "vce_max_v, last tail at 1.65 V"
}

case bench_tail_order {
    set figures [bench $deck vmea 0.44 vseb 0.56]
    near [figure $figures vre_min_v] 0.44 0.0001 vre_min_v
    near [figure $figures tail_min_ma] 0.44 0.01 tail_min_ma
    near [figure $figures tail_max_ma] 0.56 0.01 tail_max_ma
}

case bench_tail_reversed {
    set figures [bench $deck vmea 0.56 vseb 0.44]
    near [figure $figures vre_min_v] 0.44 0.0001 vre_min_v
    near [figure $figures tail_min_ma] 0.44 0.01 tail_min_ma
    near [figure $figures tail_max_ma] 0.56 0.01 tail_max_ma
}

case bench_missing_node {
    set copy build/tests/missing_node.sp
    file mkdir build/tests
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set channel [open $copy w]
    puts -nonewline $channel [string map {xdut.msa xdut.nothere} $text]
    close $channel
    if {![catch {bench $copy} message]} {error "a bench that reads a missing node gave figures"}
    check {[string match "ngspice in *" $message]} "failed for another reason: $message"
}

set deck benches/cml_bias.sp

# the same estimate at 60 ohm (19 mV of droop) gives 3.5 %, just past the 3 % row
case bias_rail_past_limit {
    set shift [figure [bench $deck rout 60] tail_shift_pct]
    check {$shift > 3.0 && $shift < 3.6} "19 mV of droop gave a shift of $shift %"
}

case bias_stiff_rail {
    set figures [bench $deck rout 1m]
    check {[figure $figures tail_shift_pct] < 0.01} "a stiff rail shifted the tail"
}

# 320 uA through 100 ohm lowers VBIAS by 32 mV; over Re = 1 kohm plus re = 50 ohm
# that is 30 uA of a 0.53 mA tail, about 5.8 %
case bias_soft_rail {
    set figures [bench $deck rout 100]
    near [figure $figures tail_shift_pct] 5.8 1.0 "tail_shift_pct with 32 mV of droop"
}

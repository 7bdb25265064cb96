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
    set ::bench_folder build/tests/bench_$label
    return [spice_run $::bench_folder "$name on stand-in cells" tt $lines]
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

set deck benches/cml_dff_di_1_rate.sp

# the stand-in flip-flop with clocked=1 starts its output about 21 ps after the clock
# crossing (qdelay and 1 ps of slave tracking), so at the next crossing the eye is
# 0.6 V (1 - exp(-T/qrise) - exp(-T/qfall)) with T = tbit - 21 ps. With equal time
# constants it falls to half the 0.6 V differential swing at tbit = 21 ps + qrise ln 4,
# which is 10.37 Gb/s for 54.4 ps and 9.62 Gb/s for 59.8 ps, and the search gives the
# 0.25 Gb/s step below that
case bench_rate_past_limit {
    near [figure [bench $deck clocked 1 qrise 54.4p qfall 54.4p] rate_gbps] 10.25 0.001 "rate_gbps, eye closing at 10.37 Gb/s"
}

case bench_rate_short_of_limit {
    near [figure [bench $deck clocked 1 qrise 59.8p qfall 59.8p] rate_gbps] 9.5 0.001 "rate_gbps, eye closing at 9.62 Gb/s"
}

# 54.8 ps leaves the eye 2 mV open at 10.25 Gb/s and 10 mV closed at 10.5 Gb/s, and
# 55.3 ps leaves it 2 mV closed at 10.25 Gb/s
case bench_rate_just_open {
    set figures [bench $deck clocked 1 qrise 54.8p qfall 54.8p]
    near [figure $figures rate_gbps] 10.25 0.001 "rate_gbps, eye just open at 10.25 Gb/s"
    set margin [expr {[figure $figures rate_eye_v] - [figure $figures swing_v]}]
    check {$margin >= 0 && $margin < 0.004} "the eye at 10.25 Gb/s is $margin V past the swing"
}

case bench_rate_just_closed {
    near [figure [bench $deck clocked 1 qrise 55.3p qfall 55.3p] rate_gbps] 10.0 0.001 "rate_gbps, eye just closed at 10.25 Gb/s"
}

# 45 and 65 ps close the eye at 10.36 Gb/s in either order
case bench_rate_slow_fall {
    near [figure [bench $deck clocked 1 qrise 45p qfall 65p] rate_gbps] 10.25 0.001 "rate_gbps, slow fall"
}

case bench_rate_slow_rise {
    near [figure [bench $deck clocked 1 qrise 65p qfall 45p] rate_gbps] 10.25 0.001 "rate_gbps, slow rise"
}

case bench_rate_wrong_data {
    set figures [bench $deck clocked 1 qrise 20p qfall 20p polarity -1]
    near [figure $figures rate_gbps] 0 0 "rate_gbps with inverted data"
    check {[figure $figures rate_eye_v] < -0.5} "inverted data gave an eye of [figure $figures rate_eye_v] V"
}

case bench_rate_stuck_output {
    set figures [bench $deck]
    near [figure $figures swing_v] 0.3 0.001 "swing_v of the rate bench"
    near [figure $figures rate_gbps] 0 0 "rate_gbps with an output that never follows D"
}

# a failed run may still print its rate line, which must never hold a number
proc no_rate_number {} {
    set log [join [spice_lines $::bench_folder/run.log] "\n"]
    foreach {- value} [regexp -all -inline -line {^rate_gbps = (.*)$} $log] {
        if {![string match none* $value]} {error "rate_gbps = $value in $::bench_folder"}
    }
}

# with no swing an output that never moves would show an open eye at every rate
case bench_rate_no_swing {
    if {![catch {bench $deck qfirst 3.3 qsecond 3.3} message]} {error "an output with no swing gave a rate"}
    check {[string match "unparsed figure in *rate_gbps = none, no swing*" $message]} "failed for another reason: $message"
}

proc garbled {deck name from to} {
    set copy build/tests/$name.sp
    file mkdir build/tests
    set channel [open $deck]
    set text [read $channel]
    close $channel
    if {[string first $from $text] < 0} {error "$deck has no '$from'"}
    set channel [open $copy w]
    puts -nonewline $channel [string map [list $from $to] $text]
    close $channel
    return $copy
}

case bench_rate_missing_node {
    set copy [garbled $deck rate_missing_node "let diff = v(q) - v(q_n)" "let diff = v(q) - v(qbar)"]
    if {![catch {bench $copy clocked 1 qrise 54.4p qfall 54.4p} message]} {error "an eye of a missing node gave figures"}
    check {[string match "ngspice in *" $message]} "failed for another reason: $message"
    no_rate_number
}

case bench_rate_short_run {
    set copy [garbled $deck rate_short_run "let stop_time = 136 * bit_time" "let stop_time = 100 * bit_time"]
    if {![catch {bench $copy clocked 1 qrise 54.4p qfall 54.4p} message]} {error "runs that stopped short gave a rate"}
    check {[string match "unparsed figure in *rate_gbps = none*" $message]} "failed for another reason: $message"
    no_rate_number
}

case bench_rate_short_swing_run {
    set copy [garbled $deck rate_short_swing_run "tran 1p 1.6n" "tran 1p 1.2n"]
    if {![catch {bench $copy clocked 1 qrise 54.4p qfall 54.4p} message]} {error "a swing run that stopped short gave figures"}
    check {[string match "ngspice in *" $message]} "failed for another reason: $message"
    no_rate_number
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

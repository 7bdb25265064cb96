# the benches run outside signoff on stand-in cells, with the kit's typical models

source tools/spice.tcl

proc bench {deck args} {
    return [bench_at tt $deck {*}$args]
}

proc bench_at {corner deck args} {
    set name [file rootname [file tail $deck]]
    regsub -all {[^A-Za-z0-9_.-]} [join [list $name $corner {*}$args] _] _ label
    set lines [list \
        ".include [file normalize tests/cases/benches/stub_cml_dff_di_1.sp]" \
        ".include [file normalize tests/cases/benches/stub_cml_bias.sp]"]
    foreach {key value} $args {lappend lines ".param $key=$value"}
    lappend lines {*}[lrange [spice_lines $deck] 1 end]
    set ::bench_folder build/tests/bench_$label
    return [spice_run $::bench_folder "$name on stand-in cells" $corner $lines]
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

# the tail rows take each tail's collector current and the emitters' least height, each
# picked from unequal values in both orders
case bench_tail_order {
    set figures [bench $deck vmea 0.44 vseb 0.56 iqm13 0.44m iqs14 0.56m]
    near [figure $figures vre_min_v] 0.44 0.0001 vre_min_v
    near [figure $figures tail_min_ma] 0.44 0.0001 tail_min_ma
    near [figure $figures tail_max_ma] 0.56 0.0001 tail_max_ma
}

case bench_tail_reversed {
    set figures [bench $deck vmea 0.56 vseb 0.44 iqm13 0.56m iqs14 0.44m]
    near [figure $figures vre_min_v] 0.44 0.0001 vre_min_v
    near [figure $figures tail_min_ma] 0.44 0.0001 tail_min_ma
    near [figure $figures tail_max_ma] 0.56 0.0001 tail_max_ma
}

# the tail current is the collector's, so a stand-in emitter voltage leaves it alone
case bench_tail_not_from_emitter {
    set figures [bench $deck vmea 0.3 vmeb 0.3 vsea 0.3 vseb 0.3]
    near [figure $figures tail_min_ma] 0.5 0.0001 tail_min_ma
    near [figure $figures vre_min_v] 0.3 0.0001 vre_min_v
}

# a tail that the deck can't probe prints none, never a figure from the other three
case bench_tail_missing {
    set copy build/tests/missing_tail.sp
    file mkdir build/tests
    set channel [open $deck]
    set text [read $channel]
    close $channel
    set channel [open $copy w]
    puts -nonewline $channel [string map {@q.xdut.xqs14 @q.xdut.xqs99} $text]
    close $channel
    if {![catch {bench $copy} message]} {error "a bench with a tail it can't probe gave figures"}
    check {[string match "*xqs99*" $message] || [string match "unparsed figure in *tail_min_ma = none*" $message]} "failed for another reason: $message"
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

# the rate search's own count of runs, which the bench prints without " = "
proc search_runs {} {
    set log [join [spice_lines $::bench_folder/run.log] "\n"]
    if {![regexp -line {^search runs: (\d+)$} $log - runs]} {error "no count of search runs in $::bench_folder"}
    return $runs
}

# the search starts at 14.5 Gb/s at tt and 12.25 at ss. On the stand-in flip-flop with
# clocked=1, 29.3 ps leaves the eye 3.0 mV open at 14.5 Gb/s and 6.8 mV closed at 14.75,
# and 29.7 ps leaves it 2.7 mV closed at 14.5 and 7.2 mV open at 14.25
case bench_rate_just_open {
    set figures [bench $deck clocked 1 qrise 29.3p qfall 29.3p]
    near [figure $figures rate_gbps] 14.5 0.001 "rate_gbps, eye just open at 14.5 Gb/s"
    set margin [expr {[figure $figures rate_eye_v] - [figure $figures swing_v]}]
    check {$margin >= 0 && $margin < 0.004} "the eye at 14.5 Gb/s is $margin V past the swing"
    near [search_runs] 2 0 "search runs with the guess right"
}

case bench_rate_just_closed {
    set figures [bench $deck clocked 1 qrise 29.7p qfall 29.7p]
    near [figure $figures rate_gbps] 14.25 0.001 "rate_gbps, eye just closed at 14.5 Gb/s"
    near [search_runs] 2 0 "search runs with the guess one step high"
}

# at ss, 36.6 ps closes the eye between 12.25 and 12.5 Gb/s and 37.8 ps between 12 and
# 12.25, each at least 5.6 mV from the swing
case bench_rate_past_limit {
    set figures [bench_at ss $deck clocked 1 qrise 36.6p qfall 36.6p]
    near [figure $figures rate_gbps] 12.25 0.001 "rate_gbps at ss, eye closing past 12.25 Gb/s"
    near [search_runs] 2 0 "search runs at ss with the guess right"
}

case bench_rate_short_of_limit {
    set figures [bench_at ss $deck clocked 1 qrise 37.8p qfall 37.8p]
    near [figure $figures rate_gbps] 12.0 0.001 "rate_gbps at ss, eye closing short of 12.25 Gb/s"
    near [search_runs] 2 0 "search runs at ss with the guess one step high"
}

# 22 and 37.5 ps close the eye between 14.5 and 14.75 Gb/s in either order
case bench_rate_slow_fall {
    near [figure [bench $deck clocked 1 qrise 22p qfall 37.5p] rate_gbps] 14.5 0.001 "rate_gbps, slow fall"
}

case bench_rate_slow_rise {
    near [figure [bench $deck clocked 1 qrise 37.5p qfall 22p] rate_gbps] 14.5 0.001 "rate_gbps, slow rise"
}

# 28.5 ps closes the eye between 14.75 and 15 Gb/s, above the guess: 14.5, 14.75, 15.25
# and 15. 31.3 ps closes it between 13.75 and 14, below: 14.5, 14.25, 13.75 and 14.
case bench_rate_guess_low {
    near [figure [bench $deck clocked 1 qrise 28.5p qfall 28.5p] rate_gbps] 14.75 0.001 "rate_gbps above the guess"
    near [search_runs] 4 0 "search runs above the guess"
}

case bench_rate_guess_high {
    near [figure [bench $deck clocked 1 qrise 31.3p qfall 31.3p] rate_gbps] 13.75 0.001 "rate_gbps below the guess"
    near [search_runs] 4 0 "search runs below the guess"
}

# a supply with no guess, here 2 mV off the tt supply, gets the bisection between 4 and
# 20, from 12 Gb/s in six runs
case bench_rate_no_guess {
    near [figure [bench $deck clocked 1 qrise 28.5p qfall 28.5p vdd 3.302] rate_gbps] 14.75 0.001 "rate_gbps at 3.302 V"
    near [search_runs] 6 0 "search runs at 3.302 V"
    set log [join [spice_lines $::bench_folder/run.log] "\n"]
    check {[regexp -line {^eye at (\S+) Gb/s} $log - first] && $first == 12} "the search at 3.302 V did not start at 12 Gb/s"
}

# with 10 ps outputs the eye is open up to 20 Gb/s: 14.5, 14.75, 15.25, 16.25, 18.25, 19,
# 19.5 and 19.75
case bench_rate_top {
    near [figure [bench $deck clocked 1 qrise 10p qfall 10p] rate_gbps] 19.75 0.001 "rate_gbps with the eye open at every rate"
    near [search_runs] 8 0 "search runs up to 19.75 Gb/s"
}

# inverted data closes the eye at every rate: 14.5, 14.25, 13.75, 12.75, 10.75, 6.75,
# 5.25, 4.5 and 4.25
case bench_rate_wrong_data {
    set figures [bench $deck clocked 1 qrise 20p qfall 20p polarity -1]
    near [figure $figures rate_gbps] 0 0 "rate_gbps with inverted data"
    check {[figure $figures rate_eye_v] < -0.5} "inverted data gave an eye of [figure $figures rate_eye_v] V"
    near [search_runs] 9 0 "search runs down to 4.25 Gb/s"
}

# at a supply with no guess the search reaches 4.25 Gb/s in six runs instead of nine
case bench_rate_stuck_output {
    set figures [bench $deck vdd 3.2]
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
    if {![catch {bench $copy clocked 1 qrise 29.3p qfall 29.3p} message]} {error "an eye of a missing node gave figures"}
    check {[string match "ngspice in *" $message]} "failed for another reason: $message"
    no_rate_number
}

case bench_rate_short_run {
    set copy [garbled $deck rate_short_run "let stop_time = 136 * bit_time" "let stop_time = 100 * bit_time"]
    if {![catch {bench $copy clocked 1 qrise 29.3p qfall 29.3p} message]} {error "runs that stopped short gave a rate"}
    check {[string match "unparsed figure in *rate_gbps = none*" $message]} "failed for another reason: $message"
    no_rate_number
}

# a search run that ngspice aborts halfway gives no rate, though linearize fills the
# span; the stand-in's abort also prints an error, which fails the run in any case, so
# the deck's own verdict is read from its log
case bench_rate_aborted_run {
    if {![catch {bench $deck clocked 1 qrise 29.3p qfall 29.3p abort_at 5n} message]} {error "an aborted run gave a rate"}
    set log [join [spice_lines $::bench_folder/run.log] "\n"]
    check {[regexp {Timestep too small} $log]} "the stand-in did not abort: $message"
    check {[regexp -line {^rate_gbps = none, a run stopped short} $log]} "the deck did not refuse the aborted run"
    no_rate_number
}

# a search cut to three runs cannot settle a result four runs away
case bench_rate_unsettled {
    set copy [garbled $deck rate_unsettled "repeat 20" "repeat 3"]
    if {![catch {bench $copy clocked 1 qrise 28.5p qfall 28.5p} message]} {error "a search that did not settle gave a rate"}
    check {[string match "unparsed figure in *rate_gbps = none, the search did not settle*" $message]} "failed for another reason: $message"
    no_rate_number
}

case bench_rate_short_swing_run {
    set copy [garbled $deck rate_short_swing_run "tran 1p 0.8n" "tran 1p 0.6n"]
    if {![catch {bench $copy clocked 1 qrise 29.3p qfall 29.3p} message]} {error "a swing run that stopped short gave figures"}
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

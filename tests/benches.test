# the benches run outside signoff on stand-in cells, with the kit's typical models

proc bench {deck args} {
    set name [file rootname [file tail $deck]]
    regsub -all {[^A-Za-z0-9_.-]} [join [list $name {*}$args] _] _ label
    set folder build/tests/bench_$label
    file delete -force $folder
    file mkdir $folder
    file copy $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit

    set channel [open $deck]
    set lines [split [read $channel] "\n"]
    close $channel
    set text [list "$name on stand-in cells" ".param vdd=3.3" \
        ".lib cornerHBT.lib hbt_typ" ".lib cornerRES.lib res_typ" \
        ".include [file normalize tests/cases/benches/stub_cml_dff_di_1.sp]" \
        ".include [file normalize tests/cases/benches/stub_cml_bias.sp]"]
    foreach {key value} $args {lappend text ".param $key=$value"}
    lappend text {*}[lrange $lines 1 end]
    set channel [open $folder/run.sp w]
    puts $channel [join $text "\n"]
    close $channel

    set old [pwd]
    cd $folder
    catch {exec env PDK=ihp-sg13g2 ngspice -b run.sp 2>@1} log
    cd $old
    set channel [open $folder/run.log w]
    puts $channel $log
    close $channel
    if {[regexp -line {^.*[Ee]rror.*$} $log line]} {error "ngspice: $line"}

    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (\S+)$} $log] {
        if {![string is double -strict $value]} {error "unparsed figure: $key = $value"}
        dict set figures $key $value
    }
    return $figures
}

proc figure {figures key} {
    if {![dict exists $figures $key]} {error "no figure $key"}
    return [dict get $figures $key]
}

set deck benches/cml_dff_di_1.sp

case bench_swing {
    near [figure [bench $deck] swing_v] 0.3 0.001 swing_v
}

case bench_vce_first {
    near [figure [bench $deck vckl 1.65] vce_max_v] 1.65 0.001 "vce_max_v, clock follower at 1.65 V"
}

case bench_vce_last {
    near [figure [bench $deck vstb 2.15] vce_max_v] 1.65 0.001 "vce_max_v, last tail at 1.65 V"
}

case bench_tail_order {
    set figures [bench $deck vmea 0.44 vseb 0.56]
    near [figure $figures tail_min_ma] 0.44 0.01 tail_min_ma
    near [figure $figures tail_max_ma] 0.56 0.01 tail_max_ma
}

case bench_tail_reversed {
    set figures [bench $deck vmea 0.56 vseb 0.44]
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
    check {[string match "ngspice:*" $message]} "failed for another reason: $message"
}

set deck benches/cml_bias.sp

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

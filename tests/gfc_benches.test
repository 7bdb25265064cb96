# the gated-feedback benches run outside signoff on stand-in cells, with the kit's typical models

source tools/spice.tcl

proc gfc_bench {corner deck stub args} {
    set name [file rootname [file tail $deck]]
    regsub -all {[^A-Za-z0-9_.-]} [join [list $name [file rootname [file tail $stub]] $corner {*}$args] _] _ label
    set lines [list \
        ".include [file normalize $stub]" \
        ".include [file normalize tests/cases/benches/stub_cml_bias.sp]"]
    foreach {key value} $args {lappend lines ".param $key=$value"}
    lappend lines {*}[lrange [spice_lines $deck] 1 end]
    set ::gfc_folder build/tests/gfc_$label
    return [spice_run $::gfc_folder "$name on stand-in cells" $corner $lines]
}

# every line of the form "key = value" in the last run's log, none included
proc gfc_printed {} {
    set log [join [spice_lines $::gfc_folder/run.log] "\n"]
    set printed [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (.*)$} $log] {dict set printed $key $value}
    return $printed
}

# a copy of a stand-in with one node or instance renamed, so that the bench can't find it
proc gfc_stub_without {stub name} {
    set channel [open $stub]
    set text [read $channel]
    close $channel
    set count [regsub -all -line "(^|\[\\s(,\])${name}(?=\[\\s),\]|\$)" $text "\\1${name}_gone" text]
    if {$count == 0} {error "$stub has no $name"}
    file mkdir build/tests
    set copy build/tests/[file rootname [file tail $stub]]_without_$name.sp
    set channel [open $copy w]
    puts -nonewline $channel $text
    close $channel
    return $copy
}

set gfc_main_figures {swing_v tail_min_ma tail_max_ma vre_min_v vce_max_v vbc_clock_max_v tail_vce_min_v power_mw}

# the run must fail, the figures that read the missing name must print none and the
# others a number
proc gfc_missing {deck stub name nones} {
    if {![catch {gfc_bench tt $deck [gfc_stub_without $stub $name]} message]} {error "a stand-in without $name gave figures"}
    check {[string match "ngspice in *" $message] || [string match "unparsed figure in *" $message]} "failed for another reason: $message"
    set printed [gfc_printed]
    foreach key $::gfc_main_figures {
        if {![dict exists $printed $key]} {error "no $key line without $name"}
        set value [dict get $printed $key]
        if {$key in $nones} {
            check {$value eq "none"} "$key = $value without $name"
        } else {
            check {[string is double -strict $value]} "$key = $value without $name, which it does not read"
        }
    }
}

# the strike bench's line for each case: node, stored value, charge, margins before and after
proc gfc_strikes {} {
    set log [join [spice_lines $::gfc_folder/run.log] "\n"]
    set strikes {}
    foreach {- node stored charge before after} [regexp -all -inline -line {^strike (\w+) holding (\d): (\S+) C, Q margin (\S+) V before, (\S+) V after$} $log] {
        lappend strikes [list $node $stored $charge $before $after]
    }
    if {[llength $strikes] != 16} {error "[llength $strikes] strike lines in $::gfc_folder, expected 16"}
    return $strikes
}

proc gfc_upsets {} {
    set upsets {}
    foreach strike [gfc_strikes] {
        lassign $strike node stored - - after
        if {$after < 0} {lappend upsets "$node $stored"}
    }
    return $upsets
}

# tail currents in mA: the stand-in's own, and one just past each limit
foreach {number tail tail_low tail_high} {1 0.5 0.44 0.56 2 1.0 0.89 1.11} {
    set deck benches/cml_dff_gfc_$number.sp
    set stub tests/cases/benches/stub_cml_dff_gfc_$number.sp

    # the stand-in's levels: Vce 0.9 V across each clock follower, Vbc 0.24 V, tails
    # 0.575 V above their emitters at 0.525 V, and 3 mA from VCC
    case gfc${number}_stand_in {
        set figures [gfc_bench tt $deck $stub]
        near [figure $figures swing_v] 0.3 0.001 swing_v
        near [figure $figures tail_min_ma] $tail 0.0001 tail_min_ma
        near [figure $figures tail_max_ma] $tail 0.0001 tail_max_ma
        near [figure $figures vre_min_v] 0.525 0.0001 vre_min_v
        near [figure $figures vce_max_v] 0.9 0.0001 vce_max_v
        near [figure $figures vbc_clock_max_v] 0.24 0.0001 vbc_clock_max_v
        near [figure $figures tail_vce_min_v] 0.575 0.0001 tail_vce_min_v
        near [figure $figures power_mw] 9.9 0.01 "power_mw, 3 mA at 3.3 V"
    }

    case gfc${number}_swing_past_max {
        near [figure [gfc_bench tt $deck $stub qlow 2.93] swing_v] 0.37 0.001 "swing_v, 0.37 V"
    }

    case gfc${number}_swing_past_min {
        near [figure [gfc_bench tt $deck $stub qlow 3.06] swing_v] 0.24 0.001 "swing_v, 0.24 V"
    }

    # an output that does not follow D rises where it should fall
    case gfc${number}_swing_inverted {
        near [figure [gfc_bench tt $deck $stub polarity -1] swing_v] -0.3 0.001 "swing_v, Q against D"
    }

    case gfc${number}_vce_first {
        near [figure [gfc_bench tt $deck $stub vckb 1.69] vce_max_v] 1.61 0.0001 "vce_max_v, QE1 at 1.61 V"
    }

    case gfc${number}_vce_last {
        near [figure [gfc_bench tt $deck $stub vsf_n 1.69] vce_max_v] 1.61 0.0001 "vce_max_v, QSO4 at 1.61 V"
    }

    case gfc${number}_vbc_first {
        near [figure [gfc_bench tt $deck $stub vmva 1.49] vbc_clock_max_v] 0.41 0.0001 "vbc_clock_max_v, QMKAP at 0.41 V"
    }

    case gfc${number}_vbc_last {
        near [figure [gfc_bench tt $deck $stub vssb 1.49] vbc_clock_max_v] 0.41 0.0001 "vbc_clock_max_v, QSKBH at 0.41 V"
    }

    # the first tail (QMTA) and the last (QSTB) just past each limit, in both orders
    case gfc${number}_tail_order {
        set figures [gfc_bench tt $deck $stub imta ${tail_low}m istb ${tail_high}m vmea 0.49 vseb 0.6 vmta 0.93 vstb 1.2]
        near [figure $figures tail_min_ma] $tail_low 0.0001 tail_min_ma
        near [figure $figures tail_max_ma] $tail_high 0.0001 tail_max_ma
        near [figure $figures vre_min_v] 0.49 0.0001 vre_min_v
        near [figure $figures tail_vce_min_v] 0.44 0.0001 tail_vce_min_v
    }

    case gfc${number}_tail_reversed {
        set figures [gfc_bench tt $deck $stub imta ${tail_high}m istb ${tail_low}m vmea 0.6 vseb 0.49 vmta 1.2 vstb 0.93]
        near [figure $figures tail_min_ma] $tail_low 0.0001 tail_min_ma
        near [figure $figures tail_max_ma] $tail_high 0.0001 tail_max_ma
        near [figure $figures vre_min_v] 0.49 0.0001 vre_min_v
        near [figure $figures tail_vce_min_v] 0.44 0.0001 tail_vce_min_v
    }

    # 2 mA before 0.4 ns and 4 mA after; a bench that takes the last sample or the peak
    # would print 13.2 mW
    case gfc${number}_power_stepped {
        near [figure [gfc_bench tt $deck $stub istep 1m] power_mw] 9.9 0.01 "power_mw, 2 then 4 mA"
    }

    case gfc${number}_power_ss {
        near [figure [gfc_bench ss $deck $stub] power_mw] 9.405 0.01 "power_mw, 3 mA at 3.135 V"
    }

    # with no current of its own the cell draws only the shunt's 3.3 fA
    case gfc${number}_power_no_current {
        near [figure [gfc_bench tt $deck $stub icc 0] power_mw] 0 0.001 "power_mw, no supply current"
    }

    case gfc${number}_power_reversed {
        if {![catch {gfc_bench tt $deck $stub icc -1u} message]} {error "a cell that feeds its supply gave a power"}
        check {[string match "unparsed figure in *power_mw = none*" $message]} "failed for another reason: $message"
    }

    case gfc${number}_missing_clock_follower {
        gfc_missing $deck $stub ckb vce_max_v
    }

    case gfc${number}_missing_clock_base {
        gfc_missing $deck $stub ckc_n vbc_clock_max_v
    }

    case gfc${number}_missing_tail_emitter {
        gfc_missing $deck $stub mea {tail_min_ma tail_max_ma vre_min_v vce_max_v tail_vce_min_v}
    }

    case gfc${number}_missing_tail {
        gfc_missing $deck $stub xqstb {tail_min_ma tail_max_ma vre_min_v}
    }

    set deck benches/cml_dff_gfc_${number}_strike.sp

    case gfc${number}_strike_hold {
        set figures [gfc_bench tt $deck $stub]
        near [figure $figures strike_upsets] 0 0 strike_upsets
        near [figure $figures strike_charge_min_fc] 500 5 strike_charge_min_fc
        near [figure $figures strike_charge_max_fc] 500 5 strike_charge_max_fc
        near [figure $figures strike_margin_min_v] 0.3 0.001 strike_margin_min_v
        foreach strike [gfc_strikes] {
            lassign $strike node stored charge
            near $charge 500e-15 5e-15 "injected charge on $node holding $stored"
        }
    }

    # MA (the first node struck) and SB_N (the last) fall through 100 ohm; each flips the
    # stand-in only while it is the high input of the holding latch, in the first and in
    # the last of the 16 runs
    case gfc${number}_strike_upset_first {
        set figures [gfc_bench tt $deck $stub rma 100]
        near [figure $figures strike_upsets] 1 0 "strike_upsets with MA soft"
        near [figure $figures strike_margin_min_v] -0.3 0.001 "strike_margin_min_v with MA soft"
        set upsets [gfc_upsets]
        check {$upsets eq {{ma 1}}} "upsets with MA soft: $upsets"
    }

    case gfc${number}_strike_upset_last {
        set figures [gfc_bench tt $deck $stub rsb_n 100]
        near [figure $figures strike_upsets] 1 0 "strike_upsets with SB_N soft"
        near [figure $figures strike_margin_min_v] -0.3 0.001 "strike_margin_min_v with SB_N soft"
        set upsets [gfc_upsets]
        check {$upsets eq {{sb_n 0}}} "upsets with SB_N soft: $upsets"
    }

    case gfc${number}_strike_upset_two {
        set figures [gfc_bench tt $deck $stub rma 100 rsb_n 100]
        near [figure $figures strike_upsets] 2 0 "strike_upsets with MA and SB_N soft"
        set upsets [gfc_upsets]
        check {$upsets eq {{ma 1} {sb_n 0}}} "upsets with MA and SB_N soft: $upsets"
    }

    # Q 0.14 V from Q_N before the strike, just short of the 0.15 V that a case needs
    case gfc${number}_strike_weak_hold {
        if {![catch {gfc_bench tt $deck $stub qlow 3.16} message]} {error "a stand-in holding 0.14 V gave strike figures"}
        check {[string match "unparsed figure in *strike_charge_min_fc = none*" $message]} "failed for another reason: $message"
        foreach strike [gfc_strikes] {
            lassign $strike node stored - before
            near $before 0.14 0.001 "margin before the strike on $node holding $stored"
        }
    }

    # a struck name that the cell does not have is a node of the bench's own, left floating.
    # Its measured charge then comes out near 250 fC, which the bench's 1 % check refuses.
    case gfc${number}_strike_missing_node {
        if {![catch {gfc_bench tt $deck [gfc_stub_without $stub sb_n]} message]} {error "a strike on a missing node gave figures"}
        check {[string match "ngspice in *" $message] || [string match "unparsed figure in *strike_* = none*" $message]} "failed for another reason: $message"
        set printed [gfc_printed]
        set upsets none
        if {[dict exists $printed strike_upsets]} {set upsets [dict get $printed strike_upsets]}
        check {$upsets eq "none"} "strike_upsets = $upsets with SB_N missing"
    }
}

set abut_check [list tclsh [file normalize tools/abut_check.tcl]]
set cases tests/cases/abut

source cells/cml_abut/array.tcl

# each junction of the chains, as an unordered pair of facing sides
proc chain_junctions {chains} {
    set seen {}
    foreach chain $chains {
        for {set i 1} {$i < [llength $chain]} {incr i} {
            lassign [lindex $chain [expr {$i - 1}]] left_cell left_orientation
            lassign [lindex $chain $i] right_cell right_orientation
            set facing [list [list $left_cell [expr {$left_orientation eq "R0" ? "r" : "l"}]] \
                [list $right_cell [expr {$right_orientation eq "R0" ? "l" : "r"}]]]
            lappend seen [lsort $facing]
        }
    }
    return [lsort $seen]
}

proc expected_junctions {cells} {
    set all {}
    foreach junction [abut_junctions $cells] {
        lappend all [lsort $junction]
    }
    return [lsort $all]
}

case abut_chains_one_cell {
    set chains [abut_chains {a}]
    check {[chain_junctions $chains] eq [expected_junctions {a}]} "junctions of $chains"
    check {[llength [chain_junctions $chains]] == 3} "a cell alone needs 3 junctions: $chains"
}

case abut_chains_three_cells {
    set chains [abut_chains {a b c}]
    set made [chain_junctions $chains]
    check {$made eq [expected_junctions {a b c}]} "junctions of $chains"
    check {[llength $made] == 21} "three cells need 21 junctions, once each: [llength $made]"
}

case abut_cdl {
    set text [abut_cdl {cml_dff_di_1 cml_bias} {{{cml_dff_di_1 MY} {cml_bias R0}}} cdl]
    check {[regexp {\.subckt cml_abut VCC VSS\nXi0 i0_D i0_D_N i0_CK i0_CK_N i0_Q i0_Q_N VCC VSS i0_VBIAS cml_dff_di_1\nXi1 i1_IREF i1_VBIAS VCC VSS cml_bias\n\.ends$} $text]} "array netlist: $text"
    
}

case abut_cdl_missing_cell {
    check {[catch {abut_cdl {cml_nothing} {{{cml_nothing R0}}} cdl} message]} "an absent CDL passed"
    check {[string match "cannot read*" $message]} $message
}

case abut_supplies_only {
    set out [exec {*}$abut_check $cases/supplies.ext]
    check {[string match "*4 joins between 2 instances*" $out]} $out
}

case abut_signal_short {refuses "a_1/VBIAS to a_0/VBIAS" {*}$abut_check $cases/signal_short.ext}
case abut_vcc_to_vss {refuses "a_0/VCC to a_1/VSS" {*}$abut_check $cases/vcc_to_vss.ext}
case abut_vss_to_vcc {refuses "a_1/VSS to a_0/VCC" {*}$abut_check $cases/vss_to_vcc.ext}
case abut_inner_to_substrate {refuses "a_0/a_10_20# to sub!" {*}$abut_check $cases/inner_to_substrate.ext}
case abut_garbled {refuses "unparsed line" {*}$abut_check $cases/garbled.ext}
case abut_one_cell {refuses "places 1 cells" {*}$abut_check $cases/one_cell.ext}
case abut_no_joins {refuses "joins no two instances" {*}$abut_check $cases/no_joins.ext}
case abut_missing {refuses "cannot read" {*}$abut_check $cases/absent.ext}

# the array as committed, extracted by Magic
case abut_array {
    set out [exec {*}$abut_check --extract cells/cml_abut/cml_abut.mag build/tests/abut/array]
    check {[string match "*every one a supply strap" $out]} $out
}

# a CK wire run out to the edge shorts two instances butted left to left
case abut_array_ck_short {
    set copy build/tests/abut/ck_short
    file delete -force $copy
    file mkdir $copy/build
    file copy cells $copy/cells
    file link -symbolic $copy/build/devices [file normalize build/devices]
    exec patch -s -d $copy -p1 < $cases/ck_at_edge.patch
    set here [pwd]
    cd $copy
    set shorted [catch {exec {*}$abut_check --extract cells/cml_abut/cml_abut.mag ext} out]
    cd $here
    check {$shorted} "the short passed: $out"
    check {[regexp {cml_dff_di_1_\d+/CK to cml_dff_di_1_\d+/CK} $out]} $out
}

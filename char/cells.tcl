# cells that the characteriser knows, and the library's index values

set char_library {
    name zivor_cml
    slews {0.010 0.030 0.080}
    loads {10 30 60}
    fixture {
        "xbias iref vbias vcc 0 cml_bias"
        "iref vcc iref 50u"
        "isink vbias 0 320u"
    }
    fixture_cells {cml_bias}
}

# area from the layout, in um2; pairs are the differential pins as true and complement
set char_cells {
    cml_dff_di_1 {
        kind flop
        area 2050.3
        ports {D D_N CK CK_N Q Q_N VCC VSS VBIAS}
        data {D D_N}
        clock {CK CK_N}
        outputs {Q {Q Q_N} Q_N {Q_N Q}}
    }
}

proc cell_info {cell key} {
    global char_cells
    if {![dict exists $char_cells $cell]} {error "no cell $cell in char/cells.tcl"}
    return [dict get $char_cells $cell $key]
}

proc library_info {key} {
    global char_library
    return [dict get $char_library $key]
}

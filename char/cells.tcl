# libraries and cells that the characteriser knows, and their index values

# corners: name -> model libraries, temperature in C, supply in V and pace,
# how much slower than typical the cells are (the waiting times scale by it);
# a library without them takes the corners of tools/spice.tcl.  job_options
# adds to spice_options in the jobs of a kind: KLU gives the same waveforms as
# the default solver in the flop's delay and leakage runs, and saves a fifth
# at ss, but it cannot go on from a snapshot and fails the operating point of
# two capacitance runs at ss. On the rc netlist of cml_dff_gfc_1 it finds no
# operating point (a singular matrix inside an rppd) unless every node has a
# 1e12 ohm shunt, which is the conductance of ngspice's own gmin
set char_libraries {
    zivor_cml {
        name zivor_cml
        supply VCC
        swing 0.3
        slews {0.010 0.030 0.080}
        loads {10 30 60}
        leakage_unit 1uW
        spice_options "reltol=1e-4 method=gear"
        job_options {delay "klu rshunt=1e12" leakage "klu rshunt=1e12"}
        fixture {
            "xbias iref vbias vcc 0 cml_bias"
            "iref vcc iref 50u"
            "isink vbias 0 320u"
        }
        fixture_cells {cml_bias}
    }
    zivor_cmos {
        name zivor_cmos
        supply VDD
        swing rail
        slews {0.020 0.060 0.180 0.500}
        loads {1 4 15 50}
        leakage_unit 1nW
        spice_options "reltol=1e-3 method=gear"
        fixture {}
        fixture_cells {}
        corners {
            tt {models {{cornerMOSlv.lib mos_tt}} temp 25 vdd 1.2 pace 1.0}
            ss {models {{cornerMOSlv.lib mos_ss}} temp 125 vdd 1.08 pace 1.5}
        }
    }
}
set char_library [dict get $char_libraries zivor_cml]

# area from the layout, in um2, or "lef" for the SIZE of the cell's LEF in
# LEFS (default lef); pairs are the differential pins as true and complement;
# first_stage is the net inside a synchroniser that its constraint runs watch;
# a synchroniser with no data pin has its first stage tied to VDD, and may
# give its own clock_plan, clear_sides and leakage states (see char/sync.tcl)
set char_cells {
    cml_dff_di_1 {
        kind flop
        library zivor_cml
        area 2050.3
        ports {D D_N CK CK_N Q Q_N VCC VSS VBIAS}
        data {D D_N}
        clock {CK CK_N}
        outputs {Q {Q Q_N} Q_N {Q_N Q}}
    }
    cml_dff_gfc_1 {
        kind flop
        library zivor_cml
        area 3846.5
        ports {D D_N CK CK_N Q Q_N VCC VSS VBIAS}
        data {D D_N}
        clock {CK CK_N}
        outputs {Q {Q Q_N} Q_N {Q_N Q}}
    }
    cml_dff_gfc_2 {
        kind flop
        library zivor_cml
        area 5149.3
        ports {D D_N CK CK_N Q Q_N VCC VSS VBIAS}
        data {D D_N}
        clock {CK CK_N}
        outputs {Q {Q Q_N} Q_N {Q_N Q}}
    }
    sync2_rb {
        kind sync
        library zivor_cmos
        area lef
        ports {CLK D RESET_B Q VDD VSS}
        data {D}
        clock {CLK}
        reset {RESET_B}
        outputs {Q {Q}}
        stages 2
        first_stage A_SN
    }
    rstsync_ad {
        kind sync
        library zivor_cmos
        area lef
        ports {CLK RESET_B RST_N VDD VSS}
        data {}
        clock {CLK}
        reset {RESET_B}
        outputs {RST_N {RST_N}}
        stages 2
        first_stage A_SN
        clock_plan {1 - 1 rise_held 1 clock}
        clear_sides {{1 1} {0 1}}
        states {
            {0 1 1 0 0} {1 1 1 0 1} {0 1 1 0 1} {1 1 1 1 1} {0 1 1 1 1} {0 1 0 0 0} {1 1 0 0 0} {1 1 1 0 0}
        }
    }
}

proc cell_info {cell key} {
    global char_cells
    if {![dict exists $char_cells $cell]} {error "no cell $cell in char/cells.tcl"}
    return [dict get $char_cells $cell $key]
}

proc cell_area {cell} {
    set area [cell_info $cell area]
    if {$area ne "lef"} {return $area}
    set folder [expr {[info exists ::env(LEFS)] ? $::env(LEFS) : "lef"}]
    if {[catch {open $folder/$cell.lef} channel]} {error "no LEF $folder/$cell.lef for the area of $cell"}
    set text [read $channel]
    close $channel
    if {![regexp -line {^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;} $text - width height]
            || ![string is double -strict $width] || ![string is double -strict $height]} {
        error "no SIZE in $folder/$cell.lef"
    }
    return [format %.4f [expr {$width * $height}]]
}

proc cell_has {cell key} {
    global char_cells
    return [dict exists $char_cells $cell $key]
}

proc library_info {key} {
    global char_library
    return [dict get $char_library $key]
}

proc library_use {name} {
    global char_libraries char_library
    if {![dict exists $char_libraries $name]} {error "no library $name in char/cells.tcl"}
    set char_library [dict get $char_libraries $name]
}

proc library_cells {} {
    global char_cells
    return [lmap cell [dict keys $char_cells] {
        if {[cell_info $cell library] ne [library_info name]} continue
        set cell
    }]
}

# the corner's model libraries as {file section} pairs, temperature and supply
proc library_corner {corner} {
    global char_library
    if {[dict exists $char_library corners]} {
        if {![dict exists $char_library corners $corner]} {error "no corner $corner"}
        set values [dict get $char_library corners $corner]
        return [list [dict get $values models] [dict get $values temp] [dict get $values vdd]]
    }
    lassign [spice_corner $corner] hbt res temp vdd
    return [list [list [list cornerHBT.lib $hbt] [list cornerRES.lib $res]] $temp $vdd]
}

proc library_pace {corner} {
    global char_library
    if {[dict exists $char_library corners $corner pace]} {return [dict get $char_library corners $corner pace]}
    return 1.0
}

proc library_low {vdd} {
    set swing [library_info swing]
    return [expr {$swing eq "rail" ? 0.0 : $vdd - $swing}]
}

#!/usr/bin/env tclsh
# usage: tclsh tools/constraint_check.tcl LIBERTY NETLIST CORNER CELL
# runs go to build/constraint_check/CORNER, or to CONSTRAINT_RUNS when it is set

source [file join [file dirname [info script]] spice.tcl]
source [file join [file dirname [info script]] .. char liberty_read.tcl]
source [file join [file dirname [info script]] .. char wave.tcl]

# a cell with no data pin has its first stage tied to VDD
set constraint_check(cells) {
    sync2_rb {ports {CLK D RESET_B Q VDD VSS} data D output Q}
    rstsync_ad {ports {CLK RESET_B RST_N VDD VSS} data {} output RST_N}
}
set constraint_check(stage) a_sn

# name, kind, direction, pin, timing type, and the value that the first stage
# takes on the measured clock edge
set constraint_check(tables) {
    {setup rise} setup rise D setup_rising 1
    {setup fall} setup fall D setup_rising 0
    {hold rise} hold rise D hold_rising 0
    {hold fall} hold fall D hold_rising 1
    recovery recovery rise RESET_B recovery_rising 1
    removal removal rise RESET_B removal_rising 1
}

set constraint_check(corners) {
    tt {section mos_tt vdd 1.2 temp 25}
    ss {section mos_ss vdd 1.08 temp 125}
}

# schedule in s
set constraint_check(release) 0.05e-9
set constraint_check(ramp) [expr {0.030e-9 / 0.6}]
set constraint_check(settle) 0.3e-9
set constraint_check(margin) 0.05e-9
set constraint_check(far) 0.6e-9
set constraint_check(window) 0.6e-9

# the characteriser's load, largest time step and solver options for its
# constraint runs
set constraint_check(load) 4f
set constraint_check(step) 5p
set constraint_check(options) "reltol=1e-3 method=gear"

# met by 2 ps, missed by 30 % and at least 3 ps
set constraint_check(extra) 2e-12
set constraint_check(short) 0.3
set constraint_check(least) 3e-12

# working and disturbed as char/sync.tcl defines them: a capture works when
# the first stage crosses 50 % towards its value within 1.1 times its delay
# with the pin moved far away and ends within 10 % of that rail; a removal
# works when the first stage stays below 10 % of the supply from the clock
# edge on
set constraint_check(pushout) 0.10
set constraint_check(settled) 0.10

proc constraint_cell {cell} {
    global constraint_check
    if {![dict exists $constraint_check(cells) $cell]} {error "no cell $cell"}
    set constraint_check(cell) $cell
    dict for {key value} [dict get $constraint_check(cells) $cell] {set constraint_check($key) $value}
}

proc constraint_corner {corner key} {
    global constraint_check
    if {![dict exists $constraint_check(corners) $corner]} {error "no corner $corner"}
    return [dict get $constraint_check(corners) $corner $key]
}

# the ports of the cell's subcircuit, in order
proc constraint_ports {path} {
    global constraint_check
    if {[catch {open $path} channel]} {error "no netlist $path"}
    set text [read $channel]
    close $channel
    regsub -all {\n\+} $text " " text
    if {![regexp -line -nocase "^\\s*\\.subckt\\s+$constraint_check(cell)\\s+(.*)$" $text - ports]} {
        error "no subcircuit $constraint_check(cell) in $path"
    }
    set ports [string toupper [regexp -all -inline {\S+} $ports]]
    if {[lsort $ports] ne [lsort $constraint_check(ports)]} {error "$constraint_check(cell) in $path has ports $ports"}
    return $ports
}

# each table's middle entry, its two transitions and the fastest transition
# of the pin, all in s
proc constraint_tables {path corner} {
    global constraint_check
    set liberty [liberty_read $path]
    set library [lindex [liberty_groups $liberty library] 0 3]

    # a Liberty of another corner would be judged at the wrong supply
    foreach {attribute key} {nom_voltage vdd nom_temperature temp} {
        set value [liberty_attribute $library $attribute]
        if {![string is double -strict $value] || $value != [constraint_corner $corner $key]} {
            error "$path has $attribute $value, the $corner corner [constraint_corner $corner $key]"
        }
    }

    set cell [liberty_group $library cell $constraint_check(cell)]
    set found {}
    foreach {name kind direction pin type value} $constraint_check(tables) {
        if {$pin eq "D" && $constraint_check(data) eq ""} continue
        set table [liberty_table $library [liberty_timing $cell $pin CLK $type] ${direction}_constraint]
        set template [liberty_group $library lu_table_template [dict get $table template]]
        if {[liberty_attribute $template variable_1] ne "related_pin_transition"
                || [liberty_attribute $template variable_2] ne "constrained_pin_transition"} {
            error "$type ${direction}_constraint is not indexed by the clock's and then the pin's transition"
        }
        set rows [dict get $table values]
        set row [expr {[llength $rows] / 2}]
        set column [expr {[llength [lindex $rows $row]] / 2}]
        lappend found [dict create name $name kind $kind value $value \
            limit [expr {[liberty_middle $table] * 1e-9}] \
            clock_slew [expr {[lindex [dict get $table index_1] $row] * 1e-9}] \
            pin_slew [expr {[lindex [dict get $table index_2] $column] * 1e-9}] \
            far_slew [expr {[lindex [dict get $table index_2] 0] * 1e-9}]]
    }
    return $found
}

# the offsets at which the limit is met and missed
proc constraint_offsets {limit} {
    global constraint_check
    return [list [expr {$limit + $constraint_check(extra)}] \
        [expr {$limit - max($constraint_check(short) * abs($limit), $constraint_check(least))}]]
}

# a full-swing ramp that takes slew from 20 to 80 %
proc constraint_ramp {slew} {
    return [expr {$slew / 0.6}]
}

# drives: pin -> {initial {time level ramp}...}, each time the middle of its
# ramp; returns the drives, the clock edge and the pin's change.  The pin
# changes offset before the edge (setup, recovery) or after it (hold, removal)
proc constraint_schedule {kind value offset clock_ramp pin_ramp} {
    global constraint_check
    set ramp $constraint_check(ramp)
    set drives [dict create CLK 0 RESET_B 0]
    if {$constraint_check(data) ne ""} {dict set drives D [expr {$kind eq "setup" && $value ? 0 : 1}]}
    set time $constraint_check(release)
    if {$kind in {setup hold}} {dict lappend drives RESET_B [list $time 1 $ramp]}
    set time [expr {$time + $constraint_check(settle)}]

    # a 0 is captured only by a first stage that holds a 1
    if {!$value} {
        dict lappend drives CLK [list $time 1 $ramp] [list [expr {$time + $constraint_check(settle)}] 0 $ramp]
        set time [expr {$time + 2 * $constraint_check(settle)}]
        if {$kind eq "hold"} {
            dict lappend drives D [list $time 0 $ramp]
            set time [expr {$time + $constraint_check(settle)}]
        }
    }

    set pin [expr {$kind in {setup hold} ? "D" : "RESET_B"}]
    set level [expr {$kind eq "setup" ? $value : $kind eq "hold" ? !$value : 1}]
    if {$kind in {setup recovery}} {
        set edge [expr {$time + max($offset + $pin_ramp / 2.0, $clock_ramp / 2.0) + $constraint_check(margin)}]
        set change [expr {$edge - $offset}]
    } else {
        set edge [expr {$time + max($pin_ramp / 2.0 - $offset, $clock_ramp / 2.0) + $constraint_check(margin)}]
        set change [expr {$edge + $offset}]
    }
    dict lappend drives $pin [list $change $level $pin_ramp]
    dict lappend drives CLK [list $edge 1 $clock_ramp]
    return [list $drives $edge $change]
}

# a run is judged when a capture 10 % late would have shown, and a removal
# not before the reset has risen and a capture could have followed
proc constraint_stop {kind edge change pin_ramp reference} {
    global constraint_check
    set stop [expr {$edge + (1.0 + $constraint_check(pushout)) * $reference + $constraint_check(margin)}]
    if {$kind eq "removal"} {set stop [expr {max($stop, $change + $pin_ramp / 2.0 + $reference)}]}
    return $stop
}

# one ngspice stays up for all the runs of a check, so that the kit's models
# are read once; each run alters the sources and writes its waveform to its
# own folder.  The run goes 10 ps past stop because wrdata rounds its times,
# and stop must lie inside the waveform
proc constraint_simulate {folder title corner netlist ports drives stop} {
    global constraint_check
    set vdd [constraint_corner $corner vdd]
    set session [constraint_session [file dirname $folder] $corner $netlist $ports [dict keys $drives]]
    set lines [list "echo $title"]
    dict for {pin drive} $drives {
        set points [pwl_points $vdd 0.0 [lindex $drive 0] [lrange $drive 1 end] %.12g]
        lappend lines "alter @v[string tolower $pin]\[pwl\] = \[ [join $points] \]"
    }
    file delete -force $folder
    file mkdir $folder
    lappend lines "tran 1p [format %.12g [expr {$stop + 10e-12}]] 0 $constraint_check(step)" \
        "wrdata [file normalize $folder/wave.txt] [join [lmap pin [dict keys $drives] {string cat v([string tolower $pin])}]] v(xdut.$constraint_check(stage))" \
        "destroy all"
    set log [constraint_send $session $lines]
    set channel [open $folder/run.log w]
    puts -nonewline $channel $log
    close $channel
    return [constraint_wave $folder $log]
}

# the session of a runs folder, started on its first run with the pins given
proc constraint_session {runs corner netlist ports pins} {
    global constraint_check constraint_sessions
    if {[info exists constraint_sessions($runs)]} {return $constraint_sessions($runs)}
    set vdd [constraint_corner $corner vdd]
    set nodes [lmap port $ports {expr {$port eq "VSS" ? 0 : [string tolower $port]}}]
    set lines [list "$constraint_check(cell) constraint check at $corner" ".temp [constraint_corner $corner temp]" \
        ".lib cornerMOSlv.lib [constraint_corner $corner section]" ".option seed=1 $constraint_check(options)" \
        ".include [file normalize $netlist]" "vsupply vdd 0 $vdd" "xdut [join $nodes] $constraint_check(cell)" \
        "cload [string tolower $constraint_check(output)] 0 $constraint_check(load)"]
    foreach pin $pins {
        lappend lines "v[string tolower $pin] [string tolower $pin] 0 pwl(0 0)"
    }
    lappend lines .control "set wr_singlescale" "set wr_vecnames" .endc .end

    file mkdir $runs
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $runs/.spiceinit
    set channel [open $runs/session.sp w]
    puts $channel [join $lines "\n"]
    close $channel
    set here [pwd]
    cd $runs
    set failed [catch {open |[list env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 OMP_THREAD_LIMIT=1 ngspice -p session.sp 2>@1] r+} channel]
    cd $here
    if {$failed} {error "ngspice did not start in $runs: $channel"}
    fconfigure $channel -buffering line
    set constraint_sessions($runs) [list $channel $runs]
    constraint_send $constraint_sessions($runs) {}
    return $constraint_sessions($runs)
}

# sends control lines and returns what ngspice printed for them; an error
# fails the check
proc constraint_send {session lines} {
    lassign $session channel runs
    set marker "@@constraint check@@"
    puts $channel [join [list {*}$lines "echo $marker"] "\n"]
    flush $channel
    set log ""
    while {[gets $channel line] >= 0} {
        if {$line eq $marker} {
            if {[regexp -line -nocase {^.*(\merror\M|no such command).*$} $log found]} {
                error "ngspice in $runs: [string trim $found]"
            }
            return $log
        }
        append log $line "\n"
    }
    catch {close $channel}
    error "ngspice in $runs stopped: [string trim [lindex [split [string trim $log] "\n"] end]]"
}

proc constraint_close {} {
    global constraint_sessions
    foreach {runs session} [array get constraint_sessions] {
        catch {puts [lindex $session 0] "quit 0"; flush [lindex $session 0]}
        catch {close [lindex $session 0]}
    }
    array unset constraint_sessions
}

# a transient that gave up part way still writes what it had
proc constraint_wave {folder log} {
    if {[regexp -line {^.*(Timestep too small|aborted).*$} $log line]} {error "ngspice in $folder: [string trim $line]"}
    return [wave_read $folder/wave.txt]
}

# what a run shows: the first stage's delay from the clock's 50 % to its own
# towards value (empty where it does not get there by stop), its highest
# level from the clock edge on, and its level at stop
proc constraint_observe {wave value edge clock_ramp stop vdd} {
    global constraint_check
    set times [wave_column $wave time]
    set stage [wave_column $wave v(xdut.$constraint_check(stage))]
    set start [expr {$edge - $clock_ramp / 2.0}]
    set clock_time [wave_cross $times [wave_column $wave v(clk)] [expr {$vdd / 2.0}] rise $start]
    set delay ""
    if {![catch {wave_cross $times $stage [expr {$vdd / 2.0}] [expr {$value ? "rise" : "fall"}] $clock_time} crossing]
            && $crossing <= $stop} {
        set delay [expr {$crossing - $clock_time}]
    }
    set end [wave_at $times $stage $stop]
    set peak [wave_at $times $stage $start]
    foreach time $times level $stage {
        if {$time > $start && $time < $stop} {set peak [expr {max($peak, $level)}]}
    }
    return [dict create delay $delay peak [expr {max($peak, $end)}] end $end]
}

proc constraint_works {kind value seen reference vdd} {
    global constraint_check
    if {$kind eq "removal"} {return [expr {[dict get $seen peak] < $constraint_check(settled) * $vdd}]}
    set delay [dict get $seen delay]
    if {$delay eq "" || $delay > (1.0 + $constraint_check(pushout)) * $reference} {return 0}
    set end [dict get $seen end]
    return [expr {$value ? $end > (1.0 - $constraint_check(settled)) * $vdd : $end < $constraint_check(settled) * $vdd}]
}

# the first stage's delay with the pin moved far before the edge (setup,
# recovery) or after it (hold); a removal takes the recovery's.  The pin takes
# its fastest transition here, as in the characteriser
proc constraint_reference {runs corner netlist ports kind value clock_slew pin_slew} {
    global constraint_check constraint_references
    if {$kind eq "removal"} {set kind recovery}
    set key $kind/$value/$clock_slew/$pin_slew
    if {[info exists constraint_references($key)]} {return $constraint_references($key)}

    set clock_ramp [constraint_ramp $clock_slew]
    lassign [constraint_schedule $kind $value $constraint_check(far) $clock_ramp [constraint_ramp $pin_slew]] drives edge
    # a run that ends before the stage gets there is repeated four times as long
    foreach window [list $constraint_check(window) [expr {4 * $constraint_check(window)}]] {
        set stop [expr {$edge + $window}]
        set wave [constraint_simulate $runs/far_${kind}_$value "$constraint_check(cell) $kind of $value with the pin far" \
            $corner $netlist $ports $drives $stop]
        set seen [constraint_observe $wave $value $edge $clock_ramp $stop [constraint_corner $corner vdd]]
        if {[dict get $seen delay] ne ""} {
            set constraint_references($key) [dict get $seen delay]
            return [dict get $seen delay]
        }
    }
    error "the first stage did not take $value with the $kind pin far from the clock"
}

proc constraint_ps {time} {
    return [format %.1f [expr {$time * 1e12}]]
}

proc constraint_describe {kind seen works} {
    set delay [dict get $seen delay]
    set text [expr {$delay eq "" ? "none" : "[constraint_ps $delay] ps"}]
    if {$kind eq "removal"} {append text ", peak [format %.3f [dict get $seen peak]] V"}
    return "$text, ends [format %.3f [dict get $seen end]] V, [expr {$works ? "works" : "disturbed"}]"
}

# one table: passes when the cell works with the limit met and is disturbed
# with it missed; returns the verdict and a line of what was seen
proc constraint_table {runs corner netlist ports table} {
    global constraint_check
    dict with table {}
    set vdd [constraint_corner $corner vdd]
    set clock_ramp [constraint_ramp $clock_slew]
    set pin_ramp [constraint_ramp $pin_slew]
    set reference [constraint_reference $runs $corner $netlist $ports $kind $value $clock_slew $far_slew]

    set verdicts {}
    set seen {}
    foreach offset [constraint_offsets $limit] side {met missed} {
        lassign [constraint_schedule $kind $value $offset $clock_ramp $pin_ramp] drives edge change
        set stop [constraint_stop $kind $edge $change $pin_ramp $reference]
        set wave [constraint_simulate $runs/[join $name _]_$side "$constraint_check(cell) $name $side" \
            $corner $netlist $ports $drives $stop]
        set observed [constraint_observe $wave $value $edge $clock_ramp $stop $vdd]
        lappend verdicts [constraint_works $kind $value $observed $reference $vdd]
        lappend seen "$side [constraint_ps $offset] ps: [constraint_describe $kind $observed [lindex $verdicts end]]"
    }
    set passed [expr {$verdicts eq {1 0}}]
    set line [format "%-11s %8s ps  far %6s ps  %s  %s" $name [constraint_ps $limit] [constraint_ps $reference] \
        [join $seen "  "] [expr {$passed ? "pass" : "FAIL"}]]
    return [list $passed $line]
}

proc constraint_run {liberty netlist corner cell} {
    global env constraint_references
    array unset constraint_references
    constraint_cell $cell
    constraint_corner $corner vdd
    set ports [constraint_ports $netlist]
    set tables [constraint_tables $liberty $corner]
    set runs [expr {[info exists env(CONSTRAINT_RUNS)] ? $env(CONSTRAINT_RUNS) : "build/constraint_check/$cell/$corner"}]

    set failed 0
    set crashed [catch {
        foreach table $tables {
            lassign [constraint_table $runs $corner $netlist $ports $table] passed line
            puts $line
            if {!$passed} {incr failed}
        }
    } message options]
    constraint_close
    if {$crashed} {return -options $options $message}
    puts "[expr {[llength $tables] - $failed}] of [llength $tables] tables pass at $corner"
    return [expr {$failed == 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[llength $argv] != 4} {
        puts stderr "usage: tclsh tools/constraint_check.tcl LIBERTY NETLIST CORNER CELL"
        exit 1
    }
    if {[catch {constraint_run {*}$argv} passed]} {
        puts stderr "constraint_check: $passed"
        exit 1
    }
    exit [expr {!$passed}]
}

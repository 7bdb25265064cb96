# ngspice runs for the project's own benches and studies, one folder and one thread each

proc spice_corner {name} {
    switch -- $name {
        tt {return {hbt_typ res_typ 25 3.3}}
        ss {return {hbt_wcs res_wcs 125 3.135}}
        default {error "no corner $name"}
    }
}

# lines: the deck's body without its title; returns a dict of the figures it printed
proc spice_run {folder title corner lines} {
    lassign [spice_corner $corner] hbt res temp vdd
    file delete -force $folder
    set text [list $title ".param vdd=$vdd" ".temp $temp" \
        ".lib cornerHBT.lib $hbt" ".lib cornerRES.lib $res" {*}$lines]
    return [spice_figures [spice_exec $folder [join $text "\n"]] $folder]
}

# writes folder/run.sp and runs it; returns the log, and fails on any ngspice error
proc spice_exec {folder text} {
    file mkdir $folder
    file copy -force $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $folder/.spiceinit
    set channel [open $folder/run.sp w]
    puts $channel $text
    close $channel

    set here [pwd]
    cd $folder
    # OMP_NUM_THREADS alone still leaves ngspice a second, spinning thread
    set failed [catch {exec env PDK=ihp-sg13g2 OMP_NUM_THREADS=1 OMP_THREAD_LIMIT=1 ngspice -b run.sp 2>@1} log]
    cd $here
    set channel [open $folder/run.log w]
    puts $channel $log
    close $channel

    if {[regexp -line -nocase {^.*\merror\M.*$} $log line]} {error "ngspice in $folder: $line"}
    if {$failed} {error "ngspice in $folder exited with an error"}
    return $log
}

proc spice_figures {log where} {
    set figures [dict create]
    foreach {- key value} [regexp -all -inline -line {^(\w+) = (.*)$} $log] {
        # Tcl takes nan and inf for numbers, which a failed measure can print
        if {![regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $value]} {error "unparsed figure in $where: $key = $value"}
        dict set figures $key $value
    }
    return $figures
}

proc spice_lines {path} {
    set channel [open $path]
    set lines [split [read $channel] "\n"]
    close $channel
    return $lines
}

proc figure {figures key} {
    if {![dict exists $figures $key]} {error "no figure $key"}
    return [dict get $figures $key]
}

# a pin's drive: logic value at the start, then {time value ramp} at each change,
# time being the middle of a straight ramp over the full swing
proc pwl_points {high low initial changes {digits %.6g}} {
    set value [expr {$initial ? $high : $low}]
    set points [list 0 $value]
    set last 0
    foreach change [lsort -real -index 0 $changes] {
        lassign $change time next ramp
        set begin [expr {$time - $ramp / 2.0}]
        if {$begin <= $last} {error "drive changes overlap at $time"}
        set next_value [expr {$next ? $high : $low}]
        lappend points [format $digits $begin] $value [format $digits [expr {$time + $ramp / 2.0}]] $next_value
        set last [expr {$time + $ramp / 2.0}]
        set value $next_value
    }
    return $points
}

# number of violations in a report of detailed_route -output_drc
proc drt_violations {path} {
    if {![file exists $path]} {
        error "no router report $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set kinds 0
    set boxes 0
    foreach line [split $text "\n"] {
        if {[string trim $line] eq ""} continue
        if {[regexp {^violation type: \S} $line]} {
            incr kinds
        } elseif {[regexp {^\s+bbox = \([-0-9.]+, [-0-9.]+\) - \([-0-9.]+, [-0-9.]+\) on Layer \S+$} $line]} {
            incr boxes
        } elseif {![regexp {^\s+srcs:} $line]} {
            error "unparsed line in $path: $line"
        }
    }
    if {$kinds != $boxes} {
        error "$path has $kinds violations and $boxes boxes"
    }
    return $kinds
}

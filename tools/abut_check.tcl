#!/usr/bin/env tclsh
# usage: tclsh tools/abut_check.tcl ARRAY.ext
#        tclsh tools/abut_check.tcl --extract ARRAY.mag FOLDER
# Butted CML blocks may join only their supply straps. Magic's extraction of
# the abutment array records each connection between two instances as a merge
# in the array's own .ext, so every such merge must join VCC to VCC or VSS to
# VSS (or the substrate). This stands in for signoff's lvs of the array, which
# errors on the schematics of cells not drawn yet.

proc fail {message} {
    puts stderr "abut_check: $message"
    exit 1
}

proc node_parts {name} {
    set slash [string last / $name]
    if {$slash < 0} {return [list "" $name]}
    return [list [string range $name 0 [expr {$slash - 1}]] [string range $name [expr {$slash + 1}] end]]
}

proc supply {net} {
    if {$net in {VCC VSS}} {return $net}
    if {$net eq "sub!"} {return VSS}
    return ""
}

proc judge {path} {
    if {[catch {open $path} channel]} {fail "cannot read $path"}
    set lines [split [read $channel] "\n"]
    close $channel

    set uses 0
    set joins 0
    set bad {}
    foreach line $lines {
        if {[string match "use *" $line]} {incr uses}
        if {![string match "merge *" $line]} continue
        if {![regexp {^merge "([^"]+)" "([^"]+)"( -?[0-9.]+)*$} $line -> first second]} {
            fail "unparsed line in $path: $line"
        }
        lassign [node_parts $first] first_instance first_net
        lassign [node_parts $second] second_instance second_net
        if {$first_instance eq $second_instance} continue
        incr joins
        set first_supply [supply $first_net]
        if {$first_supply eq "" || $first_supply ne [supply $second_net]} {
            lappend bad "$first to $second"
        }
    }
    if {$uses < 2} {fail "$path places $uses cells, so no junction is judged"}
    if {$joins == 0} {fail "$path joins no two instances, not even by their supplies"}
    if {[llength $bad]} {
        puts "abut_check: [llength $bad] of $joins joins between instances are not supply straps:"
        foreach join $bad {puts "  $join"}
        exit 1
    }
    puts "abut_check: $joins joins between $uses instances, every one a supply strap"
}

if {[lindex $argv 0] eq "--extract"} {
    if {[llength $argv] != 3} {fail "usage: abut_check.tcl --extract ARRAY.mag FOLDER"}
    lassign [lrange $argv 1 end] mag folder
    if {![file exists $mag]} {fail "cannot read $mag"}
    file mkdir $folder
    set cell [file rootname [file tail $mag]]
    set script [file join $folder extract.tcl]
    set channel [open $script w]
    puts $channel "addpath build/devices"
    puts $channel "load [file rootname $mag]"
    puts $channel "extract path [file normalize $folder]"
    puts $channel "extract all"
    puts $channel "quit -noprompt"
    close $channel
    file delete [file join $folder $cell.ext]
    set rcfile $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
    if {[catch {exec magic -dnull -noconsole -rcfile $rcfile $script < /dev/null > [file join $folder magic.log] 2>@1}]} {
        fail "magic failed on $mag, see [file join $folder magic.log]"
    }
    set channel [open [file join $folder magic.log]]
    set log [read $channel]
    close $channel
    if {[regexp -line {^.*(couldn't be read|Failure to read).*$} $log line]} {
        fail "magic read $mag only in part: $line"
    }
    judge [file join $folder $cell.ext]
} elseif {[llength $argv] == 1} {
    judge [lindex $argv 0]
} else {
    fail "usage: abut_check.tcl ARRAY.ext, or --extract ARRAY.mag FOLDER"
}

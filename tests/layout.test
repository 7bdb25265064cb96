# each committed .mag must be what its script writes from a clean device build

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set magic [list magic -dnull -noconsole -rcfile $env(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc]

foreach script [lsort [glob cells/*/layout.tcl]] {
    set cell [file tail [file dirname $script]]
    case layout_$cell {
        set path cells/$cell/$cell.mag
        set committed [slurp $path]
        set stamp [file mtime $path]
        # the script must write the file anew, so a script that stops early fails here
        file delete $path
        catch {exec {*}$magic $script < /dev/null} log
        set built [expr {[file exists $path] ? [slurp $path] : ""}]
        if {$built ne $committed} {
            set channel [open $path w]
            puts -nonewline $channel $committed
            close $channel
            if {$built eq ""} {error "$script wrote no $path: [string range $log end-300 end]"}
            error "$script writes a different $path; run make layout and commit it"
        }
        # an unchanged file keeps its time, so make does not extract and characterise again
        file mtime $path $stamp
    }
}

# a Liberty reader: groups become {group TYPE ARGS BODY}, attributes
# {attribute NAME VALUE} and complex attributes {complex NAME ARGS}

proc liberty_tokens {text} {
    regsub -all {/\*.*?\*/} $text " " text
    regsub -all {\\\n} $text " " text
    set tokens {}
    foreach {- token} [regexp -all -inline {\s*("(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+)} $text] {
        lappend tokens $token
    }
    set rest [regsub -all {\s*("(?:[^"\\]|\\.)*"|[(){}:;,]|[^\s(){}:;,"]+)} $text ""]
    if {[string trim $rest] ne ""} {error "unreadable Liberty text: [string range [string trim $rest] 0 40]"}
    return $tokens
}

proc liberty_unquote {token} {
    if {[string match {"*"} $token]} {return [string range $token 1 end-1]}
    return $token
}

proc liberty_parse {text} {
    set tokens [liberty_tokens $text]
    set position 0
    set body [liberty_statements $tokens position]
    if {$position != [llength $tokens]} {error "unexpected '[lindex $tokens $position]' in Liberty"}
    return $body
}

proc liberty_statements {tokens positionName} {
    upvar $positionName position
    set body {}
    while {$position < [llength $tokens] && [lindex $tokens $position] ne "\}"} {
        set name [lindex $tokens $position]
        set next [lindex $tokens [incr position]]
        if {$next eq ":"} {
            set value [lindex $tokens [incr position]]
            if {[lindex $tokens [incr position]] ne ";"} {error "no ';' after $name : $value"}
            incr position
            lappend body [list attribute $name [liberty_unquote $value]]
        } elseif {$next eq "("} {
            set arguments {}
            while {[set token [lindex $tokens [incr position]]] ne ")"} {
                if {$token eq ""} {error "unclosed arguments of $name"}
                if {$token ne ","} {lappend arguments [liberty_unquote $token]}
            }
            set token [lindex $tokens [incr position]]
            incr position
            if {$token eq "\{"} {
                set inner [liberty_statements $tokens position]
                if {[lindex $tokens $position] ne "\}"} {error "unclosed group $name"}
                incr position
                lappend body [list group $name $arguments $inner]
            } elseif {$token eq ";"} {
                lappend body [list complex $name $arguments]
            } else {
                lappend body [list complex $name $arguments]
                incr position -1
            }
        } else {
            error "unexpected '$next' after $name"
        }
    }
    return $body
}

proc liberty_read {path} {
    if {[catch {open $path} channel]} {error "no Liberty $path"}
    set text [read $channel]
    close $channel
    return [liberty_parse $text]
}

# groups of a type in a body, optionally with these arguments
proc liberty_groups {body type {arguments *}} {
    set found {}
    foreach item $body {
        lassign $item kind name args inner
        if {$kind eq "group" && $name eq $type && [string match $arguments [join $args ,]]} {
            lappend found $item
        }
    }
    return $found
}

proc liberty_group {body type arguments} {
    set found [liberty_groups $body $type $arguments]
    if {[llength $found] != 1} {error "expected one $type ($arguments), found [llength $found]"}
    return [lindex $found 0 3]
}

proc liberty_attribute {body name} {
    foreach item $body {
        lassign $item kind item_name value
        if {$kind eq "attribute" && $item_name eq $name} {return $value}
    }
    error "no attribute $name"
}

# a table's values as rows of numbers
proc liberty_values {body} {
    foreach item $body {
        lassign $item kind name arguments
        if {$kind eq "complex" && $name eq "values"} {
            return [lmap row $arguments {
                lmap value [split $row ,] {
                    set value [string trim $value]
                    if {![string is double -strict $value]} {error "table value '$value' is no number"}
                    set value
                }
            }]
        }
    }
    error "a table has no values"
}

# the timing group of a pin for one related pin and timing type
proc liberty_timing {cell pin related type} {
    foreach timing [liberty_groups [liberty_group $cell pin $pin] timing] {
        set body [lindex $timing 3]
        if {![catch {liberty_attribute $body related_pin} value] && $value eq $related
            && ![catch {liberty_attribute $body timing_type} kind] && $kind eq $type} {
            return $body
        }
    }
    error "no $type timing from $related on pin $pin"
}

# a list attribute such as index_1 as numbers, or nothing where the body has none
proc liberty_index {body name} {
    foreach item $body {
        lassign $item kind item_name arguments
        if {$kind eq "complex" && $item_name eq $name} {
            return [lmap value [split [join $arguments ,] ,] {
                set value [string trim $value]
                if {![string is double -strict $value]} {error "$name value '$value' is no number"}
                set value
            }]
        }
    }
    return {}
}

# one table of a timing or power group, with the indices of its own or of its
# template: {template NAME values ROWS index_1 LIST index_2 LIST}; a table of
# one variable is one row along index_1, with an empty index_2
proc liberty_table {library body name} {
    set found [lsearch -all -inline -index 1 -exact [lsearch -all -inline -index 0 -exact $body group] $name]
    if {[llength $found] != 1} {error "expected one $name table, found [llength $found]"}
    lassign [lindex $found 0] - - arguments inner
    set template [lindex $arguments 0]
    set rows [liberty_values $inner]
    set shape {}
    foreach type {lu_table_template power_lut_template} {
        lappend shape {*}[liberty_groups $library $type $template]
    }
    set indices {}
    foreach key {index_1 index_2} {
        set index [liberty_index $inner $key]
        if {![llength $index] && [llength $shape] == 1} {set index [liberty_index [lindex $shape 0 3] $key]}
        lappend indices $index
    }
    lassign $indices first second
    if {![llength $first]} {error "$name has no index_1"}
    if {![llength $second]} {
        set variables [expr {[llength $shape] == 1 ? [llength [lsearch -all -index 1 -regexp [lindex $shape 0 3] {^variable_}]] : 0}]
        if {$variables != 1 || [llength $rows] != 1} {error "$name has no index_2"}
        if {[llength [lindex $rows 0]] != [llength $first]} {
            error "$name has [llength [lindex $rows 0]] values for [llength $first] index_1 entries"
        }
        return [dict create template $template values $rows index_1 $first index_2 {}]
    }
    foreach row $rows {
        if {[llength $row] != [llength $second]} {error "$name row of [llength $row] values for [llength $second] index_2 entries"}
    }
    if {[llength $rows] != [llength $first]} {error "$name has [llength $rows] rows for [llength $first] index_1 entries"}
    return [dict create template $template values $rows index_1 $first index_2 $second]
}

# the entry in the middle of a table
proc liberty_middle {table} {
    set rows [dict get $table values]
    set row [lindex $rows [expr {[llength $rows] / 2}]]
    return [lindex $row [expr {[llength $row] / 2}]]
}

# the interval of an index that holds a value, and the share of the way across it
proc liberty_bracket {axis value} {
    set last [expr {[llength $axis] - 1}]
    if {$last < 1 || $value < [lindex $axis 0] || $value > [lindex $axis end]} {
        error "$value lies outside the table's index [lindex $axis 0] to [lindex $axis end]"
    }
    for {set index 0} {$index < $last - 1 && $value > [lindex $axis $index+1]} {incr index} {}
    set low [lindex $axis $index]
    set high [lindex $axis $index+1]
    if {!($high > $low)} {error "the table's index does not rise at [lindex $axis $index]"}
    # an index of whole numbers must not divide as integers
    return [list $index [expr {double($value - $low) / ($high - $low)}]]
}

# bilinear inside a two-index table; a point outside it is refused
proc liberty_interpolate {table first second} {
    lassign [liberty_bracket [dict get $table index_1] $first] row across
    lassign [liberty_bracket [dict get $table index_2] $second] column down
    set values [dict get $table values]
    set corners {}
    foreach r [list $row [expr {$row + 1}]] {
        foreach c [list $column [expr {$column + 1}]] {
            set value [lindex $values $r $c]
            if {![string is double -strict $value]} {error "table has no value at row $r, column $c"}
            lappend corners $value
        }
    }
    lassign $corners near_low near_high far_low far_high
    return [expr {(1 - $across) * ((1 - $down) * $near_low + $down * $near_high)
        + $across * ((1 - $down) * $far_low + $down * $far_high)}]
}

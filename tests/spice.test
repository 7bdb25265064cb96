source tools/spice.tcl

proc deck {name corner} {
    return [spice_run build/tests/spice_${name}_$corner $name $corner [lrange [spice_lines tests/cases/spice/$name.sp] 1 end]]
}

# 3 kohm of 4 kohm: 2.475 V at tt (3.3 V) and 2.351 V at ss (3.135 V)
case spice_figure_tt {near [figure [deck divider tt] tap_v] 2.475 0.001 tap_v}
case spice_figure_ss {near [figure [deck divider ss] tap_v] 2.351 0.001 tap_v}
case spice_garbled_figure {
    check {[catch {deck garbled tt} message]} "a figure that is no number was read"
    check {[string match "unparsed figure*" $message]} $message
}
case spice_error {
    check {[catch {deck broken tt} message]} "a deck with an ngspice error gave figures"
    check {[string match "ngspice in *" $message]} $message
}
case spice_no_corner {
    check {[catch {deck divider nokit} message]} "an unknown corner ran"
}
case spice_missing_figure {
    check {[catch {figure [deck divider tt] swing_v} message]} "a figure that was not printed was found"
}
case spice_nan_figure {
    check {[catch {deck not_a_number tt} message]} "a figure of nan was read"
    check {[string match "unparsed figure*" $message]} $message
}

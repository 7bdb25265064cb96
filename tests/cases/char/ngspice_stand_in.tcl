# stands in for ngspice -p: echoes what echo prints, writes no waveform, and
# answers a line holding "broken" with an error and a line holding "crash" by exiting
fconfigure stdout -buffering line
while {[gets stdin line] >= 0} {
    puts "ngspice 1 -> $line"
    if {[string match "echo *" $line]} {puts [string range $line 5 end]}
    if {[string match "*broken*" $line]} {puts "Error: no such vector broken"}
    if {[string match "*crash*" $line]} {exit 1}
    if {[string match "quit*" $line]} {exit 0}
}

#!/usr/bin/env tclsh
# usage: tclsh tools/fault_caught.tcl REPORT.json CHECK ITEM
# Passes when the report of a fault's own run holds ITEM of CHECK as failed.
# It stands in for signoff's faults check on a drc fault: drc names a clean
# cell's item CELL and a failing one's CELL/RULE, so no drc item ever goes
# from pass to fail there.

package require json

proc fail {message} {
    puts stderr "fault_caught: $message"
    exit 1
}

if {[llength $argv] != 3} {fail "usage: fault_caught.tcl REPORT.json CHECK ITEM"}
lassign $argv path check item
if {[catch {open $path} channel]} {fail "cannot read $path"}
set text [read $channel]
close $channel
if {[catch {json::json2dict $text} report]} {fail "unreadable report $path"}
if {![dict exists $report checks $check items]} {fail "no $check check in $path"}

foreach entry [dict get $report checks $check items] {
    if {![dict exists $entry name] || [dict get $entry name] ne $item} continue
    set status [dict get $entry status]
    if {$status ne "fail"} {fail "$check:$item is $status in $path"}
    puts "fault_caught: $check:$item failed in the fault's run: [dict get $entry text]"
    exit 0
}
fail "no item $check:$item in $path"

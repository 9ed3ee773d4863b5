#!/usr/bin/env tclsh
# Own rule check of a layout

set rules {LU.b M1.e M2.e M3.e M4.e M5.e M1.f M2.f M3.f M4.f M5.f TM2.bR}

proc fail {message} {
    puts stderr "check_rules: $message"
    exit 2
}

if {[llength $argv] != 1} {
    fail "usage: tclsh layout/check_rules.tcl GDS"
}
set layout [lindex $argv 0]
if {![file isfile $layout]} {
    fail "layout $layout does not exist"
}
set deck [file join [file dirname [file normalize [info script]]] rules.drc]
set report [file rootname $layout].rules.lyrdb

# Run the deck on one thread
puts "check_rules: running $deck on $layout"
if {[catch {exec klayout -b -r $deck -rd input=$layout -rd report=$report 2>@1} output]} {
    fail "klayout stopped:\n$output"
}

# Read every rule's count, failing on one that is missing
set total 0
foreach rule $rules {
    if {![regexp -line "^rule [string map {. \\.} $rule]: (\\d+) violations\$" $output -> count]} {
        fail "the deck printed no count for rule $rule:\n$output"
    }
    puts "check_rules: $rule $count"
    incr total $count
}
if {![regexp -line {^rules: done$} $output]} {
    fail "the deck did not finish:\n$output"
}
regexp -line {^rules: cell (\S+), N\+ outside NWell (\d+) shapes, substrate ties (\d+)} $output -> cell nplus ties
puts "check_rules: cell $cell, $nplus N+ shapes, $ties substrate ties, report $report"
puts "rule_violations = $total"
exit [expr {$total > 0}]

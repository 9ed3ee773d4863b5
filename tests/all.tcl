#!/usr/bin/env tclsh
# SAGREL script tests

package require tcltest 2.5

set folder [file dirname [file normalize [info script]]]
tcltest::configure -testdir $folder -verbose {body error pass} {*}$argv

# runAllTests runs each file in its own tclsh, prints the totals and
# returns 1 when a test or a whole file failed.
set failed [tcltest::runAllTests]
if {$failed} {
    puts "all.tcl: FAILED"
    exit 1
}
puts "all.tcl: every test passed"
exit 0

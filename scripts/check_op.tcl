#!/usr/bin/env tclsh
# Operating-point fallback count

source [file join [file dirname [info script]] linkmeas.tcl]

# Count the runs whose operating point fell back to a transient one
proc op_fallbacks {path} {
    set text [linkmeas::read_text $path "run log"]
    if {[string trim $text] eq ""} {
        linkmeas::fail "run log $path is empty"
    }
    if {![regexp -line {^Circuit: } $text] && ![regexp {Initial Transient Solution|Doing analysis at TEMP} $text]} {
        linkmeas::fail "run log $path shows no simulation"
    }
    return [regexp -all -line {^Note: Transient op started} $text]
}

proc main {arguments} {
    if {[llength $arguments] == 0} {
        set path [linkmeas::run_file run.log]
    } elseif {[llength $arguments] == 2 && [lindex $arguments 0] eq "--log"} {
        set path [lindex $arguments 1]
    } else {
        linkmeas::fail "usage: tclsh scripts/check_op.tcl \[--log FILE\]"
    }
    set count [op_fallbacks $path]
    puts "check_op: $count transient operating points in $path"
    puts "op_fallbacks = $count"
}

linkmeas::run_main check_op $argv

#!/usr/bin/env tclsh
# Crossings result table

source [file join [file dirname [info script]] linkmeas.tcl]

# Read the rows of one run's values.csv as a list of row, corner, value, unit
proc read_values {path} {
    set text [linkmeas::read_text $path "values file"]
    set lines [split [string trim $text] \n]
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        linkmeas::fail "values file $path does not start with the header row,where,value,unit,netlist"
    }
    set found {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line ,]
        if {[llength $fields] != 5} {
            linkmeas::fail "values file $path line $number has [llength $fields] fields, not 5"
        }
        lassign $fields row corner value unit netlist
        if {$value ne "" && ![string is double -strict $value]} {
            linkmeas::fail "values file $path line $number has a value '$value' that is not a number"
        }
        lappend found $row $corner $value $unit $netlist
    }
    if {[llength $found] == 0} {
        linkmeas::fail "values file $path holds no rows"
    }
    return $found
}

# Read which rows a run's log calls missed or not measured
proc read_misses {path} {
    set text [linkmeas::read_text $path "run log"]
    set misses [dict create]
    foreach line [split $text \n] {
        if {[regexp {^row (\S+), (missed|not measured)} $line -> row status]} {
            dict set misses $row $status
        }
    }
    return $misses
}

# Format a table of rows against corners, reStructuredText
proc table {runs corners} {
    set rows [dict create]
    set units [dict create]
    set netlists [dict create]
    set misses [dict create]
    foreach run $runs {
        foreach {row corner value unit netlist} [read_values [file join $run spec values.csv]] {
            dict set rows $row $corner $value
            dict set units $row $unit
            dict set netlists $netlist 1
        }
        set misses [dict merge $misses [read_misses $run.out]]
    }

    set lines [list ".. list-table::" "   :header-rows: 1" "" "   * - Row"]
    foreach corner $corners {
        lappend lines "     - $corner"
    }
    dict for {row values} $rows {
        set label "$row ([dict get $units $row])"
        if {[dict exists $misses $row]} {
            append label ", [dict get $misses $row] at a crossing"
        }
        lappend lines "   * - $label"
        foreach corner $corners {
            set value [expr {[dict exists $values $corner] ? [dict get $values $corner] : ""}]
            if {$value eq ""} {
                set value "not run"
            } else {
                set value [format %.4g $value]
            }
            lappend lines "     - $value"
        }
    }
    lappend lines "" "Netlists: [join [dict keys $netlists] {, }]"
    return [join $lines \n]
}

proc main {arguments} {
    if {[llength $arguments] < 2} {
        linkmeas::fail "usage: tclsh scripts/crossings_table.tcl CORNERS RUN_FOLDER ..."
    }
    set corners [split [lindex $arguments 0] ,]
    puts [table [lrange $arguments 1 end] $corners]
}

linkmeas::run_main crossings_table $argv

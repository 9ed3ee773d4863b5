# Crossings table tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts crossings_table.tcl]
set cases [file join $root tests cases crossings]

# Run the table script and return its exit code and output
proc table {corners args} {
    global script
    set code [catch {exec [info nameofexecutable] $script $corners {*}$args 2>@1} output]
    return [list $code $output]
}

# Return the cells of one table row after its label
proc cells {output label} {
    set lines [split $output \n]
    set index [lsearch -glob $lines "   \\* - $label*"]
    if {$index < 0} {
        error "no row $label in:\n$output"
    }
    set found {}
    foreach line [lrange $lines $index+1 end] {
        if {![regexp {^     - (.*)$} $line -> cell]} {
            break
        }
        lappend found $cell
    }
    return $found
}

puts "crossings_table.test: reading runs in $cases"

test table-1.1 {values land under their corners} -body {
    lassign [table cold,ff_wcs [file join $cases rx]] code output
    list $code [cells $output rx_current]
} -result {0 {8.3 31.6}}

test table-1.2 {corner order follows the argument} -body {
    lassign [table ff_wcs,cold [file join $cases rx]] code output
    list $code [cells $output rx_current]
} -result {0 {31.6 8.3}}

test table-1.3 {a missed row is marked} -body {
    lassign [table cold,ff_wcs [file join $cases loop] [file join $cases rx]] code output
    list $code [regexp {swing_loop \(mV\), missed at a crossing} $output] [regexp {rx_current \(uA\), } $output]
} -result {0 1 0}

test table-1.4 {a corner without a run says so} -body {
    lassign [table cold,ss_bcs [file join $cases rx]] code output
    list $code [cells $output rx_current]
} -result {0 {8.3 {not run}}}

test table-1.5 {missing run folder fails} -body {
    lassign [table cold [file join $cases absent]] code output
    list $code [regexp {values file .* does not exist} $output]
} -result {1 1}

test table-1.6 {garbled value fails} -body {
    lassign [table cold [file join $cases garbled]] code output
    list $code [regexp {value 'eight' that is not a number} $output]
} -result {1 1}

test table-1.7 {missing arguments fail} -body {
    lassign [table cold] code output
    list $code [regexp {usage} $output]
} -result {1 1}

cleanupTests

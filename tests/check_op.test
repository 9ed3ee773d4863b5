# Operating-point fallback tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts check_op.tcl]
set cases [file join $root tests cases op]

# Run the check on one log and return its exit code and output
proc check {args} {
    global script
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $code $output]
}

proc count {output} {
    if {![regexp -line {^op_fallbacks = (\d+)$} $output -> value]} {
        error "no figure in:\n$output"
    }
    return $value
}

puts "check_op.test: reading logs in $cases"

test op-1.1 {gmin stepping that completes is no fallback} -body {
    lassign [check --log [file join $cases clean.txt]] code output
    list $code [count $output]
} -result {0 0}

test op-1.2 {source stepping that completes is no fallback} -body {
    lassign [check --log [file join $cases source_stepping.txt]] code output
    list $code [count $output]
} -result {0 0}

test op-1.3 {a transient operating point counts one} -body {
    lassign [check --log [file join $cases fallback.txt]] code output
    list $code [count $output]
} -result {0 1}

test op-1.4 {two transient operating points count two} -body {
    lassign [check --log [file join $cases two_fallbacks.txt]] code output
    list $code [count $output]
} -result {0 2}

test op-1.5 {missing log fails} -body {
    lassign [check --log [file join $cases absent.txt]] code output
    list $code [regexp {does not exist} $output]
} -result {1 1}

test op-1.6 {log without a simulation fails} -body {
    lassign [check --log [file join $cases no_simulation.txt]] code output
    list $code [regexp {shows no simulation} $output]
} -result {1 1}

test op-1.9 {empty log fails} -body {
    lassign [check --log [file join [file dirname $cases] empty.txt]] code output
    list $code [regexp {is empty} $output]
} -result {1 1}

test op-1.7 {no log and no SIGNOFF_DIR fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    lassign [check] code output
    array set env $saved
    list $code [regexp {SIGNOFF_DIR is not set} $output]
} -result {1 1}

test op-1.8 {garbled arguments fail} -body {
    lassign [check --file x] code output
    list $code [regexp {usage} $output]
} -result {1 1}

cleanupTests

# Self-test script tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts selftest.tcl]
source $script
set cases [file join $root tests cases selftest]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] selftest-[pid]]
file mkdir $scratch

proc case_text {name} {
    global cases
    set handle [open [file join $cases $name] r]
    set text [read $handle]
    close $handle
    return $text
}

proc outcome {args} {
    if {[catch {{*}$args} message]} {
        return "error: $message"
    }
    return $message
}

# Run the script itself and return its exit code and output
proc run_script {args} {
    global script
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $code $output]
}

proc printed {output name} {
    if {![regexp -line "^$name = (\\d+)$" $output -> value]} {
        error "no $name in:\n$output"
    }
    return $value
}

puts "selftest.test: reading bench logs in $cases"

test selftest-1.1 {a bench log gives its counts} -body {
    set text [case_text good.txt]
    list [selftest::failures $text] [selftest::figure $text checks]
} -result {0 36971}

test selftest-1.2 {listed failures are counted} -body {
    selftest::failures [case_text two_failures.txt]
} -result 2

test selftest-1.3 {a count that disagrees with the listed failures fails} -body {
    outcome selftest::failures [case_text miscounted.txt]
} -result {error: the bench lists 2 failures but prints failures = 1}

test selftest-1.4 {a missing count fails} -body {
    outcome selftest::figure [case_text no_checks.txt] checks
} -result {error: the bench printed no checks}

test selftest-1.5 {a count that is not a whole number fails} -body {
    outcome selftest::figure [case_text garbled.txt] checks
} -result {error: cannot read 'checks = 3.7e4' as a count}

test selftest-1.6 {a repeated count fails} -body {
    outcome selftest::figure [case_text repeated.txt] checks
} -result {error: the bench printed checks 2 times}

test selftest-1.7 {an empty log fails} -body {
    outcome selftest::figure "" failures
} -result {error: the bench printed no failures}

test selftest-2.1 {a dead link gives failures from the bench} -body {
    lassign [run_script --model [file join $cases dead_link.sv] --out [file join $scratch dead]] code output
    list $code [expr {[printed $output failures] > 0}] [expr {[printed $output checks] >= 1000}] \
        [printed $output reset_unknowns]
} -result {0 1 1 0}

test selftest-2.2 {a model that does not compile fails} -body {
    lassign [run_script --model [file join $cases broken_model.sv] --out [file join $scratch broken]] code output
    list $code [regexp {compiling selftest failed} $output] [regexp -line {^failures = } $output]
} -result {1 1 0}

test selftest-2.3 {a missing model fails} -body {
    lassign [run_script --model [file join $cases absent.sv] --out [file join $scratch absent]] code output
    list $code [regexp {absent.sv does not exist} $output]
} -result {1 1}

test selftest-2.4 {garbled arguments fail} -body {
    lassign [run_script --model] code output
    list $code [regexp {usage} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests

# Flow report tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root flow run_flow.tcl]
set cases [file join $root tests cases flow]

proc case_text {name} {
    global cases
    return [linkmeas::read_text [file join $cases $name] "case"]
}

# Run a report procedure and return its error message, or the result
# when it passes
proc outcome {args} {
    if {[catch {{*}$args} message]} {
        return "error: $message"
    }
    return $message
}

proc corner {period setup hold derate} {
    return [dict create period $period setup $setup hold $hold derate $derate]
}

puts "flow.test: reading reports in $cases"

test flow-1.1 {a timing report gives its figures} -body {
    set figures [flow::corner_figures [case_text timing_slow.txt]]
    list [dict get $figures period] [format %.4f [dict get $figures setup]] \
        [format %.4f [dict get $figures hold]] [format %.3f [dict get $figures derate]]
} -result {5.0 0.1884 0.2699 5.000}

test flow-1.2 {a missing figure fails} -body {
    outcome flow::corner_figures [case_text timing_no_hold.txt]
} -match glob -result {error: no hold_slack in the timing report}

test flow-1.3 {a repeated figure fails} -body {
    outcome flow::figure "setup_slack = 0.1\nsetup_slack = 0.2\n" setup_slack
} -result {error: setup_slack appears 2 times in the timing report}

test flow-1.4 {a figure that is not a number fails} -body {
    outcome flow::figure "setup_slack = 0.1ns\n" setup_slack
} -result {error: cannot read setup_slack '0.1ns' as a finite number}

test flow-1.5 {a slack of nan fails} -body {
    outcome flow::corner_figures [case_text timing_nan.txt]
} -result {error: cannot read hold_slack '-nan' as a finite number}

test flow-1.6 {a slack with nothing timed fails} -body {
    outcome flow::corner_figures [case_text timing_untimed.txt]
} -result {error: setup_slack 1e+30 means that no path was timed}

test flow-1.7 {a report without paths fails} -body {
    outcome flow::corner_figures [case_text timing_no_paths.txt]
} -result {error: the timing report finds no path}

test flow-1.8 {a warning in the timing run fails} -body {
    outcome flow::corner_figures [case_text timing_warning.txt]
} -match glob -result {error: the timing run reports '\[WARNING STA-0163\]*}

test flow-1.9 {an empty report fails} -body {
    outcome flow::corner_figures [case_text ../empty.txt]
} -result {error: no paths in the timing report}

test flow-1.10 {a negative slack reads with its sign} -body {
    format %.3f [flow::slack "setup_slack = -0.042\n" setup_slack]
} -result {-0.042}

test flow-1.11 {a report timed without derate reads 0} -body {
    format %.3f [dict get [flow::corner_figures [case_text timing_no_derate.txt]] derate]
} -result {0.000}

test flow-2.1 {a derate of 5% reads 5} -body {
    format %.3f [flow::derate 2.0 1.0 2.1 0.95]
} -result {5.000}

test flow-2.2 {a derate of 2.5% reads 2.5} -body {
    format %.3f [flow::derate 2.0 1.0 2.05 0.975]
} -result {2.500}

test flow-2.3 {no derate reads 0} -body {
    format %.3f [flow::derate 2.0 1.0 2.0 1.0]
} -result {0.000}

test flow-2.4 {a smaller late derate stands} -body {
    format %.3f [flow::derate 2.0 1.0 2.04 0.95]
} -result {2.000}

test flow-2.5 {a smaller early derate stands} -body {
    format %.3f [flow::derate 2.0 1.0 2.1 0.98]
} -result {2.000}

test flow-2.6 {early and late swapped read negative} -body {
    format %.3f [flow::derate 2.0 1.0 1.9 1.05]
} -result {-5.000}

test flow-2.7 {a path without arrival fails} -body {
    outcome flow::derate 0.0 1.0 0.0 0.95
} -result {error: the derate path has no positive arrival}

test flow-3.1 {the summary takes the smaller derate, slow first} -body {
    set result [flow::summary [dict create slow [corner 5.0 0.2 0.3 5.0] fast [corner 5.0 0.6 0.1 4.0]] 0]
    dict get $result derate_pct
} -result {4.000}

test flow-3.2 {the summary takes the smaller derate, fast first} -body {
    set result [flow::summary [dict create slow [corner 5.0 0.2 0.3 4.0] fast [corner 5.0 0.6 0.1 5.0]] 0]
    dict get $result derate_pct
} -result {4.000}

test flow-3.3 {the summary keeps each corner's slack} -body {
    set result [flow::summary [dict create slow [corner 5.0 0.2 0.3 5.0] fast [corner 5.0 -0.6 0.1 5.0]] 2]
    list [dict get $result period_ns] [dict get $result setup_slack_slow_ns] [dict get $result hold_slack_slow_ns] \
        [dict get $result setup_slack_fast_ns] [dict get $result hold_slack_fast_ns] [dict get $result route_violations]
} -result {5.000 0.2000 0.3000 -0.6000 0.1000 2}

test flow-3.4 {corners timed at different periods fail} -body {
    outcome flow::summary [dict create slow [corner 5.0 0.2 0.3 5.0] fast [corner 10.0 0.6 0.1 5.0]] 0
} -result {error: the corners were timed at different periods: 5.0 10.0}

test flow-4.1 {a clean route counts 0} -body {
    flow::route_violations [file join $root tests cases empty.txt] [file join $cases route_zero.txt]
} -result 0

test flow-4.2 {three violations count 3} -body {
    flow::route_violations [file join $cases drc_three.rpt] [file join $cases route_three.txt]
} -result 3

test flow-4.3 {a report and log that disagree fail} -body {
    outcome flow::route_violations [file join $cases drc_three.rpt] [file join $cases route_zero.txt]
} -match glob -result {error: detailed-route log * ends with 0 violations, the report lists 3}

test flow-4.4 {a missing report fails} -body {
    outcome flow::route_violations [file join $cases absent.rpt] [file join $cases route_zero.txt]
} -match glob -result {error: detailed-route report * does not exist}

test flow-4.5 {a log without a count fails} -body {
    outcome flow::route_violations [file join $root tests cases empty.txt] [file join $cases route_no_count.txt]
} -match glob -result {error: detailed-route log * gives no violation count}

test flow-4.6 {a garbled report fails} -body {
    outcome flow::route_violations [file join $cases drc_garbled.rpt] [file join $cases route_zero.txt]
} -match glob -result {error: detailed-route report * lists no violation type}

test flow-5.1 {the constraints carry the period, the derate and the rx_data delay} -body {
    set sdc [flow::sdc_text]
    list [regexp -line {^set clk_period 5.0$} $sdc] \
        [regexp -line {^set_timing_derate -late 1.05$} $sdc] \
        [regexp -line {^set_timing_derate -early 0.95$} $sdc] \
        [regexp -line {^set_input_delay 2.0 -clock clk \[get_ports rx_data\]$} $sdc]
} -result {1 1 1 1}

test flow-5.2 {arguments fail} -body {
    outcome flow::main {--corner slow}
} -result {error: usage: tclsh flow/run_flow.tcl}

cleanupTests

# Own rule deck tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set check [file join $root layout check_rules.tcl]
set folder [file join $root build rules_cases]
file mkdir $folder

# Write the small layouts
puts "rules.test: writing test layouts in $folder"
exec klayout -b -r [file join $root tests cases rule_layouts.rb] -rd out=$folder

# Run the check and return its exit code and output
proc check {name} {
    global check folder
    set code [catch {exec [info nameofexecutable] $check [file join $folder $name.gds] 2>@1} output]
    if {$code} {
        set code [lindex $::errorCode 2]
    }
    return [list $code $output]
}

# List the rules with violations
proc flagged {output} {
    set found {}
    foreach {line rule count} [regexp -all -inline -line {^check_rules: (\S+) (\d+)$} $output] {
        if {$count > 0} {
            lappend found $rule
        }
    }
    return $found
}

test rules-1.1 {clean layout passes} -body {
    lassign [check clean] code output
    list $code [flagged $output] [regexp -line {^rule_violations = 0$} $output]
} -result {0 {} 1}

test rules-1.2 {N+ area 30 um from its tie is flagged} -body {
    lassign [check lu_b_far] code output
    list $code [flagged $output]
} -result {1 LU.b}

test rules-1.3 {far end of a long N+ strip is flagged} -body {
    lassign [check lu_b_part] code output
    list $code [flagged $output]
} -result {1 LU.b}

test rules-1.4 {0.2 um beside a wide Metal1 line is flagged} -body {
    lassign [check m1_e] code output
    list $code [flagged $output]
} -result {1 M1.e}

test rules-1.5 {0.22 um beside a wide Metal3 line is flagged} -body {
    lassign [check m3_e] code output
    list $code [flagged $output]
} -result {1 M3.e}

test rules-1.6 {0.5 um beside a 12 um Metal4 plate is flagged} -body {
    lassign [check m4_f] code output
    list $code [flagged $output]
} -result {1 M4.f}

test rules-1.7 {4 um beside a 6 um TopMetal2 line is flagged} -body {
    lassign [check tm2_br] code output
    list $code [flagged $output]
} -result {1 TM2.bR}

test rules-1.8 {layout with nothing drawn fails} -body {
    lassign [check empty] code output
    list $code [regexp {holds no Activ and no metal} $output]
} -result {2 1}

test rules-1.9 {missing layout fails} -body {
    lassign [check absent] code output
    list $code [regexp {does not exist} $output]
} -result {2 1}

test rules-1.10 {garbled layout fails} -body {
    set path [file join $folder garbled.gds]
    set handle [open $path w]
    puts $handle "not a layout"
    close $handle
    lassign [check garbled] code output
    list $code [regexp {klayout stopped} $output]
} -result {2 1}

cleanupTests

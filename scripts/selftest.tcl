#!/usr/bin/env tclsh
# Self-test benches in Icarus

namespace eval selftest {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {
        selftest benches/sagrel_bist_tb.sv {failures checks}
        reset benches/sagrel_bist_reset_tb.sv {reset_unknowns}
    }
}

source [file join $selftest::root scripts linkmeas.tcl]

proc selftest::fail {message} {
    return -code error -errorcode {SELFTEST} $message
}

# Read one figure printed as "name = N" by a bench. It must appear exactly
# once and be a whole count.
proc selftest::figure {text name} {
    set lines [regexp -all -inline -line "^$name = .*$" $text]
    if {[llength $lines] == 0} {
        fail "the bench printed no $name"
    }
    if {[llength $lines] > 1} {
        fail "the bench printed $name [llength $lines] times"
    }
    if {![regexp "^$name = (\\d+)\\s*$" [lindex $lines 0] -> value]} {
        fail "cannot read '[string trim [lindex $lines 0]]' as a count"
    }
    return [scan $value %d]
}

# Read the failure count, which must agree with the failures listed
proc selftest::failures {text} {
    set count [figure $text failures]
    set listed [regexp -all -line {^selftest: FAIL } $text]
    if {$listed != $count} {
        fail "the bench lists $listed failures but prints failures = $count"
    }
    return $count
}

# Find a tool on the path
proc selftest::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        fail "$name is not installed"
    }
    return [lindex $path 0]
}

# Compile one bench with the logic and the model, then run it and return
# its log
proc selftest::run_bench {folder name bench model} {
    variable root
    set sources [list [file join $root rtl sagrel_bist.sv] $model [file join $root $bench]]
    foreach source $sources {
        if {![file isfile $source]} {
            fail "source $source does not exist"
        }
    }

    set image [file join $folder $name.vvp]
    set log [file join $folder $name.log]
    file delete -force $image $log

    puts "selftest: compiling $name"
    if {[catch {exec [tool iverilog] -g2012 -o $image {*}$sources 2>@1} output]} {
        fail "compiling $name failed:\n$output"
    }

    puts "selftest: running $name"
    if {[catch {exec [tool vvp] -n $image > $log 2>@1} output]} {
        fail "running $name failed, see $log"
    }
    return [linkmeas::read_text $log "testbench log"]
}

proc selftest::main {arguments} {
    variable root
    variable benches

    set model [file join $root model sagrel_link_model.sv]
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder $::env(SIGNOFF_DIR)
    } else {
        set folder [file join $root build selftest]
    }
    set usage "usage: tclsh scripts/selftest.tcl \[--model FILE\] \[--out FOLDER\]"
    if {[llength $arguments] % 2} {
        fail $usage
    }
    foreach {option value} $arguments {
        switch -- $option {
            --model {set model [file normalize $value]}
            --out {set folder [file normalize $value]}
            default {fail $usage}
        }
    }
    file mkdir $folder

    # Run both benches before printing, so no figure stands alone
    set results {}
    foreach {name bench names} $benches {
        set text [run_bench $folder $name $bench $model]
        foreach figure $names {
            if {$figure eq "failures"} {
                dict set results $figure [failures $text]
            } else {
                dict set results $figure [figure $text $figure]
            }
        }
    }
    dict for {figure value} $results {
        puts "$figure = $value"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {selftest::main $argv} message options]} {
        if {[dict get $options -errorcode] ni {SELFTEST LINKMEAS}} {
            set message [dict get $options -errorinfo]
        }
        puts stderr "selftest: $message"
        exit 1
    }
}

# Receiver start-up measurement tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts linkmeas.tcl]
set script [file join $root scripts measure_startup.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_startup-[pid]]
file mkdir $scratch

# Interpolate a PWL point list, holding its end values
proc pwl_at {points time} {
    set times {}
    set values {}
    foreach {t v} $points {
        lappend times $t
        lappend values $v
    }
    set index [lsearch -bisect -real -sorted $times $time]
    if {$index < 0} {
        return [lindex $values 0]
    }
    if {$index >= [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Write PWL signals as a wrdata file sampled at every breakpoint
proc write_wave {path signals} {
    set times {}
    dict for {name points} $signals {
        foreach {time value} $points {
            lappend times $time
        }
    }
    set out [open $path w]
    puts $out " time [dict keys $signals]"
    foreach time [lsort -real -unique $times] {
        set row [format " %.12e" $time]
        dict for {name points} $signals {
            append row [format " %.9e" [pwl_at $points $time]]
        }
        puts $out $row
    }
    close $out
    return $path
}

# Build a four-case start-up record at 1.2 V over 600 ns. Order a ramps
# vdd_rx over 10 to 20 ns and vdd_tx over 110 to 120 ns, order b the
# reverse, so the later supply reaches 90% at 119 ns in every case. Each
# case gives its rxout and receiver current as PWL lists.
proc startup_wave {name shapes {drop {}}} {
    global scratch
    set early {0 0 10e-9 0 20e-9 1.2 600e-9 1.2}
    set late {0 0 110e-9 0 120e-9 1.2 600e-9 1.2}
    set signals [dict create vdd {0 1.2 600e-9 1.2}]
    foreach case {a0 a1 b0 b1} {
        if {[string index $case 0] eq "a"} {
            dict set signals rx_$case $early
            dict set signals tx_$case $late
        } else {
            dict set signals rx_$case $late
            dict set signals tx_$case $early
        }
        lassign [dict get $shapes $case] output current
        dict set signals out_$case [concat $output 600e-9 [lindex $output end]]
        dict set signals irx_$case [concat $current 600e-9 [lindex $current end]]
    }
    foreach column $drop {
        dict unset signals $column
    }
    return [write_wave [file join $scratch $name.txt] $signals]
}

# Shapes that settle early: rxout right from 125 ns, 20 uA from 125 ns
proc settled {data {current 20e-6}} {
    set high [expr {$data ? 1.2 : 0}]
    set low [expr {$data ? 0 : 1.2}]
    return [list [list 0 0 120e-9 $low 125e-9 $high] [list 0 0 120e-9 0 125e-9 $current]]
}

proc measure {wave} {
    global script
    set code [catch {exec [info nameofexecutable] $script --wave $wave 2>@1} output]
    return [list $code $output]
}

proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in:\n$output"
    }
    return $value
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

puts "measure_startup.test: writing synthetic records in $scratch"

# known answers
test settle-1.1 {rxout that turns right late sets the time} -body {
    # rxout of case a1 crosses 0.9 vdd at 199 ns, 80 ns after 119 ns
    set shapes [dict create a0 [settled 0] a1 [list {0 0 190e-9 0 200e-9 1.2} {0 0 125e-9 20e-6}] \
        b0 [settled 0] b1 [settled 1]]
    lassign [measure [startup_wave rxout_late $shapes]] code output
    list $code [near [figure $output settle_ns] 80 0.01]
} -result {0 1}

test settle-1.2 {receiver current that settles late sets the time} -body {
    # 30 uA falls to 20 uA over 240 to 250 ns and leaves 22 uA at 248 ns
    set shapes [dict create a0 [settled 0] a1 [settled 1] b0 [settled 0] \
        b1 [list {0 0 120e-9 0 125e-9 1.2} {0 0 125e-9 30e-6 240e-9 30e-6 250e-9 20e-6}]]
    lassign [measure [startup_wave current_late $shapes]] code output
    list $code [near [figure $output settle_ns] 129 0.01]
} -result {0 1}

test settle-1.3 {worst case in order a is picked} -body {
    set shapes [dict create a0 [list {0 1.2 300e-9 1.2 310e-9 0} {0 0 125e-9 20e-6}] \
        a1 [settled 1] b0 [settled 0] b1 [list {0 0 250e-9 0 260e-9 1.2} {0 0 125e-9 20e-6}]]
    lassign [measure [startup_wave worst_a $shapes]] code output
    # rxout of a0 falls through 0.1 vdd at 309 ns
    list $code [near [figure $output settle_ns] 190 0.01]
} -result {0 1}

test settle-1.4 {worst case in order b is picked} -body {
    set shapes [dict create a0 [list {0 1.2 250e-9 1.2 260e-9 0} {0 0 125e-9 20e-6}] \
        a1 [settled 1] b0 [settled 0] b1 [list {0 0 300e-9 0 310e-9 1.2} {0 0 125e-9 20e-6}]]
    lassign [measure [startup_wave worst_b $shapes]] code output
    list $code [near [figure $output settle_ns] 190 0.01]
} -result {0 1}

test settle-1.5 {a case right before the later supply is up counts zero} -body {
    set shapes [dict create a0 {{0 0} {0 0 20e-9 20e-6}} a1 [settled 1] b0 [settled 0] b1 [settled 1]]
    set result [linkmeas::startup [linkmeas::read_wave [startup_wave early $shapes]] {a0 0 a1 1 b0 0 b1 1}]
    list [dict get $result a0 settle_ns] [near [dict get $result a1 settle_ns] 5.5 0.01]
} -result {0.0 1}

test current-2.1 {settled receiver current, largest in order a} -body {
    set shapes [dict create a0 [settled 0 25e-6] a1 [settled 1 21e-6] b0 [settled 0 22e-6] b1 [settled 1 20e-6]]
    lassign [measure [startup_wave current_a $shapes]] code output
    list $code [near [figure $output rx_current_ua] 25 0.001]
} -result {0 1}

test current-2.2 {settled receiver current, largest in order b} -body {
    set shapes [dict create a0 [settled 0 20e-6] a1 [settled 1 21e-6] b0 [settled 0 22e-6] b1 [settled 1 25e-6]]
    lassign [measure [startup_wave current_b $shapes]] code output
    list $code [near [figure $output rx_current_ua] 25 0.001]
} -result {0 1}

# failures
test fail-3.1 {rxout wrong at the end fails} -body {
    set shapes [dict create a0 [settled 0] a1 [settled 1] b0 [settled 1] b1 [settled 1]]
    lassign [measure [startup_wave wrong_end $shapes]] code output
    list $code [regexp {rxout of case b0 ends at 1.2 V} $output]
} -result {1 1}

test fail-3.2 {receiver current still moving at the end fails} -body {
    set shapes [dict create a0 [settled 0] a1 [settled 1] b0 [settled 0] \
        b1 [list {0 0 120e-9 1.2} {0 0 125e-9 20e-6 560e-9 20e-6 600e-9 30e-6}]]
    lassign [measure [startup_wave moving $shapes]] code output
    list $code [regexp {case b1 still moves} $output]
} -result {1 1}

test fail-3.3 {dead receiver fails} -body {
    set shapes [dict create a0 [settled 0] a1 [settled 1 0] b0 [settled 0] b1 [settled 1]]
    lassign [measure [startup_wave dead $shapes]] code output
    list $code [regexp {case a1 draws no current} $output]
} -result {1 1}

test fail-3.4 {missing current column fails} -body {
    set shapes [dict create a0 [settled 0] a1 [settled 1] b0 [settled 0] b1 [settled 1]]
    lassign [measure [startup_wave no_current $shapes irx_b1]] code output
    list $code [regexp {has no column irx_b1} $output]
} -result {1 1}

test fail-3.5 {supply that never reaches 90% fails} -body {
    set shapes [dict create a0 [settled 0] a1 [settled 1] b0 [settled 0] b1 [settled 1]]
    set wave [startup_wave low_supply $shapes tx_a0]
    set handle [open $wave r]
    set text [read $handle]
    close $handle
    set out [open $wave w]
    puts -nonewline $out [string map {" time " " time tx_a0 "} [lindex [split $text \n] 0]]
    foreach line [lrange [split $text \n] 1 end] {
        if {$line ne ""} {
            puts -nonewline $out "\n[lindex $line 0] 1.0 [lrange $line 1 end]"
        }
    }
    close $out
    lassign [measure $wave] code output
    list $code [regexp {vdd_tx of case a0 never reaches} $output]
} -result {1 1}

test fail-3.6 {missing wave file fails} -body {
    lassign [measure [file join $scratch absent.txt]] code output
    list $code [regexp {does not exist} $output]
} -result {1 1}

test fail-3.7 {empty wave file fails} -body {
    lassign [measure [file join $cases empty.txt]] code output
    list $code [regexp {is empty} $output]
} -result {1 1}

test fail-3.8 {non-numeric field fails} -body {
    lassign [measure [file join $cases garbled.txt]] code output
    list $code [regexp {not a number} $output]
} -result {1 1}

test fail-3.9 {unknown argument fails} -body {
    set code [catch {exec [info nameofexecutable] $script --cases a0 2>@1} output]
    list $code [regexp {usage} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests

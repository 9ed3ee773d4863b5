#!/usr/bin/env tclsh
# PRBS7 link measurement

source [file join [file dirname [info script]] linkmeas.tcl]

proc usage {} {
    return "usage: tclsh scripts/measure_link.tcl --period T --warmup N --bits FILE \[--wave FILE\] \[--stages yes\]"
}

# Read the options into a dict
proc options {arguments} {
    set given [dict create]
    foreach {name value} $arguments {
        if {$name ni {--period --warmup --bits --wave --stages}} {
            linkmeas::fail "unknown option '$name'\n[usage]"
        }
        if {$value eq ""} {
            linkmeas::fail "option $name needs a value\n[usage]"
        }
        dict set given $name $value
    }
    foreach name {--period --warmup --bits} {
        if {![dict exists $given $name]} {
            linkmeas::fail "option $name is missing\n[usage]"
        }
    }
    if {![string is integer -strict [dict get $given --warmup]]} {
        linkmeas::fail "--warmup '[dict get $given --warmup]' is not a whole number"
    }
    if {[dict exists $given --stages] && [dict get $given --stages] ni {yes no}} {
        linkmeas::fail "--stages '[dict get $given --stages]' is neither yes nor no"
    }
    if {![dict exists $given --wave]} {
        dict set given --wave [linkmeas::run_file link.txt]
    }
    return $given
}

proc main {arguments} {
    set given [options $arguments]
    set period [linkmeas::seconds [dict get $given --period]]
    set warmup [dict get $given --warmup]

    # read the inputs
    set bits [linkmeas::read_bits [dict get $given --bits]]
    puts "measure_link: [llength $bits] bits from [dict get $given --bits], $warmup of them warm-up"
    set wave [linkmeas::read_wave [dict get $given --wave]]
    puts "measure_link: [llength [dict get $wave column time]] rows from [dict get $wave path]"

    # measure and print the figures
    set result [linkmeas::link $wave $bits $warmup $period]
    set missing [dict get $result missing]
    foreach name {errors bits} {
        puts "$name = [dict get $result $name]"
    }
    set names {charge_pc q_drv_pc q_tx_pc q_rx_pc swing_min_mv swing_max_mv}
    if {[llength $missing] == 0} {
        lappend names delay_ns setup_ns hold_ns
    }
    foreach name $names {
        puts [format "%s = %.5g" $name [dict get $result $name]]
    }

    # Print the figures that can be measured before refusing a run whose
    # rxout misses a d edge, so that the log shows how the link failed.
    if {[llength $missing] > 0} {
        lassign $missing bit time
        set count [expr {[llength $missing] / 2}]
        linkmeas::fail "rxout does not follow the d edge of bit $bit at [linkmeas::ns $time] ns ($count transitions without an rxout edge), so no delay is printed"
    }

    # A transition that reaches rxout a full bit late is read by the next
    # capture edge, so the run is refused rather than trusted.
    set late [dict get $result late]
    if {[llength $late] > 0} {
        set listed {}
        foreach {bit delay} [lrange $late 0 9] {
            lappend listed "bit $bit [linkmeas::ns $delay] ns"
        }
        linkmeas::fail "[expr {[llength $late] / 2}] transitions reach rxout a bit period or more late ([join $listed {, }])"
    }

    # split the delay into the stages of the link
    if {[dict exists $given --stages] && [dict get $given --stages] eq "yes"} {
        set stages [linkmeas::stages $wave $bits $warmup $period]
        puts "measure_link: stages of [dict get $stages transitions] transitions"
        foreach name {stage_share_ns stage_window_ns stage_close_ns stage_far_ns stage_rx_ns
                stage_rx_min_ns window_rise_ns window_fall_ns window_single_ns window_spread_pct} {
            puts [format "%s = %.5g" $name [dict get $stages $name]]
        }
    }
}

linkmeas::run_main measure_link $argv

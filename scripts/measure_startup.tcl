#!/usr/bin/env tclsh
# Receiver start-up measurement

source [file join [file dirname [info script]] linkmeas.tcl]

# Order a ramps vdd_rx first, order b ramps vdd_tx and vdd_drv first
set cases {a0 0 a1 1 b0 0 b1 1}

proc main {arguments} {
    global cases

    # find the wave file
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--wave"} {
        set path [lindex $arguments 1]
    } elseif {[llength $arguments] == 0} {
        set path [linkmeas::run_file startup.txt]
    } else {
        linkmeas::fail "usage: tclsh scripts/measure_startup.tcl \[--wave FILE\]"
    }

    set wave [linkmeas::read_wave $path]
    puts "measure_startup: [llength [dict get $wave column time]] rows from $path"

    # report each case, then the worst
    set result [linkmeas::startup $wave $cases]
    set worst -Inf
    set current -Inf
    dict for {name figures} $result {
        dict with figures {
            puts [format "measure_startup: case %s settles %.1f ns after %.1f ns, rx current %.2f uA" \
                $name $settle_ns $ready_ns $current_ua]
            set worst [expr {max($worst, $settle_ns)}]
            set current [expr {max($current, $current_ua)}]
        }
    }
    puts [format "settle_ns = %.5g" $worst]
    puts [format "rx_current_ua = %.5g" $current]
}

linkmeas::run_main measure_startup $argv

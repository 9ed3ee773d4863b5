# Link model fit and comparison tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modelfit.tcl]
source [file join $root scripts model_bench.tcl]
set cases [file join $root tests cases model]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] modelfit-[pid]]
file mkdir $scratch
set pdk_root [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Sample times from 0 to a stop on a 10 ps grid
proc grid {stop} {
    set times {}
    set count [expr {int(round($stop / 10e-12))}]
    for {set k 0} {$k <= $count} {incr k} {
        lappend times [expr {$k * 10e-12}]
    }
    return $times
}

# d with 100 ps ramps from 0 to 1.2 V starting at each edge time
proc data_values {times edges} {
    set values {}
    foreach time $times {
        set level 0.0
        foreach edge $edges {
            set sense [expr {[lsearch $edges $edge] % 2 == 0 ? 1 : -1}]
            set fraction [expr {min(1.0, max(0.0, ($time - $edge) / 100e-12))}]
            set level [expr {$level + $sense * 1.2 * $fraction}]
        }
        lappend values $level
    }
    return $values
}

# One line end settling first-order from where it is. Each segment starts
# a lead after an edge's mid-point and heads for high or low. Line p rises
# on rising edges, line n on falling ones, unless reversed.
proc line_values {times edges lead tau high line {reversed 0}} {
    set starts {}
    set index 0
    foreach edge $edges {
        set rising [expr {$index % 2 == 0}]
        if {$line eq "n"} {
            set rising [expr {!$rising}]
        }
        if {$reversed} {
            set rising [expr {!$rising}]
        }
        lappend starts [expr {$edge + 50e-12 + $lead}] [expr {$rising ? $high : 0.0}]
        incr index
    }
    set initial [expr {($line eq "n") != $reversed ? $high : 0.0}]
    set values {}
    foreach time $times {
        set level $initial
        set from 0.0
        set goal $initial
        foreach {start target} $starts {
            if {$time < $start} {
                break
            }
            set level [expr {$goal + ($level - $goal) * exp(-($start - $from) / $tau)}]
            set from $start
            set goal $target
        }
        lappend values [expr {$goal + ($level - $goal) * exp(-($time - $from) / $tau)}]
    }
    return $values
}

# A static current with rectangular pulses of known charge, each pulse a
# start, a width and a charge
proc current_values {times static pulses} {
    set values {}
    foreach time $times {
        set value $static
        foreach {start width charge} $pulses {
            if {$time >= $start - 1e-15 && $time < $start + $width - 1e-15} {
                set value [expr {$value + $charge / $width}]
            }
        }
        lappend values $value
    }
    return $values
}

proc wave {columns} {
    return [dict create path synthetic column $columns]
}

# Build a driver record with known answers: edges at 5, 25 and 45 ns, the
# lines leading 0.6 ns after each edge, 0.5 ns at the near end and 1 ns at
# the far end, a 0.5 V swing, and pulses of charge 0.5 ns after each edge
proc driver_wave {args} {
    set options [dict merge {
        edges {5e-9 25e-9 45e-9} stop 65e-9 swing 0.5 reversed 0
        q_drv_on 0.6e-12 q_drv_off 1.0e-12 q_tx_on 0.4e-12 q_tx_off 0.3e-12
        i_drv 3e-6 i_tx 1e-6 drop {}
    } $args]
    dict with options {}
    set times [grid $stop]
    set columns [dict create time $times d [data_values $times $edges] vdd [lrepeat [llength $times] 1.2]]
    foreach link {on off} {
        foreach line {p n} {
            dict set columns near_${line}_$link [line_values $times $edges 0.6e-9 0.5e-9 $swing $line $reversed]
            dict set columns far_${line}_$link [line_values $times $edges 0.6e-9 1.0e-9 $swing $line $reversed]
        }
        foreach supply {drv tx} {
            set pulses {}
            foreach edge $edges {
                lappend pulses [expr {$edge + 0.55e-9}] 1e-9 [set q_${supply}_$link]
            }
            dict set columns i_${supply}_$link [current_values $times [set i_$supply] $pulses]
        }
    }
    foreach name $drop {
        dict unset columns $name
    }
    return [wave $columns]
}

# Build a receiver record: the far ends swap at 10.5 ns (line p falls)
# and at 30.5 ns with a 1 ns time constant, so they cross at 11.193 ns
# and 31.193 ns, and rxout follows each crossing by its own delay. The
# receiver draws 10 uA with line p high and 6 uA with it low, plus
# 0.05 pC pulses.
proc receiver_wave {args} {
    set options [dict merge {rise 0.5e-9 fall 0.7e-9 edges {10.5e-9 30.5e-9} follow 1} $args]
    dict with options {}
    set times [grid 50e-9]
    set crossings {}
    foreach edge $edges {
        lappend crossings [expr {$edge + 1e-9 * log(2.0)}]
    }

    # Line p falls first, so build it as line n of data edges shifted to
    # the start of each segment.
    set shifted {}
    foreach edge $edges {
        lappend shifted [expr {$edge - 50e-12}]
    }
    set far_p [line_values $times $shifted 0.0 1e-9 0.5 n]
    set far_n [line_values $times $shifted 0.0 1e-9 0.5 p]

    set rxout {}
    set current {}
    foreach time $times {
        set level 1.2
        set passed 0
        set index 0
        foreach crossing $crossings {
            set delay [expr {$index % 2 == 0 ? $fall : $rise}]
            set fraction [expr {$follow ? min(1.0, max(0.0, ($time - $crossing - $delay) / 100e-12 + 0.5)) : 0.0}]
            set level [expr {$index % 2 == 0 ? $level - 1.2 * $fraction : $level + 1.2 * $fraction}]
            if {$time >= $crossing} {
                incr passed
            }
            incr index
        }
        lappend rxout $level
        lappend current [expr {$passed % 2 == 0 ? 10e-6 : 6e-6}]
    }
    set pulses {}
    foreach edge $edges {
        lappend pulses [expr {$edge + 0.5e-9}] 0.5e-9 0.05e-12
    }
    set i_rx {}
    foreach value $current extra [current_values $times 0.0 $pulses] {
        lappend i_rx [expr {$value + $extra}]
    }
    return [wave [dict create time $times vdd [lrepeat [llength $times] 1.2] \
        far_p $far_p far_n $far_n rxout $rxout i_rx $i_rx]]
}

# Write a model record from samples and charges
proc write_record {name samples charges} {
    global scratch
    set path [file join $scratch $name.record]
    set out [open $path w]
    puts $out "# edge rxout charge_pc"
    set edge 0
    foreach sample $samples charge $charges {
        puts $out "$edge $sample $charge"
        incr edge
    }
    close $out
    return $path
}

# Build the record of a perfect link: rxout at edge k + 1 holds bit k,
# and every edge adds 0.5 pC
proc perfect_record {bits} {
    set samples [list [lindex $bits end]]
    set charges {0.0}
    set charge 0.0
    foreach bit $bits {
        set charge [expr {$charge + 0.5}]
        lappend samples $bit
        lappend charges $charge
    }
    return [dict create samples $samples charges $charges]
}

# Compile the model with known parameters and run one case of the check bench
proc run_model {case rc_en args} {
    global root cases scratch
    set parameters [dict create swing_v 0.5 near_delay_ns 1.0 near_rise_ns 1.0 \
        far_delay_ns 1.5 far_rise_ns 2.0 rx_delay_ns 0.5 rx_offset_v 0.0 \
        c_line_pf 2.0 share 0.8 q_edge_pc 0.3 q_edge_rc_pc 0.4 i_tx_ua 0.0 i_rx_ua 0.0]
    set extra {}
    foreach {name value} $args {
        if {$name eq "width"} {
            lappend extra +width=$value
        } else {
            dict set parameters $name $value
        }
    }
    modelfit::write_parameters [file join $scratch model_check.svh] $parameters
    set binary [file join $scratch model_check.vvp]
    exec iverilog -g2012 -I $scratch -o $binary [file join $root model sagrel_link_model.sv] \
        [file join $cases model_check_tb.sv] 2>@1
    return [exec vvp -n $binary +case=$case +rc_en=$rc_en {*}$extra 2>@1]
}

# Times of the rxout changes in a check bench output, in ns
proc rxout_times {output level} {
    return [regexp -all -inline -line "^rxout $level at (\\S+)\$" $output]
}

proc charges {output} {
    set found {}
    foreach {match charge} [regexp -all -inline -line {^charge (\S+) at} $output] {
        lappend found $charge
    }
    return $found
}

puts "modelfit.test: synthetic records in $scratch"

# line edges
test edge-1.1 {first-order edge gives its delay and rise time} -body {
    set times [grid 20e-9]
    set values [line_values $times {2e-9} 0.6e-9 1e-9 0.5 p]
    set edge [modelfit::rising_edge $times $values 2.05e-9 12e-9 line]
    list [near [dict get $edge t50] [expr {0.6e-9 + 1e-9 * log(2)}] 1e-12] \
        [near [expr {[dict get $edge t90] - [dict get $edge t10]}] [expr {1e-9 * log(9)}] 1e-12] \
        [near [dict get $edge high] 0.5 1e-4]
} -result {1 1 1}

test edge-1.2 {a falling line measured as rising fails} -body {
    set times [grid 20e-9]
    set values [line_values $times {2e-9} 0.6e-9 1e-9 0.5 n]
    modelfit::rising_edge $times $values 2.05e-9 12e-9 line
} -returnCodes error -match glob -result {line does not rise after the d edge*}

test edge-1.3 {a line that has not settled by the end of the window fails} -body {
    set times [grid 20e-9]
    set values [line_values $times {2e-9} 0.6e-9 20e-9 0.5 p]
    modelfit::rising_edge $times $values 2.05e-9 0.5e-9 line
} -returnCodes error -match glob -result {line does not rise*}

test charge-2.1 {edge charge is the pulse above the quiet current} -body {
    set times [grid 30e-9]
    set current [current_values $times 3e-6 {5e-9 1e-9 0.8e-12}]
    set part [modelfit::edge_charge $times $current 4e-9 16e-9 7e-9]
    list [near [dict get $part charge] 0.8e-12 1e-17] [near [dict get $part static] 3e-6 1e-12]
} -result {1 1}

test charge-2.2 {twice the pulse gives twice the charge} -body {
    set times [grid 30e-9]
    set current [current_values $times 3e-6 {5e-9 1e-9 1.6e-12}]
    near [dict get [modelfit::edge_charge $times $current 4e-9 16e-9 7e-9] charge] 1.6e-12 1e-17
} -result 1

# driver fit
test driver-3.1 {driver record with known answers} -body {
    set fit [modelfit::driver [driver_wave]]
    list [near [dict get $fit swing_v] 0.5 1e-4] \
        [near [dict get $fit near_delay_ns] [expr {0.6 + 0.5 * log(2)}] 0.002] \
        [near [dict get $fit near_rise_ns] [expr {0.5 * log(9)}] 0.002] \
        [near [dict get $fit far_delay_ns] [expr {0.6 + log(2)}] 0.002] \
        [near [dict get $fit far_rise_ns] [expr {log(9)}] 0.002] \
        [near [dict get $fit c_line_pf] 2.0 0.01] [near [dict get $fit share] 0.8 0.005] \
        [near [dict get $fit q_tx_pc] 0.3 0.001] [near [dict get $fit q_tx_rc_pc] 0.4 0.001] \
        [near [dict get $fit i_tx_ua] 4.0 0.01]
} -result {1 1 1 1 1 1 1 1 1 1}

test driver-3.2 {twice the driver charge with recycling off doubles the line capacitance} -body {
    set fit [modelfit::driver [driver_wave q_drv_off 2.0e-12 q_drv_on 1.2e-12]]
    list [near [dict get $fit c_line_pf] 4.0 0.02] [near [dict get $fit share] 0.8 0.005]
} -result {1 1}

test driver-3.3 {no saving from the share gives a share of zero} -body {
    near [dict get [modelfit::driver [driver_wave q_drv_on 1.0e-12]] share] 0.0 0.005
} -result 1

test driver-3.4 {lines that rise on the opposite edge fail} -body {
    modelfit::driver [driver_wave reversed 1]
} -returnCodes error -match glob -result {near_n does not rise after the d edge*}

test driver-3.5 {only rising edges after the first fail} -body {
    modelfit::driver [driver_wave edges {5e-9 25e-9} stop 45e-9]
} -returnCodes error -result {the record needs a rising and a falling d edge after the first edge}

test driver-3.6 {a record that ends inside a quiet stretch fails} -body {
    modelfit::driver [driver_wave stop 60e-9]
} -returnCodes error -match glob -result {the record ends before the quiet stretch*}

test driver-3.7 {a missing supply column fails} -body {
    modelfit::driver [driver_wave drop i_tx_off]
} -returnCodes error -result {wave file synthetic has no column i_tx_off}

test driver-3.8 {no driver charge with recycling off fails} -body {
    modelfit::driver [driver_wave q_drv_off 0.0 i_drv 0.0]
} -returnCodes error -result {the driver draws no charge with recycling off}

# receiver fit
test receiver-4.1 {slower falling output is the worst delay} -body {
    set fit [modelfit::receiver [receiver_wave rise 0.5e-9 fall 0.7e-9]]
    list [near [dict get $fit rx_delay_ns] 0.7 0.002] [near [dict get $fit rx_rise_ns] 0.5 0.002] \
        [near [dict get $fit rx_fall_ns] 0.7 0.002]
} -result {1 1 1}

test receiver-4.2 {slower rising output is the worst delay} -body {
    set fit [modelfit::receiver [receiver_wave rise 0.7e-9 fall 0.5e-9]]
    list [near [dict get $fit rx_delay_ns] 0.7 0.002] [near [dict get $fit rx_rise_ns] 0.7 0.002] \
        [near [dict get $fit rx_fall_ns] 0.5 0.002]
} -result {1 1 1}

test receiver-4.3 {current is the mean of both states and charge the pulses} -body {
    set fit [modelfit::receiver [receiver_wave]]
    list [near [dict get $fit i_rx_ua] 8.0 0.01] [near [dict get $fit q_rx_pc] 0.05 0.0005]
} -result {1 1}

test receiver-4.4 {an rxout that does not follow fails} -body {
    modelfit::receiver [receiver_wave follow 0]
} -returnCodes error -match glob -result {rxout does not follow the far-end crossing*}

test receiver-4.5 {far ends crossing one way only fail} -body {
    modelfit::receiver [receiver_wave edges {10.5e-9}]
} -returnCodes error -result {the far ends do not cross in both directions}

test receiver-4.6 {a crossing too late for its window fails} -body {
    modelfit::receiver [receiver_wave edges {10.5e-9 40.5e-9}]
} -returnCodes error -match glob -result {*has no room for its charge window}

# parameters
test parameters-5.1 {edge charges join logic and receiver charge} -body {
    set driver [modelfit::driver [driver_wave]]
    set receiver [modelfit::receiver [receiver_wave]]
    set parameters [modelfit::parameters $driver $receiver]
    list [near [dict get $parameters q_edge_pc] 0.35 0.002] [near [dict get $parameters q_edge_rc_pc] 0.45 0.002] \
        [near [dict get $parameters i_rx_ua] 8.0 0.01] [dict get $parameters rx_offset_v]
} -result {1 1 1 0.0}

test parameters-5.2 {a parameter that is not a number fails} -body {
    modelfit::write_parameters [file join $scratch bad.svh] {swing_v 0.5 share nan?}
} -returnCodes error -result {model parameter share is 'nan?', not a number}

test parameters-5.3 {parameter list is written one per line} -body {
    set path [modelfit::write_parameters [file join $scratch good.svh] {swing_v 0.5 share 0.8}]
    linkmeas::read_text $path parameters
} -result "    .swing_v(0.5),\n    .share(0.8)\n"

# replay
test replay-6.1 {replay is shifted to zero and resampled} -body {
    modelfit::replay {0 1e-9 2e-9 3e-9} {0 1 2 3} 1e-9 2e-9 0.5e-9
} -result {0p 1 500p 1.5 1000p 2}

test replay-6.2 {a replay without a step fails} -body {
    modelfit::replay {0 1e-9} {0 1} 0 1e-9 0
} -returnCodes error -match glob -result {the replay needs a positive step*}

# records
test record-7.1 {a record reads back its samples and charges} -body {
    set path [write_record good {1 0 1} {0.0 0.5 1.0}]
    modelfit::read_record $path 3
} -result {samples {1 0 1} charges {0.0 0.5 1.0}}

test record-7.2 {a missing record fails} -body {
    modelfit::read_record [file join $scratch none.record] 3
} -returnCodes error -match glob -result {model record * does not exist}

test record-7.3 {an unknown rxout fails} -body {
    modelfit::read_record [file join $cases garbled.record] 4
} -returnCodes error -match glob -result {*line 4 is not 'edge rxout charge': 2 x 2.398874468}

test record-7.4 {a skipped edge fails} -body {
    modelfit::read_record [file join $cases gap.record] 3
} -returnCodes error -match glob -result {*holds edge 3 where edge 2 is due}

test record-7.5 {an empty record fails} -body {
    modelfit::read_record [file join $cases empty.record] 3
} -returnCodes error -match glob -result {*holds 0 edges, the bits need 3}

test record-7.6 {a short record fails} -body {
    modelfit::read_record [write_record short {1 0} {0.0 0.5}] 3
} -returnCodes error -match glob -result {*holds 2 edges, the bits need 3}

# scoring
test score-8.1 {a perfect link has no errors and its charge per bit} -body {
    set bits {0 1 1 0 1 0 0 1 1 1}
    set score [modelfit::score $bits [perfect_record $bits] 2]
    list [dict get $score errors] [dict get $score bits] [near [dict get $score charge_pc] 0.5 1e-9]
} -result {0 8 1}

test score-8.2 {one flipped sample counts one error} -body {
    set bits {0 1 1 0 1 0 0 1 1 1}
    set record [perfect_record $bits]
    dict set record samples [lreplace [dict get $record samples] 6 6 1]
    dict get [modelfit::score $bits $record 2] errors
} -result 1

test score-8.3 {a flipped warm-up sample is not counted} -body {
    set bits {0 1 1 0 1 0 0 1 1 1}
    set record [perfect_record $bits]
    dict set record samples [lreplace [dict get $record samples] 2 2 0]
    dict get [modelfit::score $bits $record 2] errors
} -result 0

test score-8.4 {samples one edge early are errors} -body {
    set bits {0 1 1 0 1 0 0 1 1 1}
    set record [perfect_record $bits]
    dict set record samples [lrange [concat [lrange [dict get $record samples] 1 end] 1] 0 end]
    dict get [modelfit::score $bits $record 2] errors
} -result 4

test score-8.5 {charge in the warm-up is left out} -body {
    set bits {0 1 1 0}
    set record [dict create samples {0 0 1 1 0} charges {0.0 5.0 10.0 10.5 11.0}]
    dict get [modelfit::score $bits $record 2] charge_pc
} -result 0.5

test score-8.6 {a warm-up as long as the record fails} -body {
    modelfit::score {0 1} [perfect_record {0 1}] 2
} -returnCodes error -match glob -result {warm-up of 2 bits leaves nothing*}

test score-8.7 {long record of 1,010 periods compares 128,262 bits} -body {
    set bits {}
    set period [prbs7::period]
    for {set k 0} {$k < 1010} {incr k} {
        lappend bits {*}$period
    }
    dict get [modelfit::score $bits [perfect_record $bits] $modelfit::dropped] bits
} -result 128262

# comparison
test compare-9.1 {model above the transistors} -body {
    near [modelfit::charge_error 0.66 0.60] 10.0 1e-9
} -result 1

test compare-9.2 {model below the transistors} -body {
    near [modelfit::charge_error 0.54 0.60] 10.0 1e-9
} -result 1

test compare-9.3 {no transistor charge fails} -body {
    modelfit::charge_error 0.5 0.0
} -returnCodes error -result {the transistor charge per bit is not positive}

test compare-9.4 {saving of recycling} -body {
    near [modelfit::saving 0.8 1.0] 20.0 1e-9
} -result 1

test compare-9.5 {saving with the runs swapped is negative} -body {
    expr {[modelfit::saving 1.0 0.8] < 0}
} -result 1

test compare-9.6 {no charge without recycling fails} -body {
    modelfit::saving 0.8 0.0
} -returnCodes error -result {the charge per bit without recycling is not positive}

# transistor 1010 charges
test pattern-9.7 {charge per bit of each link on 1010} -body {
    set times [grid 120e-9]
    set on {}
    set off {}
    foreach time $times {
        lappend on [expr {$time < 20e-9 ? 1e-3 : 0.8e-3}]
        lappend off 1.0e-3
    }
    set charges [modelfit::pattern_charges [wave [dict create time $times i_on $on i_off $off]] 20e-9 120e-9 20]
    list [near [dict get $charges on] 4.0 1e-6] [near [dict get $charges off] 5.0 1e-6] \
        [near [modelfit::saving [dict get $charges on] [dict get $charges off]] 20.0 1e-4]
} -result {1 1 1}

test pattern-9.8 {links swapped give a negative saving} -body {
    set times [grid 120e-9]
    set charges [modelfit::pattern_charges [wave [dict create time $times \
        i_on [lrepeat [llength $times] 1.0e-3] i_off [lrepeat [llength $times] 0.8e-3]]] 20e-9 120e-9 20]
    expr {[modelfit::saving [dict get $charges on] [dict get $charges off]] < 0}
} -result 1

test pattern-9.9 {a record without the link off fails} -body {
    set times [grid 120e-9]
    modelfit::pattern_charges [wave [dict create time $times i_on [lrepeat [llength $times] 1e-3]]] 20e-9 120e-9 20
} -returnCodes error -match glob -result {*has no column i_off}

test pattern-9.10 {a record cut short fails} -body {
    set times [grid 100e-9]
    modelfit::pattern_charges [wave [dict create time $times \
        i_on [lrepeat [llength $times] 1e-3] i_off [lrepeat [llength $times] 1e-3]]] 20e-9 120e-9 20
} -returnCodes error -result {the pattern record ends before 120 ns}

# share from the 1010 transistor links
proc share_wave {on off {stop 120e-9}} {
    set times [grid $stop]
    return [wave [dict create time $times i_drv_on [lrepeat [llength $times] $on] \
        i_drv_off [lrepeat [llength $times] $off]]]
}

test pattern-9.11 {the pull-up charge saved is half the share} -body {
    format %.4f [modelfit::pattern_share [share_wave 0.7e-3 1.0e-3] 20e-9 120e-9]
} -result 0.6000

test pattern-9.12 {half the charge saved gives half the share} -body {
    format %.4f [modelfit::pattern_share [share_wave 0.85e-3 1.0e-3] 20e-9 120e-9]
} -result 0.3000

test pattern-9.13 {links swapped fail} -body {
    modelfit::pattern_share [share_wave 1.0e-3 0.7e-3] 20e-9 120e-9
} -returnCodes error -result {the share of the 1010 links is -0.857, outside 0 to 1}

test pattern-9.14 {no pull-up charge without recycling fails} -body {
    modelfit::pattern_share [share_wave 0.7e-3 0.0] 20e-9 120e-9
} -returnCodes error -result {the 1010 link without recycling draws no vdd_drv charge}

test pattern-9.15 {a record without the pull-up supplies fails} -body {
    set times [grid 120e-9]
    modelfit::pattern_share [wave [dict create time $times i_on [lrepeat [llength $times] 1e-3] \
        i_off [lrepeat [llength $times] 1e-3]]] 20e-9 120e-9
} -returnCodes error -match glob -result {*has no column i_drv_on}

test pattern-9.16 {a share record cut short fails} -body {
    modelfit::pattern_share [share_wave 0.7e-3 1.0e-3 100e-9] 20e-9 120e-9
} -returnCodes error -result {the pattern record ends before 120 ns}

# bench helpers
test bench-10.1 {a deck is completed after its title} -body {
    set template [file join $scratch template.sp]
    set out [open $template w]
    puts -nonewline $out "TITLE\n.include \$ROOT/spice/link.spice\n.end\n"
    close $out
    set settings [dict create SIGNOFF_HEADER h.spice SIGNOFF_NETLIST c.spice PDK_ROOT $pdk_root]
    set lines [split [linkmeas::read_text [bench::write_deck $template [file join $scratch deck.sp] $settings] deck] \n]
    list [lindex $lines 0] [lindex $lines 1] [lindex $lines 2] [string match *sg13g2_stdcell.spice [lindex $lines 3]] \
        [lindex $lines 4]
} -result [list TITLE {.include h.spice} {.include c.spice} 1 ".include $root/spice/link.spice"]

test bench-10.2 {bits are written one period a line} -body {
    set path [bench::write_bits [file join $scratch two.bits] [concat [prbs7::period] [prbs7::period]] "two periods"]
    list [llength [linkmeas::read_bits $path]] [llength [split [string trim [linkmeas::read_text $path bits]] \n]]
} -result {254 3}

test bench-10.3 {the bench without its settings fails} -body {
    set code [catch {exec env -u SIGNOFF_DIR [info nameofexecutable] [file join $root scripts model_bench.tcl] 2>@1} output]
    list $code [lindex [split $output \n] 0]
} -result {1 {model_bench: SIGNOFF_DIR is not set}}

test bench-10.4 {a missing netlist fails} -body {
    set code [catch {exec env SIGNOFF_DIR=$scratch SIGNOFF_HEADER=$cases/none.spice SIGNOFF_NETLIST=$cases/none.spice \
        SIGNOFF_CORNER=typical SIGNOFF_VDD=1.2 SPICE_USERINIT_DIR=$scratch PDK_ROOT=$pdk_root \
        [info nameofexecutable] [file join $root scripts model_bench.tcl] 2>@1} output]
    list $code [string match {*SIGNOFF_HEADER * does not exist*} $output]
} -result {1 1}

test bench-10.5 {a run folder without signoff's spiceinit fails} -body {
    foreach name {header.spice cells.spice} {
        close [open [file join $scratch $name] w]
    }
    set code [catch {exec env SIGNOFF_DIR=$scratch SIGNOFF_HEADER=$scratch/header.spice \
        SIGNOFF_NETLIST=$scratch/cells.spice SIGNOFF_CORNER=typical SIGNOFF_VDD=1.2 \
        SPICE_USERINIT_DIR=$scratch/nothing PDK_ROOT=$pdk_root \
        [info nameofexecutable] [file join $root scripts model_bench.tcl] 2>@1} output]
    list $code [string match {*nothing/.spiceinit does not exist*} $output]
} -result {1 1}

# the model itself
test model-11.1 {rxout follows the far-end crossing by the receiver delay} -body {
    set output [run_model edges 1]
    list [rxout_times $output 1] [rxout_times $output 0]
} -result {{{rxout 1 at 12.0000} 12.0000} {{rxout 0 at 63.0000} 63.0000}}

test model-11.2 {charge per transition with recycling} -body {
    # 0.4 pC of logic and 2 pF times 0.5 V less 40% from the share
    set found [charges [run_model edges 1]]
    list [near [lindex $found 0] 1.0 1e-4] [near [lindex $found 1] 2.0 1e-4]
} -result {1 1}

test model-11.3 {charge per transition without recycling} -body {
    set found [charges [run_model edges 0]]
    list [near [lindex $found 0] 1.3 1e-4] [near [lindex $found 1] 2.6 1e-4]
} -result {1 1}

test model-11.4 {static current accumulates} -body {
    # 7 uA and 3 uA for 100 ns, read from the grid point at 100 ns
    near [lindex [charges [run_model idle 1 i_tx_ua 7.0 i_rx_ua 3.0]] 0] 1.0 1e-6
} -result 1

test model-11.5 {a positive offset delays the rising output and speeds the falling one} -body {
    # Both far ends settle with tau = 2 ns / ln 9, so the difference
    # reaches 0.1 V at tau ln 2.5 rising and tau ln (1 / 0.6) falling.
    set tau [expr {2.0 / log(9.0)}]
    set output [run_model edges 1 rx_offset_v 0.1]
    set rise [lindex [rxout_times $output 1] 1]
    set fall [lindex [rxout_times $output 0] 1]
    list [near $rise [expr {10.0 + 1.5 + $tau * (log(2.5) - log(2.0)) + 0.5}] 0.002] \
        [near $fall [expr {61.0 + 1.5 + $tau * (log(1.0 / 0.6) - log(2.0)) + 0.5}] 0.002]
} -result {1 1}

test model-11.6 {a pulse shorter than the far-end edge is lost} -body {
    rxout_times [run_model pulse 1 width 0.5] 1
} -result {}

test model-11.7 {a longer pulse reaches rxout} -body {
    llength [rxout_times [run_model pulse 1 width 1.0] 1]
} -result 2

test model-11.8 {a short pulse starts the next edge from a partial swing} -body {
    # After a 1 ns pulse line p has risen only part of the way and line n
    # has not fallen all the way, so the two edges cost more than one
    # settled edge (1.0 pC) and the logic of the other (0.4 pC) but less
    # than two settled edges.
    set output [run_model pulse 1 width 1.0]
    regexp -line {^charge (\S+) at \S+ far (\S+) (\S+)$} $output -> charge far_p far_n
    list [expr {$charge > 1.4 && $charge < 2.0}] [near $far_p 0.0 1e-6] [near $far_n 0.5 1e-6]
} -result {1 1 1}

test model-11.9 {a delay too short for its rise time fails} -body {
    catch {run_model edges 1 far_delay_ns 0.2} output
    regexp {a delay is shorter than its rise time allows} $output
} -result 1

file delete -force $scratch
cleanupTests

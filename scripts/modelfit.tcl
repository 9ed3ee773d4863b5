# Link model fit and comparison

source [file join [file dirname [info script]] linkmeas.tcl]

namespace eval modelfit {
    # driver edges: charge from just before the d edge to the end of the
    # window, static current over the quiet stretch after it
    variable driver_lead 0.5e-9
    variable driver_window 12e-9
    variable driver_quiet 7e-9

    # receiver edges, timed from the far-end crossing
    variable receiver_lead 2e-9
    variable receiver_window 8e-9
    variable receiver_quiet 6e-9

    # the long record drops 7 seed bits and 1 bit of capture latency
    variable dropped 8
}

# Interpolated crossings of a level in one direction between two times
proc modelfit::crossings_in {times values level direction from to} {
    set found {}
    foreach {time sense} [linkmeas::crossings $times $values $level] {
        if {$time >= $from && $time <= $to && $sense == $direction} {
            lappend found $time
        }
    }
    return $found
}

# Time a rising edge of one line end after a d edge. The levels are taken
# just before the d edge and at the end of the window, and the 10, 50 and
# 90% times are the first rising crossings after the d edge.
proc modelfit::rising_edge {times values edge window what} {
    variable driver_lead
    set low [linkmeas::at $times $values [expr {$edge - $driver_lead}]]
    set high [linkmeas::at $times $values [expr {$edge + $window}]]
    if {!($high - $low > 0.05)} {
        linkmeas::fail "$what does not rise after the d edge at [linkmeas::ns $edge] ns ([format %.3f $low] V to [format %.3f $high] V)"
    }
    set result [dict create low $low high $high]
    foreach {name fraction} {t10 0.1 t50 0.5 t90 0.9} {
        set level [expr {$low + $fraction * ($high - $low)}]
        set found [crossings_in $times $values $level 1 $edge [expr {$edge + $window}]]
        if {[llength $found] == 0} {
            linkmeas::fail "$what does not rise through [format %.3f $level] V after the d edge at [linkmeas::ns $edge] ns"
        }
        dict set result $name [expr {[lindex $found 0] - $edge}]
    }
    return $result
}

# Charge of one edge above the static current: the integral over the edge
# window less the mean current of the quiet stretch that follows it
proc modelfit::edge_charge {times current from to quiet} {
    set static [linkmeas::mean $times $current $to [expr {$to + $quiet}]]
    set total [linkmeas::integral $times $current $from $to]
    return [dict create charge [expr {$total - $static * ($to - $from)}] static $static]
}

# Average a list, failing on an empty one
proc modelfit::average {values what} {
    if {[llength $values] == 0} {
        linkmeas::fail "no value of $what"
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

# Fit the driver figures from isolated edges of the links with recycling on
# and off. Every d edge after the first is measured on the line that rises.
proc modelfit::driver {wave} {
    variable driver_lead
    variable driver_window
    variable driver_quiet

    set times [linkmeas::column $wave time]
    set d [linkmeas::column $wave d]
    set half [expr {[linkmeas::supply $wave] / 2.0}]
    foreach link {on off} {
        foreach name {near_p near_n far_p far_n i_drv i_tx} {
            set column($name,$link) [linkmeas::column $wave ${name}_$link]
        }
    }

    # find the d edges, and check that each has its quiet stretch
    set edges [lrange [linkmeas::crossings $times $d $half] 2 end]
    set senses {}
    foreach {time sense} $edges {
        lappend senses $sense
        if {$time + $driver_window + $driver_quiet > [lindex $times end]} {
            linkmeas::fail "the record ends before the quiet stretch of the d edge at [linkmeas::ns $time] ns"
        }
    }
    if {1 ni $senses || -1 ni $senses} {
        linkmeas::fail "the record needs a rising and a falling d edge after the first edge"
    }

    foreach {edge sense} $edges {
        set line [expr {$sense > 0 ? "p" : "n"}]
        set from [expr {$edge - $driver_lead}]
        set to [expr {$edge + $driver_window}]

        # time the rising line at both ends of the link with recycling on
        set near [rising_edge $times $column(near_$line,on) $edge $driver_window "near_$line"]
        set far [rising_edge $times $column(far_$line,on) $edge $driver_window "far_$line"]
        lappend near_delay [dict get $near t50]
        lappend near_rise [expr {[dict get $near t90] - [dict get $near t10]}]
        lappend far_delay [dict get $far t50]
        lappend far_rise [expr {[dict get $far t90] - [dict get $far t10]}]
        lappend swing [dict get $far high]

        # charge of each supply, and the rise of the line's mean level
        foreach link {on off} {
            set rise 0.0
            foreach end {near far} {
                set values $column(${end}_$line,$link)
                set rise [expr {$rise + ([linkmeas::at $times $values $to] - [linkmeas::at $times $values $from]) / 2.0}]
            }
            lappend line_rise($link) $rise
            foreach supply {drv tx} {
                set part [edge_charge $times $column(i_$supply,$link) $from $to $driver_quiet]
                lappend charge($supply,$link) [dict get $part charge]
                if {$link eq "on"} {
                    lappend static($supply) [dict get $part static]
                }
            }
        }
    }

    # The pull-up alone charges the line with recycling off. With it on,
    # the share brings the rising line part of the way to mid-swing.
    set c_line [expr {[average $charge(drv,off) "driver charge"] / [average $line_rise(off) "line rise"]}]
    if {!($c_line > 0)} {
        linkmeas::fail "the driver draws no charge with recycling off"
    }
    set share [expr {2.0 * (1.0 - [average $charge(drv,on) "driver charge"] / ($c_line * [average $line_rise(on) "line rise"]))}]

    return [dict create \
        swing_v [average $swing "swing"] \
        near_delay_ns [expr {[average $near_delay "near-end delay"] * 1e9}] \
        near_rise_ns [expr {[average $near_rise "near-end rise"] * 1e9}] \
        far_delay_ns [expr {[average $far_delay "far-end delay"] * 1e9}] \
        far_rise_ns [expr {[average $far_rise "far-end rise"] * 1e9}] \
        c_line_pf [expr {$c_line * 1e12}] \
        share $share \
        q_tx_pc [expr {[average $charge(tx,off) "logic charge"] * 1e12}] \
        q_tx_rc_pc [expr {[average $charge(tx,on) "logic charge"] * 1e12}] \
        i_tx_ua [expr {([average $static(drv) "static current"] + [average $static(tx) "static current"]) * 1e6}]]
}

# Fit the receiver figures from its own run on replayed line ends. The
# delay is the worse of the two directions, from the far-end crossing to
# rxout at mid-supply.
proc modelfit::receiver {wave} {
    variable receiver_lead
    variable receiver_window
    variable receiver_quiet

    set times [linkmeas::column $wave time]
    foreach name {far_p far_n rxout i_rx} {
        set $name [linkmeas::column $wave $name]
    }
    set half [expr {[linkmeas::supply $wave] / 2.0}]
    set difference {}
    foreach p $far_p n $far_n {
        lappend difference [expr {$p - $n}]
    }
    set output_edges [linkmeas::crossings $times $rxout $half]

    set delays [dict create 1 {} -1 {}]
    set charges {}
    set statics {}
    foreach {crossing sense} [linkmeas::crossings $times $difference 0.0] {
        set from [expr {$crossing - $receiver_lead}]
        set to [expr {$crossing + $receiver_window}]
        if {$from < [lindex $times 0] || $to + $receiver_quiet > [lindex $times end]} {
            linkmeas::fail "the far-end crossing at [linkmeas::ns $crossing] ns has no room for its charge window"
        }
        set output [linkmeas::next_crossing $output_edges $sense $crossing $to]
        if {$output eq ""} {
            linkmeas::fail "rxout does not follow the far-end crossing at [linkmeas::ns $crossing] ns"
        }
        dict lappend delays $sense [expr {$output - $crossing}]
        set part [edge_charge $times $i_rx $from $to $receiver_quiet]
        lappend charges [dict get $part charge]
        lappend statics [dict get $part static]
    }
    if {[llength [dict get $delays 1]] == 0 || [llength [dict get $delays -1]] == 0} {
        linkmeas::fail "the far ends do not cross in both directions"
    }

    set worst [tcl::mathfunc::max {*}[dict get $delays 1] {*}[dict get $delays -1]]
    return [dict create \
        rx_delay_ns [expr {$worst * 1e9}] \
        rx_rise_ns [expr {[tcl::mathfunc::max {*}[dict get $delays 1]] * 1e9}] \
        rx_fall_ns [expr {[tcl::mathfunc::max {*}[dict get $delays -1]] * 1e9}] \
        q_rx_pc [expr {[average $charges "receiver charge"] * 1e12}] \
        i_rx_ua [expr {[average $statics "receiver current"] * 1e6}]]
}

# Join the driver and receiver fits into the model's parameters
proc modelfit::parameters {driver receiver} {
    set result [dict create]
    foreach name {swing_v near_delay_ns near_rise_ns far_delay_ns far_rise_ns} {
        dict set result $name [dict get $driver $name]
    }
    dict set result rx_delay_ns [dict get $receiver rx_delay_ns]
    dict set result rx_offset_v 0.0
    foreach name {c_line_pf share} {
        dict set result $name [dict get $driver $name]
    }
    dict set result q_edge_pc [expr {[dict get $driver q_tx_pc] + [dict get $receiver q_rx_pc]}]
    dict set result q_edge_rc_pc [expr {[dict get $driver q_tx_rc_pc] + [dict get $receiver q_rx_pc]}]
    dict set result i_tx_ua [dict get $driver i_tx_ua]
    dict set result i_rx_ua [dict get $receiver i_rx_ua]
    return $result
}

# Write the parameter list that the model bench includes
proc modelfit::write_parameters {path parameters} {
    set lines {}
    dict for {name value} $parameters {
        if {![string is double -strict $value]} {
            linkmeas::fail "model parameter $name is '$value', not a number"
        }
        lappend lines [format "    .%s(%.6g)" $name $value]
    }
    set out [open $path w]
    puts $out [join $lines ",\n"]
    close $out
    return $path
}

# Build the PWL points of one column between two times, shifted to start
# at zero and resampled on a fixed step
proc modelfit::replay {times values from to step} {
    if {!($step > 0) || !($to > $from)} {
        linkmeas::fail "the replay needs a positive step and a window that ends after it starts"
    }
    set points {}
    set count [expr {int(round(($to - $from) / $step))}]
    for {set k 0} {$k <= $count} {incr k} {
        set time [expr {$k * $step}]
        lappend points [format %.5gp [expr {$time * 1e12}]] \
            [format %.6g [linkmeas::at $times $values [expr {$from + $time}]]]
    }
    return $points
}

# Read the record of the model bench: one line per clock edge with the
# sampled rxout and the supply charge, in pC
proc modelfit::read_record {path edges} {
    set text [linkmeas::read_text $path "model record"]
    set samples {}
    set charges {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^(\d+)\s+([01])\s+(\S+)$} $line -> edge sample charge]
                || ![string is double -strict $charge]} {
            linkmeas::fail "model record $path line $number is not 'edge rxout charge': $line"
        }
        if {$edge != [llength $samples]} {
            linkmeas::fail "model record $path line $number holds edge $edge where edge [llength $samples] is due"
        }
        lappend samples $sample
        lappend charges $charge
    }
    if {[llength $samples] != $edges} {
        linkmeas::fail "model record $path holds [llength $samples] edges, the bits need $edges"
    }
    return [dict create samples $samples charges $charges]
}

# Compare each bit from the warm-up on with rxout at the next edge, and
# take the supply charge per bit over the same bits, as the transistor
# link is measured
proc modelfit::score {bits record warmup} {
    set count [llength $bits]
    if {$warmup < 0 || $warmup >= $count} {
        linkmeas::fail "warm-up of $warmup bits leaves nothing to compare in $count bits"
    }
    set samples [dict get $record samples]
    set charges [dict get $record charges]
    if {[llength $samples] != $count + 1} {
        linkmeas::fail "the record holds [llength $samples] edges for $count bits"
    }
    set errors 0
    for {set k $warmup} {$k < $count} {incr k} {
        if {[lindex $samples $k+1] != [lindex $bits $k]} {
            incr errors
        }
    }
    set compared [expr {$count - $warmup}]
    set charge [expr {([lindex $charges $count] - [lindex $charges $warmup]) / $compared}]
    return [dict create errors $errors bits $compared charge_pc $charge]
}

# Relative error of the model's charge per bit against the transistors, %
proc modelfit::charge_error {model transistor} {
    if {!($transistor > 0)} {
        linkmeas::fail "the transistor charge per bit is not positive"
    }
    return [expr {100.0 * abs($model - $transistor) / $transistor}]
}

# Charge per bit of the links with and without recycling over a stretch of a
# record, in pC
proc modelfit::pattern_charges {wave from to bits} {
    set times [linkmeas::column $wave time]
    if {[lindex $times end] < $to} {
        linkmeas::fail "the pattern record ends before [linkmeas::ns $to] ns"
    }
    set charges [dict create]
    foreach link {on off} {
        set charge [linkmeas::integral $times [linkmeas::column $wave i_$link] $from $to]
        dict set charges $link [expr {$charge * 1e12 / $bits}]
    }
    return $charges
}

# Share of the 1010 transistor links: with recycling on, the pull-up
# supplies only the part of each rise that the share left, so the vdd_drv
# charge falls by half the share
proc modelfit::pattern_share {wave from to} {
    set times [linkmeas::column $wave time]
    if {[lindex $times end] < $to} {
        linkmeas::fail "the pattern record ends before [linkmeas::ns $to] ns"
    }
    foreach link {on off} {
        set charge($link) [linkmeas::integral $times [linkmeas::column $wave i_drv_$link] $from $to]
    }
    if {!($charge(off) > 0)} {
        linkmeas::fail "the 1010 link without recycling draws no vdd_drv charge"
    }
    set share [expr {2.0 * (1.0 - $charge(on) / $charge(off))}]
    if {$share < 0 || $share > 1} {
        linkmeas::fail [format "the share of the 1010 links is %.3f, outside 0 to 1" $share]
    }
    return $share
}

# Saving of recycling against the same circuit without it, %
proc modelfit::saving {on off} {
    if {!($off > 0)} {
        linkmeas::fail "the charge per bit without recycling is not positive"
    }
    return [expr {100.0 * (1.0 - $on / $off)}]
}

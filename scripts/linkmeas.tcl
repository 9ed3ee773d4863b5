# Link waveform measurements

namespace eval linkmeas {
    variable swing_lead 0.2e-9
    variable late_margin 0.1e-9
    variable edge_tolerance 0.02
}

# Raise a measurement failure
proc linkmeas::fail {message} {
    return -code error -errorcode {LINKMEAS} $message
}

# Parse a SPICE number such as 5n, 2.5e-9 or 100u
proc linkmeas::seconds {text} {
    set scales {meg 1e6 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 g 1e9 t 1e12}
    if {![regexp -nocase {^\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)([a-z]*)\s*$} $text -> number suffix]} {
        fail "cannot read '$text' as a number"
    }
    set suffix [string tolower $suffix]
    set scale 1.0
    foreach {name factor} $scales {
        if {[string match $name* $suffix]} {
            set scale $factor
            set suffix [string range $suffix [string length $name] end]
            break
        }
    }
    if {$suffix ne "" && $suffix ne "s"} {
        fail "cannot read '$text' as a number"
    }
    return [expr {$number * $scale}]
}

# Read a whole input file, failing when it is absent
proc linkmeas::read_text {path what} {
    if {![file isfile $path]} {
        fail "$what $path does not exist"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Find the input file in the run folder when no path is given
proc linkmeas::run_file {name} {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        fail "SIGNOFF_DIR is not set and no --wave is given"
    }
    return [file join $::env(SIGNOFF_DIR) $name]
}

# Run a script's main procedure, printing a failure and exiting 1 on any
# error. Errors other than measurement failures print their stack.
proc linkmeas::run_main {program arguments} {
    if {[catch {::main $arguments} message options]} {
        if {[dict get $options -errorcode] ne "LINKMEAS"} {
            set message [dict get $options -errorinfo]
        }
        puts stderr "$program: $message"
        exit 1
    }
}

# Read a bit list file, skipping comment lines
proc linkmeas::read_bits {path} {
    set text [read_text $path "bits file"]

    set bits {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {![regexp {^[01]+$} $line]} {
            fail "bits file $path line $number holds more than 0 and 1"
        }
        lappend bits {*}[split $line ""]
    }
    if {[llength $bits] == 0} {
        fail "bits file $path holds no bits"
    }
    return $bits
}

# Read a wrdata file written with wr_singlescale and wr_vecnames into a
# dict of column lists
proc linkmeas::read_wave {path} {
    set text [read_text $path "wave file"]

    set lines [split [string trim $text] \n]
    if {[llength $lines] == 0 || [string trim [lindex $lines 0]] eq ""} {
        fail "wave file $path is empty"
    }

    # read the column names
    set names {}
    foreach name [lindex $lines 0] {
        regexp {^v\((.*)\)$} $name -> name
        lappend names $name
    }
    if {[lindex $names 0] ne "time"} {
        fail "wave file $path does not start with a time column"
    }
    set width [llength $names]

    # read the rows
    set columns [lrepeat $width {}]
    set number 1
    set previous -Inf
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $width} {
            fail "wave file $path line $number has [llength $fields] fields, the header names $width"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                fail "wave file $path line $number has a field '$field' that is not a number"
            }
        }
        set time [lindex $fields 0]
        if {$time < $previous} {
            fail "wave file $path line $number goes back in time"
        }
        set previous $time
        for {set index 0} {$index < $width} {incr index} {
            lset columns $index end+1 [lindex $fields $index]
        }
    }
    if {[llength [lindex $columns 0]] < 2} {
        fail "wave file $path has fewer than two rows"
    }

    set wave [dict create path $path]
    foreach name $names values $columns {
        dict set wave column $name $values
    }
    return $wave
}

# Return one column, failing when it is absent
proc linkmeas::column {wave name} {
    if {![dict exists $wave column $name]} {
        fail "wave file [dict get $wave path] has no column $name"
    }
    return [dict get $wave column $name]
}

# Interpolate a column at a time inside the record
proc linkmeas::at {times values time} {
    set index [lsearch -bisect -real -sorted $times $time]
    if {$index < 0 || ($index == [llength $times] - 1 && $time > [lindex $times end])} {
        fail "time [ns $time] ns is outside the record"
    }
    if {$index == [llength $times] - 1} {
        return [lindex $values end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    if {$t1 == $t0} {
        return $v1
    }
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# Interpolate the time at which a segment reaches a level
proc linkmeas::level_time {t0 v0 t1 v1 level} {
    if {$v1 == $v0} {
        return $t1
    }
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
}

# Average the vdd column over the record, failing when it is not positive
proc linkmeas::supply {wave} {
    set times [column $wave time]
    set supply [mean $times [column $wave vdd] [lindex $times 0] [lindex $times end]]
    if {!($supply > 0)} {
        fail "the vdd column is not positive"
    }
    return $supply
}

# List the crossings of a level as a flat list of time and direction,
# the direction 1 for rising and -1 for falling
proc linkmeas::crossings {times values level} {
    set found {}
    set above [expr {[lindex $values 0] > $level}]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        set now [expr {$v1 > $level}]
        if {$now != $above} {
            lappend found [level_time $t0 $v0 $t1 $v1 $level] [expr {$now ? 1 : -1}]
            set above $now
        }
        set t0 $t1
        set v0 $v1
    }
    return $found
}

# Integrate a column between two times by the trapezoid rule
proc linkmeas::integral {times values from to} {
    set first [at $times $values $from]
    set last [at $times $values $to]
    set start [expr {[lsearch -bisect -real -sorted $times $from] + 1}]
    set stop [lsearch -bisect -real -sorted $times $to]
    if {[lindex $times $stop] == $to} {
        incr stop -1
    }

    set sum 0.0
    set t0 $from
    set v0 $first
    foreach t1 [lrange $times $start $stop] v1 [lrange $values $start $stop] {
        set sum [expr {$sum + 0.5 * ($v0 + $v1) * ($t1 - $t0)}]
        set t0 $t1
        set v0 $v1
    }
    return [expr {$sum + 0.5 * ($v0 + $last) * ($to - $t0)}]
}

# Average a column between two times
proc linkmeas::mean {times values from to} {
    return [expr {[integral $times $values $from $to] / ($to - $from)}]
}

# Format seconds as ns for messages
proc linkmeas::ns {seconds} {
    return [format %.4g [expr {$seconds * 1e9}]]
}

# Find the first crossing in a direction after a time, or an empty string
proc linkmeas::next_crossing {found direction after {before Inf}} {
    foreach {time sense} $found {
        if {$time > $before} {
            break
        }
        if {$time >= $after && $sense == $direction} {
            return $time
        }
    }
    return ""
}

# Measure a PRBS record through the link: errors at the capture edge,
# far-end swing, delay, capture margins and supply charge
proc linkmeas::link {wave bits warmup period} {
    variable swing_lead
    variable late_margin
    variable edge_tolerance

    # check the arguments
    set count [llength $bits]
    set measured [expr {$count - $warmup}]
    if {$warmup < 1} {
        fail "warm-up must be at least one bit, so the first measured bit has a predecessor"
    }
    if {$measured < 1} {
        fail "the bits file holds $count bits, no more than the $warmup warm-up bits"
    }
    if {!($period > 0)} {
        fail "the bit period must be positive"
    }

    # fetch every column first
    set times [column $wave time]
    foreach name {clk d rxout far_p far_n i_drv i_tx i_rx} {
        set $name [column $wave $name]
    }
    set supply [supply $wave]
    set half [expr {$supply / 2.0}]

    # find the launch edges
    set edges {}
    foreach {time sense} [crossings $times $clk $half] {
        if {$sense > 0} {
            lappend edges $time
        }
    }
    if {[llength $edges] == 0} {
        fail "clk never rises through vdd/2"
    }
    set first [lindex $edges 0]
    set last_sample [expr {$first + $count * $period}]
    if {[lindex $times end] < $last_sample} {
        fail "the record ends at [ns [lindex $times end]] ns, before the last sample at [ns $last_sample] ns"
    }
    if {[llength $edges] < $count + 1} {
        fail "clk rises [llength $edges] times, the record needs [expr {$count + 1}] edges"
    }
    for {set k 1} {$k <= $count} {incr k} {
        set expected [expr {$first + $k * $period}]
        set offset [expr {[lindex $edges $k] - $expected}]
        if {abs($offset) > $edge_tolerance * $period} {
            fail "clk edge $k is [ns $offset] ns off the [ns $period] ns grid, so the period does not match the record"
        }
    }

    # check the stimulus against the bits
    for {set k 0} {$k < $count} {incr k} {
        set level [expr {[at $times $d [expr {$first + ($k + 0.5) * $period}]] > $half}]
        if {$level != [lindex $bits $k]} {
            fail "the d pin holds $level in bit $k where the bits file has [lindex $bits $k], so the record and the bits file differ"
        }
    }

    # Bit k is launched at clock edge k and captured at edge k + 1, as
    # the self-test checker does. Sampling half a bit later reads bit k + 1.
    set errors 0
    set swings {}
    for {set k $warmup} {$k < $count} {incr k} {
        set bit [lindex $bits $k]
        set sample [expr {$first + ($k + 1) * $period}]
        if {([at $times $rxout $sample] > $half) != $bit} {
            incr errors
        }

        # Swing is the far-end voltage of the line that the bit drives
        # high minus that of the other line. A reversed polarity gives a
        # negative swing.
        set instant [expr {$sample - $swing_lead}]
        set difference [expr {[at $times $far_p $instant] - [at $times $far_n $instant]}]
        lappend swings [expr {$bit ? $difference : -$difference}]
    }

    # measure the delay of every transition
    set data_edges [crossings $times $d $half]
    set output_edges [crossings $times $rxout $half]
    set delay -Inf
    set late {}
    set missing {}
    for {set k $warmup} {$k < $count} {incr k} {
        set bit [lindex $bits $k]
        if {$bit == [lindex $bits $k-1]} {
            continue
        }
        set direction [expr {$bit ? 1 : -1}]
        set launch [expr {$first + $k * $period}]
        set input [next_crossing $data_edges $direction \
            [expr {$launch - $period / 2.0}] [expr {$launch + $period / 2.0}]]
        if {$input eq ""} {
            fail "the d pin does not cross vdd/2 at bit $k"
        }
        set output [next_crossing $output_edges $direction $input]
        if {$output eq ""} {
            lappend missing $k $input
            continue
        }
        set this [expr {$output - $input}]
        if {$this >= $period + $late_margin} {
            lappend late $k $this
        }
        if {$this > $delay} {
            set delay $this
        }
    }
    if {$delay == -Inf && [llength $missing] == 0} {
        fail "the measured bits hold no transition, so no delay can be measured"
    }

    # take the margins around each sample
    set output_times {}
    foreach {time sense} $output_edges {
        lappend output_times $time
    }
    set setup Inf
    set hold Inf
    for {set k $warmup} {$k < $count} {incr k} {
        set sample [expr {$first + ($k + 1) * $period}]
        set index [lsearch -bisect -real -sorted $output_times $sample]
        if {$index >= 0} {
            set setup [expr {min($setup, $sample - [lindex $output_times $index])}]
        }
        if {$index + 1 < [llength $output_times]} {
            set hold [expr {min($hold, [lindex $output_times $index+1] - $sample)}]
        }
    }
    if {($setup == Inf || $hold == Inf) && [llength $missing] == 0} {
        fail "rxout has no transition on one side of the sample instants"
    }

    # integrate the supply charge
    set from [expr {$first + $warmup * $period}]
    set to [expr {$from + $measured * $period}]
    set result [dict create errors $errors bits $measured]
    set total 0.0
    foreach part {drv tx rx} {
        set charge [expr {[integral $times [set i_$part] $from $to] / $measured * 1e12}]
        dict set result q_${part}_pc $charge
        set total [expr {$total + $charge}]
    }
    dict set result charge_pc $total

    dict set result swing_min_mv [expr {[tcl::mathfunc::min {*}$swings] * 1e3}]
    dict set result swing_max_mv [expr {[tcl::mathfunc::max {*}$swings] * 1e3}]
    dict set result delay_ns [expr {$delay * 1e9}]
    dict set result setup_ns [expr {$setup * 1e9}]
    dict set result hold_ns [expr {$hold * 1e9}]
    dict set result late $late
    dict set result missing $missing
    return $result
}

# Find when a column last stands outside a band before the end, or -Inf
# when it never does. The time is interpolated to the band edge.
proc linkmeas::last_outside {times values low high} {
    set index [llength $values]
    while {[incr index -1] >= 0} {
        set value [lindex $values $index]
        if {$value < $low || $value > $high} {
            break
        }
    }
    if {$index < 0} {
        return -Inf
    }
    if {$index == [llength $values] - 1} {
        return [lindex $times end]
    }
    set t0 [lindex $times $index]
    set t1 [lindex $times $index+1]
    set v0 [lindex $values $index]
    set v1 [lindex $values $index+1]
    return [level_time $t0 $v0 $t1 $v1 [expr {$v0 < $low ? $low : $high}]]
}

# Find when a column first reaches a level, or fail
proc linkmeas::first_reach {times values level what} {
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 $times v1 $values {
        if {$v1 >= $level} {
            return [level_time $t0 $v0 $t1 $v1 $level]
        }
        set t0 $t1
        set v0 $v1
    }
    fail "$what never reaches [format %.3g $level] V"
}

# Measure receiver start-up in each case: from the later supply at 90%
# to a correct rxout and a settled receiver current
proc linkmeas::startup {wave cases {window 40e-9}} {
    set times [column $wave time]
    set supply [supply $wave]
    set end [lindex $times end]
    set middle [expr {$end - $window / 2.0}]
    if {$end - $window <= [lindex $times 0]} {
        fail "the record is shorter than the [ns $window] ns settling window"
    }

    set result [dict create]
    foreach {name data} $cases {
        set receiver [column $wave rx_$name]
        set transmitter [column $wave tx_$name]
        set output [column $wave out_$name]
        set current [column $wave irx_$name]

        # find the later supply at 90%
        set level [expr {0.9 * $supply}]
        set ready [expr {max([first_reach $times $receiver $level "vdd_rx of case $name"],
                             [first_reach $times $transmitter $level "vdd_tx of case $name"])}]

        # take the final current and check that it has stopped
        set final [mean $times $current $middle $end]
        set before [mean $times $current [expr {$end - $window}] $middle]
        if {!($final > 0)} {
            fail "the receiver of case $name draws no current at the end of the record"
        }
        if {abs($before - $final) > 0.02 * $final} {
            fail "the receiver current of case $name still moves in the last [ns $window] ns"
        }

        # find the last wrong moment
        if {$data} {
            set low [expr {0.9 * $supply}]
            set high Inf
        } else {
            set low -Inf
            set high [expr {0.1 * $supply}]
        }
        set last [lindex $output end]
        if {$last < $low || $last > $high} {
            fail "rxout of case $name ends at [format %.3g $last] V, which is wrong for data $data"
        }
        set wrong [last_outside $times $output $low $high]
        set drifting [last_outside $times $current [expr {0.9 * $final}] [expr {1.1 * $final}]]
        if {$drifting >= $middle} {
            fail "the receiver current of case $name leaves its final band in the last [ns [expr {$window / 2.0}]] ns"
        }

        set settle [expr {max(0.0, max($wrong, $drifting) - $ready)}]
        dict set result $name [dict create settle_ns [expr {$settle * 1e9}] \
            current_ua [expr {$final * 1e6}] ready_ns [expr {$ready * 1e9}]]
    }
    return $result
}

# Split the delay of every transition into the five stages of the link:
# d to share start, the share window, share end to pull-up on, pull-up on
# to far-end crossing, and far-end crossing to rxout. The worst of each
# stage is returned in ns, with the best receiver stage and the mean window
# of rising and falling edges after a run and of edges after a single bit.
proc linkmeas::stages {wave bits warmup period} {
    set count [llength $bits]
    if {$warmup < 2 || $warmup >= $count} {
        fail "warm-up of $warmup bits leaves no measured transition in $count bits"
    }

    # fetch every column first
    set times [column $wave time]
    foreach name {d pass_on up_p up_n far_p far_n rxout clk} {
        set $name [column $wave $name]
    }
    set half [expr {[supply $wave] / 2.0}]
    set difference {}
    foreach p $far_p n $far_n {
        lappend difference [expr {$p - $n}]
    }

    # list the crossings of each node
    set data_edges [crossings $times $d $half]
    set share_edges [crossings $times $pass_on $half]
    set edges(1) [crossings $times $up_p $half]
    set edges(0) [crossings $times $up_n $half]
    set far_edges [crossings $times $difference 0.0]
    set output_edges [crossings $times $rxout $half]
    set first [next_crossing [crossings $times $clk $half] 1 -Inf]
    if {$first eq ""} {
        fail "clk never rises through vdd/2"
    }

    set worst [dict create share -Inf window -Inf close -Inf far -Inf rx -Inf]
    set best_rx Inf
    foreach kind {rise fall single} {
        set windows($kind) {}
    }
    set transitions 0
    for {set k $warmup} {$k < $count} {incr k} {
        set bit [lindex $bits $k]
        if {$bit == [lindex $bits $k-1]} {
            continue
        }
        incr transitions
        set direction [expr {$bit ? 1 : -1}]
        set line [expr {$bit ? "p" : "n"}]
        set launch [expr {$first + $k * $period}]

        # find each stage's edge within one bit of the d edge
        set input [next_crossing $data_edges $direction \
            [expr {$launch - $period / 2.0}] [expr {$launch + $period / 2.0}]]
        if {$input eq ""} {
            fail "the d pin does not cross vdd/2 at bit $k"
        }
        set limit [expr {$input + $period}]
        set share [next_crossing $share_edges 1 $input $limit]
        if {$share eq ""} {
            fail "pass_on does not rise within a bit of the d edge of bit $k"
        }
        set share_end [next_crossing $share_edges -1 $share $limit]
        if {$share_end eq ""} {
            fail "pass_on does not fall within a bit of the d edge of bit $k"
        }
        set pullup [next_crossing $edges($bit) 1 $input $limit]
        if {$pullup eq ""} {
            fail "the pull-up gate of line $line does not rise within a bit of the d edge of bit $k"
        }
        set far [next_crossing $far_edges $direction $input $limit]
        if {$far eq ""} {
            fail "the far ends do not cross within a bit of the d edge of bit $k"
        }
        set output [next_crossing $output_edges $direction $input $limit]
        if {$output eq ""} {
            fail "rxout does not follow within a bit of the d edge of bit $k"
        }

        # keep the worst of each stage
        set window [expr {$share_end - $share}]
        foreach {name value} [list share [expr {$share - $input}] window $window \
                close [expr {$pullup - $share_end}] far [expr {$far - $pullup}] \
                rx [expr {$output - $far}]] {
            if {$value > [dict get $worst $name]} {
                dict set worst $name $value
            }
        }
        set best_rx [expr {min($best_rx, $output - $far)}]

        # sort the window by the run before the edge
        if {[lindex $bits $k-1] != [lindex $bits $k-2]} {
            lappend windows(single) $window
        } elseif {$bit} {
            lappend windows(rise) $window
        } else {
            lappend windows(fall) $window
        }
    }
    if {$transitions == 0} {
        fail "the measured bits hold no transition, so no stage can be measured"
    }

    set result [dict create transitions $transitions]
    dict for {name value} $worst {
        dict set result stage_${name}_ns [expr {$value * 1e9}]
    }
    dict set result stage_rx_min_ns [expr {$best_rx * 1e9}]
    set means {}
    foreach kind {rise fall single} what {"rising edge after a run" "falling edge after a run" "edge after a single bit"} {
        if {[llength $windows($kind)] == 0} {
            fail "the measured bits hold no $what, so its window is not measured"
        }
        set mean [expr {[tcl::mathop::+ {*}$windows($kind)] / [llength $windows($kind)]}]
        dict set result window_${kind}_ns [expr {$mean * 1e9}]
        lappend means $mean
    }
    dict set result window_spread_pct [expr {100.0 * ([tcl::mathfunc::max {*}$means] / [tcl::mathfunc::min {*}$means] - 1.0)}]
    return $result
}

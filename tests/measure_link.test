# PRBS7 link measurement tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts linkmeas.tcl]
set script [file join $root scripts measure_link.tcl]
set cases [file join $root tests cases]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_link-[pid]]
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
    set times [lsort -real -unique $times]
    set out [open $path w]
    puts $out " time [dict keys $signals]"
    foreach time $times {
        set row [format " %.12e" $time]
        dict for {name points} $signals {
            append row [format " %.9e" [pwl_at $points $time]]
        }
        puts $out $row
    }
    close $out
    return $path
}

# Build the edges of a bit stream, one ramp per change. Each edge starts
# at its offset from the launch and lasts one edge time.
proc bit_points {bits low high start period edge {rise_offset 0} {fall_offset 0}} {
    set level [lindex $bits 0]
    set points [list 0 [expr {$level ? $high : $low}]]
    set index 0
    foreach bit $bits {
        if {$bit != $level} {
            set time [expr {$start + $index * $period + ($bit ? $rise_offset : $fall_offset)}]
            lappend points $time [expr {$level ? $high : $low}]
            lappend points [expr {$time + $edge}] [expr {$bit ? $high : $low}]
            set level $bit
        }
        incr index
    }
    return $points
}

# Build a synthetic link record. rxout follows d with the given rising
# and falling delays between vdd/2 crossings, and the lines settle to
# their high levels 1 ns after the d edge.
proc link_wave {name args} {
    global scratch
    set options [dict merge {
        bits "" period 5e-9 start 5e-9 edge 100e-12 vdd 1.2
        rise 1.1e-9 fall 1.1e-9 flip {} high_p 0.4 high_n 0.4 low 0.0
        i_drv {0 0} i_tx {0 0} i_rx {0 0} drop {} stop "" swap 0
        share_rise 0.1e-9 share_fall 0.1e-9 pass_width 0.15e-9
        pass_rise "" pass_fall "" pass_single "" pass_stuck 0
        up_rise 0.3e-9 up_fall 0.3e-9 up_off 0.0 swap_up 0
    } $args]
    dict with options {}
    if {$bits eq ""} {
        set bits [prbs_bits]
    }
    set count [llength $bits]
    if {$stop eq ""} {
        set stop [expr {$start + ($count + 0.5) * $period + 1e-9}]
    }

    # clock and data
    set clk [list 0 0]
    for {set k 0} {$k <= $count} {incr k} {
        set launch [expr {$start + $k * $period}]
        lappend clk $launch 0 [expr {$launch + $edge}] $vdd
        lappend clk [expr {$launch + $period / 2.0}] $vdd [expr {$launch + $period / 2.0 + $edge}] 0
    }
    set d [bit_points $bits 0 $vdd $start $period $edge]

    # receiver output, with any flipped bits
    set received $bits
    foreach k $flip {
        lset received $k [expr {1 - [lindex $received $k]}]
    }
    set rxout [bit_points $received 0 $vdd $start $period $edge $rise $fall]

    # far ends, one line high per bit
    set settle [expr {1e-9 - $edge / 2.0}]
    set inverse {}
    foreach bit $bits {
        lappend inverse [expr {1 - $bit}]
    }
    set far_p [bit_points $bits $low $high_p [expr {$start + $edge / 2.0}] $period $settle]
    set far_n [bit_points $inverse $low $high_n [expr {$start + $edge / 2.0}] $period $settle]
    if {$swap} {
        lassign [list $far_n $far_p] far_p far_n
    }

    # share pulse and pull-up gates, each edge offset from the launch
    set pass_on [list 0 0]
    set up_p [list 0 [expr {[lindex $bits 0] ? $vdd : 0}]]
    set up_n [list 0 [expr {[lindex $bits 0] ? 0 : $vdd}]]
    set level [lindex $bits 0]
    for {set k 1} {$k < $count} {incr k} {
        set bit [lindex $bits $k]
        if {$bit == $level} {
            continue
        }
        set launch [expr {$start + $k * $period}]
        set share [expr {$launch + ($bit ? $share_rise : $share_fall)}]
        set width [expr {$bit ? $pass_rise : $pass_fall}]
        if {$k >= 2 && [lindex $bits $k-1] != [lindex $bits $k-2]} {
            set width $pass_single
        }
        if {$width eq ""} {
            set width $pass_width
        }
        lappend pass_on $share 0 [expr {$share + $edge}] $vdd
        if {!$pass_stuck} {
            lappend pass_on [expr {$share + $width}] $vdd [expr {$share + $width + $edge}] 0
        }
        set on [expr {$launch + ($bit ? $up_rise : $up_fall)}]
        set off [expr {$launch + $up_off}]
        if {$bit} {
            lappend up_n $off $vdd [expr {$off + $edge}] 0
            lappend up_p $on 0 [expr {$on + $edge}] $vdd
        } else {
            lappend up_p $off $vdd [expr {$off + $edge}] 0
            lappend up_n $on 0 [expr {$on + $edge}] $vdd
        }
        set level $bit
    }
    if {$swap_up} {
        lassign [list $up_n $up_p] up_p up_n
    }

    set signals [dict create clk $clk d $d vdd [list 0 $vdd] rxout $rxout \
        far_p $far_p far_n $far_n i_drv $i_drv i_tx $i_tx i_rx $i_rx \
        pass_on $pass_on up_p $up_p up_n $up_n]
    foreach column $drop {
        dict unset signals $column
    }
    dict for {column points} $signals {
        set kept {}
        foreach {time value} $points {
            if {$time < $stop} {
                lappend kept $time $value
            }
        }
        dict set signals $column [lappend kept $stop [pwl_at $points $stop]]
    }
    return [write_wave [file join $scratch $name.txt] $signals]
}

# Read the committed PRBS7 record
proc prbs_bits {} {
    global root
    return [linkmeas::read_bits [file join $root benches stim prbs7_200.bits]]
}

proc bits_file {} {
    global root
    return [file join $root benches stim prbs7_200.bits]
}

# Run the measurement script and return its exit code and output
proc measure {args} {
    global script
    set command [list [info nameofexecutable] $script --period 5n --warmup 8 --bits [bits_file] {*}$args]
    set code [catch {exec {*}$command 2>@1} output]
    return [list $code $output]
}

# Read one printed figure
proc figure {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        error "no figure $name in:\n$output"
    }
    return $value
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

# Measure a wave through the library
proc measured {wave} {
    return [linkmeas::link [linkmeas::read_wave $wave] [prbs_bits] 8 5e-9]
}

puts "measure_link.test: writing synthetic records in $scratch"

# capture edge
test capture-1.1 {rxout 1.1 ns behind d reads every bit} -body {
    lassign [measure --wave [link_wave delay11 rise 1.1e-9 fall 1.1e-9]] code output
    list $code [figure $output errors] [figure $output bits]
} -result {0 0 127}

test capture-1.2 {rxout 2.4 ns behind d reads every bit} -body {
    lassign [measure --wave [link_wave delay24 rise 2.4e-9 fall 2.4e-9]] code output
    list $code [figure $output errors] [figure $output bits]
} -result {0 0 127}

test capture-1.3 {one flipped bit counts exactly one error} -body {
    # bits 8 to 13 are a run of zeros, so the flip moves no d edge
    lassign [measure --wave [link_wave flipped flip 10]] code output
    list $code [figure $output errors]
} -result {0 1}

test capture-1.4 {a flipped warm-up bit is not counted} -body {
    lassign [measure --wave [link_wave flipped_warmup flip 4]] code output
    list $code [figure $output errors]
} -result {0 0}

test capture-1.5 {a delay of one period and 0.1 ns fails the run} -body {
    lassign [measure --wave [link_wave late rise 5.1e-9 fall 5.1e-9]] code output
    list $code [regexp {bit period or more late} $output]
} -result {1 1}

test capture-1.6 {a delay of one period and 0.1 ns is read as errors} -body {
    set result [measured [link_wave late_errors rise 5.1e-9 fall 5.1e-9]]
    expr {[dict get $result errors] > 60 && [llength [dict get $result late]] > 0}
} -result 1

test capture-1.7 {rxout missing fails} -body {
    lassign [measure --wave [link_wave no_rxout drop rxout]] code output
    list $code [regexp {has no column rxout} $output]
} -result {1 1}

test capture-1.8 {inverted rxout fails the run} -body {
    # Every rxout edge trails the opposite d edge, so the last rising d
    # edge finds no rising rxout edge after it.
    set result [measured [link_wave inverted flip [lsearch -all [prbs_bits] *]]]
    list [dict get $result errors] [lindex [dict get $result missing] 0]
} -result {127 128}

test capture-1.9 {stuck rxout prints its errors and fails} -body {
    lassign [measure --wave [link_wave stuck_errors rise 1e-3 fall 1e-3]] code output
    list $code [figure $output errors] [regexp {delay_ns} $output] [regexp {(\d+) transitions without an rxout edge} $output -> count] $count
} -result {1 64 0 1 64}

# supply charge
test charge-2.1 {100 uA on vdd_drv is 0.5 pC per bit} -body {
    lassign [measure --wave [link_wave drv100 i_drv {0 100e-6}]] code output
    list $code [near [figure $output charge_pc] 0.5 0.001] [near [figure $output q_drv_pc] 0.5 0.001] \
        [figure $output q_tx_pc] [figure $output q_rx_pc]
} -result {0 1 1 0 0}

test charge-2.2 {each supply is kept apart and summed} -body {
    set result [measured [link_wave parts i_tx {0 100e-6} i_rx {0 50e-6}]]
    list [near [dict get $result q_drv_pc] 0 1e-9] [near [dict get $result q_tx_pc] 0.5 0.001] \
        [near [dict get $result q_rx_pc] 0.25 0.001] [near [dict get $result charge_pc] 0.75 0.001]
} -result {1 1 1 1}

test charge-2.3 {charge in the warm-up and after the last bit is left out} -body {
    # The window runs from the launch of bit 8 (45.05 ns) to 680.05 ns.
    set pulses {0 100e-6 44e-9 100e-6 44.01e-9 0 681e-9 0 681.01e-9 100e-6}
    set result [measured [link_wave outside i_rx $pulses]]
    near [dict get $result q_rx_pc] 0 1e-6
} -result 1

test charge-2.4 {current drawn back into a supply counts negative} -body {
    set result [measured [link_wave returned i_drv {0 -100e-6}]]
    near [dict get $result q_drv_pc] -0.5 0.001
} -result 1

# far-end swing
test swing-3.1 {known line levels give the swing} -body {
    lassign [measure --wave [link_wave levels high_p 0.4 high_n 0.4 low 0.02]] code output
    list $code [near [figure $output swing_min_mv] 380 0.01] [near [figure $output swing_max_mv] 380 0.01]
} -result {0 1 1}

test swing-3.2 {the low line p and the high line n are picked} -body {
    set result [measured [link_wave p_low high_p 0.35 high_n 0.45]]
    list [near [dict get $result swing_min_mv] 350 0.01] [near [dict get $result swing_max_mv] 450 0.01]
} -result {1 1}

test swing-3.3 {the high line p and the low line n are picked} -body {
    set result [measured [link_wave n_low high_p 0.45 high_n 0.35]]
    list [near [dict get $result swing_min_mv] 350 0.01] [near [dict get $result swing_max_mv] 450 0.01]
} -result {1 1}

test swing-3.4 {swapped lines give a negative swing} -body {
    set result [measured [link_wave swapped swap 1]]
    list [near [dict get $result swing_min_mv] -400 0.01] [near [dict get $result swing_max_mv] -400 0.01]
} -result {1 1}

test swing-3.5 {the swing is sampled 0.2 ns before the bit ends} -body {
    # The lines settle 1 ns after the d edge. With 1.1 ns bits the sample
    # falls 0.9 ns after the edge, on the ramp of every changed bit, while
    # bits that hold their level stay at 400 mV.
    set bits [prbs_bits]
    set wave [link_wave fast_bits period 1.1e-9 start 1.1e-9 rise 0.3e-9 fall 0.3e-9]
    set result [linkmeas::link [linkmeas::read_wave $wave] $bits 8 1.1e-9]
    expr {[dict get $result swing_min_mv] < 399 && [dict get $result swing_max_mv] > 399.9}
} -result 1

# delay
test delay-4.1 {known delay} -body {
    lassign [measure --wave [link_wave delay13 rise 1.3e-9 fall 1.3e-9]] code output
    list $code [near [figure $output delay_ns] 1.3 1e-6]
} -result {0 1}

test delay-4.2 {slow rising edge is the worst} -body {
    set result [measured [link_wave rise_slow rise 1.6e-9 fall 1.2e-9]]
    near [dict get $result delay_ns] 1.6 1e-6
} -result 1

test delay-4.3 {slow falling edge is the worst} -body {
    set result [measured [link_wave fall_slow rise 1.2e-9 fall 1.6e-9]]
    near [dict get $result delay_ns] 1.6 1e-6
} -result 1

test delay-4.4 {rxout stuck low fails} -body {
    lassign [measure --wave [link_wave stuck rise 1e-3 fall 1e-3]] code output
    list $code [regexp {rxout does not follow the d edge} $output]
} -result {1 1}

# capture margins
test margin-5.1 {setup and hold with known delays} -body {
    lassign [measure --wave [link_wave margins rise 1.1e-9 fall 2.4e-9]] code output
    list $code [near [figure $output setup_ns] 2.6 1e-6] [near [figure $output hold_ns] 1.1 1e-6]
} -result {0 1 1}

test margin-5.2 {setup and hold with the delays swapped} -body {
    set result [measured [link_wave margins_swapped rise 2.4e-9 fall 1.1e-9]]
    list [near [dict get $result setup_ns] 2.6 1e-6] [near [dict get $result hold_ns] 1.1 1e-6]
} -result {1 1}

# missing and garbled inputs
test input-6.1 {missing wave file fails} -body {
    lassign [measure --wave [file join $scratch absent.txt]] code output
    list $code [regexp {does not exist} $output]
} -result {1 1}

test input-6.2 {empty wave file fails} -body {
    lassign [measure --wave [file join $cases empty.txt]] code output
    list $code [regexp {is empty} $output]
} -result {1 1}

test input-6.3 {non-numeric field fails} -body {
    lassign [measure --wave [file join $cases garbled.txt]] code output
    list $code [regexp {line 3 has a field 'nan\?' that is not a number} $output]
} -result {1 1}

test input-6.4 {short row fails} -body {
    lassign [measure --wave [file join $cases short_row.txt]] code output
    list $code [regexp {line 4 has 9 fields, the header names 10} $output]
} -result {1 1}

test input-6.5 {wrong period fails} -body {
    set wave [link_wave period_check]
    set command [list [info nameofexecutable] $script --period 4n --warmup 8 --bits [bits_file] --wave $wave]
    list [catch {exec {*}$command 2>@1} output] [regexp {does not match the record} $output]
} -result {1 1}

test input-6.6 {garbled period fails} -body {
    set command [list [info nameofexecutable] $script --period 5q --warmup 8 --bits [bits_file] --wave [link_wave garbled_period]]
    list [catch {exec {*}$command 2>@1} output] [regexp {cannot read '5q'} $output]
} -result {1 1}

test input-6.7 {record that ends early fails} -body {
    lassign [measure --wave [link_wave cut stop 400e-9]] code output
    list $code [regexp {before the last sample} $output]
} -result {1 1}

test input-6.8 {missing supply current column fails} -body {
    lassign [measure --wave [link_wave no_itx drop i_tx]] code output
    list $code [regexp {has no column i_tx} $output]
} -result {1 1}

test input-6.9 {missing bits file fails} -body {
    set command [list [info nameofexecutable] $script --period 5n --warmup 8 --bits [file join $scratch absent.bits] --wave [link_wave bits_missing]]
    list [catch {exec {*}$command 2>@1} output] [regexp {bits file .* does not exist} $output]
} -result {1 1}

test input-6.10 {garbled bits file fails} -body {
    set command [list [info nameofexecutable] $script --period 5n --warmup 8 --bits [file join $cases garbled.bits] --wave [link_wave bits_garbled]]
    list [catch {exec {*}$command 2>@1} output] [regexp {line 3 holds more than 0 and 1} $output]
} -result {1 1}

test input-6.11 {bits file no longer than the warm-up fails} -body {
    set command [list [info nameofexecutable] $script --period 5n --warmup 8 --bits [file join $cases warmup_only.bits] --wave [link_wave bits_short]]
    list [catch {exec {*}$command 2>@1} output] [regexp {no more than the 8 warm-up bits} $output]
} -result {1 1}

test input-6.12 {bits file of another record fails} -body {
    set bits [lreplace [prbs_bits] 30 30 [expr {1 - [lindex [prbs_bits] 30]}]]
    set path [file join $scratch other.bits]
    set out [open $path w]
    puts $out "# other record\n[join $bits {}]"
    close $out
    set command [list [info nameofexecutable] $script --period 5n --warmup 8 --bits $path --wave [link_wave bits_other]]
    list [catch {exec {*}$command 2>@1} output] [regexp {in bit 30 where the bits file} $output]
} -result {1 1}

test input-6.13 {no wave and no SIGNOFF_DIR fails} -body {
    set saved [array get env SIGNOFF_DIR]
    unset -nocomplain env(SIGNOFF_DIR)
    lassign [measure] code output
    array set env $saved
    list $code [regexp {SIGNOFF_DIR is not set} $output]
} -result {1 1}

test input-6.14 {wave read from SIGNOFF_DIR} -body {
    set folder [file join $scratch run]
    file mkdir $folder
    file copy -force [link_wave signoff_dir] [file join $folder link.txt]
    set saved [array get env SIGNOFF_DIR]
    set env(SIGNOFF_DIR) $folder
    lassign [measure] code output
    unset env(SIGNOFF_DIR)
    array set env $saved
    list $code [figure $output errors]
} -result {0 0}

test input-6.15 {unknown option fails} -body {
    lassign [measure --wave [link_wave options] --sample 1n] code output
    list $code [regexp {unknown option '--sample'} $output]
} -result {1 1}

test input-6.16 {garbled warm-up fails} -body {
    set command [list [info nameofexecutable] $script --period 5n --warmup eight --bits [bits_file] --wave [link_wave warmup_word]]
    list [catch {exec {*}$command 2>@1} output] [regexp {not a whole number} $output]
} -result {1 1}

test input-6.17 {wave without a time column fails} -body {
    lassign [measure --wave [file join $cases no_time.txt]] code output
    list $code [regexp {does not start with a time column} $output]
} -result {1 1}

# delay stages
proc stages {wave} {
    return [linkmeas::stages [linkmeas::read_wave $wave] [prbs_bits] 8 5e-9]
}

proc stage_list {result} {
    set values {}
    foreach name {share window close far rx} {
        lappend values [format %.3f [dict get $result stage_${name}_ns]]
    }
    return $values
}

proc window_list {result} {
    set values {}
    foreach name {window_rise_ns window_fall_ns window_single_ns window_spread_pct} {
        lappend values [format %.3f [dict get $result $name]]
    }
    return $values
}

test stage-8.1 {known stages add up to the delay} -body {
    # d crosses 0.05 ns after the launch, pass_on rises at 0.15 ns and
    # falls at 0.3 ns, the pull-up gate rises at 0.35 ns, the far ends
    # cross at 0.525 ns and rxout at 1.15 ns.
    lassign [measure --wave [link_wave stages_known] --stages yes] code output
    list $code [figure $output stage_share_ns] [figure $output stage_window_ns] \
        [figure $output stage_close_ns] [figure $output stage_far_ns] \
        [figure $output stage_rx_ns] [figure $output stage_rx_min_ns] [figure $output delay_ns]
} -result {0 0.1 0.15 0.05 0.175 0.625 0.625 1.1}

test stage-8.2 {a late share on rising edges is the worst} -body {
    # The pull-up gates keep their times, so the other edge sets the
    # worst close stage.
    stage_list [stages [link_wave share_rising share_rise 0.2e-9 share_fall 0.1e-9]]
} -result {0.200 0.150 0.050 0.175 0.625}

test stage-8.3 {a late share on falling edges is the worst} -body {
    stage_list [stages [link_wave share_falling share_rise 0.1e-9 share_fall 0.2e-9]]
} -result {0.200 0.150 0.050 0.175 0.625}

test stage-8.4 {a late pull-up of line p is the worst} -body {
    stage_list [stages [link_wave up_rising up_rise 0.4e-9 up_fall 0.3e-9]]
} -result {0.100 0.150 0.150 0.175 0.625}

test stage-8.5 {a late pull-up of line n is the worst} -body {
    stage_list [stages [link_wave up_falling up_rise 0.3e-9 up_fall 0.4e-9]]
} -result {0.100 0.150 0.150 0.175 0.625}

test stage-8.6 {a slow falling rxout is the worst receiver stage} -body {
    set result [stages [link_wave rx_falling rise 1.1e-9 fall 1.3e-9]]
    list {*}[stage_list $result] [format %.3f [dict get $result stage_rx_min_ns]]
} -result {0.100 0.150 0.050 0.175 0.825 0.625}

test stage-8.7 {a slow rising rxout is the worst receiver stage} -body {
    set result [stages [link_wave rx_rising rise 1.3e-9 fall 1.1e-9]]
    list {*}[stage_list $result] [format %.3f [dict get $result stage_rx_min_ns]]
} -result {0.100 0.150 0.050 0.175 0.825 0.625}

test stage-8.15 {windows are sorted by edge and by the run before it} -body {
    window_list [stages [link_wave window_kinds pass_rise 0.2e-9 pass_fall 0.15e-9 pass_single 0.1e-9]]
} -result {0.200 0.150 0.100 100.000}

test stage-8.16 {a long window after a single bit is the worst} -body {
    set result [stages [link_wave window_single pass_rise 0.1e-9 pass_fall 0.15e-9 pass_single 0.2e-9]]
    list {*}[window_list $result] [format %.3f [dict get $result stage_window_ns]]
} -result {0.100 0.150 0.200 100.000 0.200}

test stage-8.17 {a long falling window is the worst} -body {
    set result [stages [link_wave window_fall pass_rise 0.15e-9 pass_fall 0.3e-9 pass_single 0.15e-9]]
    list {*}[window_list $result] [format %.3f [dict get $result stage_window_ns]] \
        [format %.3f [dict get $result stage_close_ns]]
} -result {0.150 0.300 0.150 100.000 0.300 0.050}

test stage-8.18 {a share that never ends fails} -body {
    lassign [measure --wave [link_wave pass_stuck pass_stuck 1] --stages yes] code output
    list $code [regexp {pass_on does not fall within a bit} $output]
} -result {1 1}

test stage-8.19 {a record without single bits fails} -body {
    set bits [lrepeat 40 0 0 1 1]
    set wave [linkmeas::read_wave [link_wave runs_only bits $bits]]
    list [catch {linkmeas::stages $wave $bits 8 5e-9} message] [regexp {no edge after a single bit} $message]
} -result {1 1}

test stage-8.20 {a warm-up of one bit fails} -body {
    set wave [linkmeas::read_wave [link_wave short_warmup]]
    list [catch {linkmeas::stages $wave [prbs_bits] 1 5e-9} message] [regexp {warm-up of 1 bits} $message]
} -result {1 1}

test stage-8.8 {pull-up gates of the wrong lines fail} -body {
    lassign [measure --wave [link_wave up_swapped swap_up 1] --stages yes] code output
    list $code [regexp {pull-up gate of line . does not rise within a bit} $output]
} -result {1 1}

test stage-8.9 {swapped far ends fail} -body {
    lassign [measure --wave [link_wave far_swapped swap 1] --stages yes] code output
    list $code [regexp {far ends do not cross within a bit} $output]
} -result {1 1}

test stage-8.10 {missing pass_on fails} -body {
    lassign [measure --wave [link_wave no_pass drop pass_on] --stages yes] code output
    list $code [regexp {has no column pass_on} $output]
} -result {1 1}

test stage-8.11 {missing pull-up gate fails} -body {
    lassign [measure --wave [link_wave no_up drop up_n] --stages yes] code output
    list $code [regexp {has no column up_n} $output]
} -result {1 1}

test stage-8.12 {a share that never starts fails} -body {
    lassign [measure --wave [link_wave no_share share_rise 6e-9 share_fall 6e-9] --stages yes] code output
    list $code [regexp {pass_on does not rise within a bit} $output]
} -result {1 1}

test stage-8.13 {garbled stages option fails} -body {
    lassign [measure --wave [link_wave stages_word] --stages maybe] code output
    list $code [regexp {neither yes nor no} $output]
} -result {1 1}

test stage-8.14 {stages are not printed unless asked for} -body {
    lassign [measure --wave [link_wave stages_off]] code output
    list $code [regexp {stage_} $output]
} -result {0 0}

# committed stimulus through the measurement
proc stimulus_wave {rate delay} {
    global root scratch
    set deck [file join $root benches stim prbs7_$rate.sp]
    set clk [pwl_source $deck vclock]
    set d [pwl_source $deck vdata]
    set stop [expr {[lindex $clk end-1] + 1e-9}]
    lappend clk $stop [lindex $clk end]
    lappend d $stop [lindex $d end]
    set rxout {}
    foreach {time value} $d {
        lappend rxout [expr {$time + $delay}] $value
    }
    set rxout [linsert $rxout 0 0 [lindex $d 1]]
    lappend rxout $stop [lindex $d end]
    set signals [dict create clk $clk d $d vdd {0 1.2} rxout $rxout \
        far_p {0 0.4} far_n {0 0} i_drv {0 0} i_tx {0 0} i_rx {0 0}]
    return [write_wave [file join $scratch stimulus_$rate.txt] $signals]
}

# Read one PWL source of a stimulus deck, with {vdd} at 1.2 V
proc pwl_source {deck name} {
    set handle [open $deck r]
    set text [read $handle]
    close $handle
    set text [string map {"\n+" " " "{vdd}" 1.2} $text]
    if {![regexp "(?n)^$name \\S+ 0 pwl\\((\[^)\]*)\\)" $text -> body]} {
        error "no source $name in $deck"
    }
    set points {}
    foreach {time value} $body {
        lappend points [linkmeas::seconds $time] $value
    }
    return $points
}

test stimulus-7.1 {200 Mb/s stimulus and bits agree with the measurement} -body {
    set wave [stimulus_wave 200 1.5e-9]
    set command [list [info nameofexecutable] $script --period 5n --warmup 8 --bits [bits_file] --wave $wave]
    list [catch {exec {*}$command 2>@1} output] [figure $output errors] [figure $output bits] [near [figure $output delay_ns] 1.5 1e-6]
} -result {0 0 127 1}

test stimulus-7.2 {400 Mb/s stimulus and bits agree with the measurement} -body {
    set wave [stimulus_wave 400 1.5e-9]
    set bits [file join $root benches stim prbs7_400.bits]
    set command [list [info nameofexecutable] $script --period 2.5n --warmup 8 --bits $bits --wave $wave]
    list [catch {exec {*}$command 2>@1} output] [figure $output errors] [figure $output bits]
} -result {0 0 127}

test stimulus-7.3 {400 Mb/s options against the 200 Mb/s record fail} -body {
    set wave [stimulus_wave 200 1.0e-9]
    set bits [file join $root benches stim prbs7_400.bits]
    set command [list [info nameofexecutable] $script --period 2.5n --warmup 8 --bits $bits --wave $wave]
    list [catch {exec {*}$command 2>@1} output] [regexp {period does not match} $output]
} -result {1 1}

test stimulus-7.4 {200 Mb/s options against the 400 Mb/s record fail} -body {
    set wave [stimulus_wave 400 1.0e-9]
    set command [list [info nameofexecutable] $script --period 5n --warmup 8 --bits [bits_file] --wave $wave]
    list [catch {exec {*}$command 2>@1} output] [regexp {before the last sample} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests

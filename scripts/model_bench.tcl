#!/usr/bin/env tclsh
# Link model bench

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts modelfit.tcl]
source [file join $root scripts prbs7_stim.tcl]

namespace eval bench {
    variable period 5e-9
    variable warmup 8
    variable periods 1010
    variable pattern_bits 24
    variable pattern_warmup 4
    variable replay_from 15e-9
    variable replay_to 65e-9
    variable replay_step 20e-12
    variable stops {driver 65e-9 rx 50e-9 prbs7 684e-9 save1010 120e-9}
    variable running [dict create]
}

proc bench::say {message} {
    puts "model_bench: $message"
    flush stdout
}

proc bench::figure {name value} {
    puts [format "%s = %.5g" $name $value]
    flush stdout
}

proc bench::count {name value} {
    puts [format "%s = %d" $name $value]
    flush stdout
}

# Read the settings that signoff gives a command bench
proc bench::settings {} {
    set result [dict create]
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_VDD SPICE_USERINIT_DIR PDK_ROOT} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            linkmeas::fail "$name is not set"
        }
        dict set result $name $::env($name)
    }
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![file isfile [dict get $result $name]]} {
            linkmeas::fail "$name [dict get $result $name] does not exist"
        }
    }

    # The kit's compact models load from signoff's own .spiceinit
    set spiceinit [file join [dict get $result SPICE_USERINIT_DIR] .spiceinit]
    if {![file isfile $spiceinit]} {
        linkmeas::fail "signoff's $spiceinit does not exist"
    }
    return $result
}

# Complete a deck template with the corner's header (models, options and
# seed), the cells and the kit's standard cells, after its title line
proc bench::write_deck {template target settings} {
    global root
    set lines [split [linkmeas::read_text $template "deck template"] \n]
    set stdcell [file join [dict get $settings PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file isfile $stdcell]} {
        linkmeas::fail "the kit has no standard-cell netlist $stdcell"
    }
    set body [string map [list {$ROOT} $root] [join [lrange $lines 1 end] \n]]
    set out [open $target w]
    puts $out [lindex $lines 0]
    puts $out ".include [dict get $settings SIGNOFF_HEADER]"
    puts $out ".include [dict get $settings SIGNOFF_NETLIST]"
    puts $out ".include $stdcell"
    puts $out $body
    close $out
    return $target
}

# Start ngspice on a deck without waiting. Closing the channel waits.
proc bench::start_spice {name} {
    variable running
    say "ngspice $name.sp started"
    set channel [open |[list ngspice -b $name.sp >& $name.log] w]
    dict set running $channel [pid $channel]
    return $channel
}

# Stop the runs still going when the bench fails, so none outlives it
proc bench::stop_all {} {
    variable running
    dict for {channel process} $running {
        catch {exec kill {*}$process}
        catch {close $channel}
    }
    set running [dict create]
}

# Wait for a run and read its waves, failing on an error exit or a short record
proc bench::finish_spice {channel name} {
    variable stops
    variable running
    dict unset running $channel
    if {[catch {close $channel} message]} {
        linkmeas::fail "ngspice failed on $name.sp ($message), see $name.log"
    }
    set wave [linkmeas::read_wave $name.txt]
    set stop [dict get $stops $name]
    set end [lindex [linkmeas::column $wave time] end]
    if {$end < $stop * (1 - 1e-6)} {
        linkmeas::fail "$name.txt ends at [linkmeas::ns $end] ns, before the [linkmeas::ns $stop] ns of its run"
    }
    say "ngspice $name.sp done, [llength [linkmeas::column $wave time]] rows"
    return $wave
}

# Count transient operating points in a run log
proc bench::op_fallbacks {name} {
    global root
    set output [exec [info nameofexecutable] [file join $root scripts check_op.tcl] --log $name.log]
    if {![regexp -line {^op_fallbacks = (\d+)$} $output -> count]} {
        linkmeas::fail "check_op printed no count for $name.log"
    }
    return $count
}

# Write the replayed near ends of the driver run for the receiver run
proc bench::write_replay {path wave} {
    variable replay_from
    variable replay_to
    variable replay_step
    set times [linkmeas::column $wave time]
    set out [open $path w]
    puts $out "* near ends of the driver run with recycling on, from [linkmeas::ns $replay_from] ns"
    foreach line {p n} {
        set points [modelfit::replay $times [linkmeas::column $wave near_${line}_on] $replay_from $replay_to $replay_step]
        puts $out [prbs7::pwl_lines vnear_$line near_$line $points]
    }
    close $out
}

# Write a bits file, one line per 127 bits
proc bench::write_bits {path bits comment} {
    set out [open $path w]
    puts $out "# $comment"
    for {set k 0} {$k < [llength $bits]} {incr k 127} {
        puts $out [join [lrange $bits $k [expr {$k + 126}]] ""]
    }
    close $out
    return $path
}

# Run the model on a bits file and score its record
proc bench::run_model {name bits_path rc_en warmup} {
    set bits [linkmeas::read_bits $bits_path]
    if {[catch {exec vvp -n model.vvp +bits=$bits_path +record=$name.record +rc_en=$rc_en >& $name.vvp.log} message]} {
        linkmeas::fail "vvp failed on the $name record ($message), see $name.vvp.log"
    }
    set record [modelfit::read_record $name.record [expr {[llength $bits] + 1}]]
    set score [modelfit::score $bits $record $warmup]
    say "model on $name: [dict get $score bits] bits compared, [dict get $score errors] errors"
    return $score
}

proc bench::main {} {
    global root
    variable period
    variable warmup
    variable periods
    variable pattern_bits
    variable pattern_warmup

    set settings [settings]
    cd [dict get $settings SIGNOFF_DIR]
    say "corner [dict get $settings SIGNOFF_CORNER] at [dict get $settings SIGNOFF_VDD] V in [pwd]"
    foreach name {driver rx prbs7 save1010} {
        write_deck [file join $root benches model $name.sp] $name.sp $settings
    }

    # run the transistor links beside the block runs
    set link_run [start_spice prbs7]
    set pattern_run [start_spice save1010]

    # fit the driver core with its lines
    set driver_wave [finish_spice [start_spice driver] driver]
    set driver [modelfit::driver $driver_wave]
    write_replay rx_replay.sp $driver_wave

    # fit the receiver on the replayed line ends
    set receiver [modelfit::receiver [finish_spice [start_spice rx] rx]]
    set parameters [modelfit::parameters $driver $receiver]

    # The share after a single bit differs from that of an isolated edge,
    # so the model takes its share from the 1010 transistor links.
    set pattern_wave [finish_spice $pattern_run save1010]
    say [format "share of isolated edges %.4f" [dict get $parameters share]]
    dict set parameters share [modelfit::pattern_share $pattern_wave 20e-9 120e-9]
    dict for {name value} $parameters {
        say [format "parameter %s %.6g" $name $value]
    }

    # print the parameters
    figure swing_mv [expr {[dict get $parameters swing_v] * 1e3}]
    figure near_delay_ns [dict get $parameters near_delay_ns]
    figure near_rise_ns [dict get $parameters near_rise_ns]
    figure far_delay_ns [dict get $parameters far_delay_ns]
    figure rise_ns [dict get $parameters far_rise_ns]
    figure rx_delay_ns [dict get $parameters rx_delay_ns]
    figure rx_rise_ns [dict get $receiver rx_rise_ns]
    figure rx_fall_ns [dict get $receiver rx_fall_ns]
    figure c_line_pf [dict get $parameters c_line_pf]
    figure share_pct [expr {[dict get $parameters share] * 100}]
    figure q_edge_pc [dict get $parameters q_edge_pc]
    figure q_edge_rc_pc [dict get $parameters q_edge_rc_pc]
    set line_charge [expr {[dict get $parameters c_line_pf] * [dict get $parameters swing_v]}]
    figure q_transition_pc [expr {[dict get $parameters q_edge_pc] + $line_charge}]
    figure q_transition_rc_pc [expr {[dict get $parameters q_edge_rc_pc] + $line_charge * (1 - [dict get $parameters share] / 2)}]
    figure i_tx_ua [dict get $parameters i_tx_ua]
    figure i_rx_ua [dict get $parameters i_rx_ua]
    figure static_ua [expr {[dict get $parameters i_tx_ua] + [dict get $parameters i_rx_ua]}]

    # build the model with the corner's parameters
    modelfit::write_parameters model_parameters.svh $parameters
    if {[catch {exec iverilog -g2012 -I . -o model.vvp [file join $root model sagrel_link_model.sv] \
            [file join $root benches model link_model_tb.sv] >& iverilog.log} message]} {
        linkmeas::fail "iverilog failed ($message), see iverilog.log"
    }

    # run the model on the PRBS7 record, the long record and 1010
    set prbs7_bits [file join $root benches stim prbs7_200.bits]
    set short [run_model prbs7 $prbs7_bits 1 $warmup]
    set period_bits [prbs7::period]
    set long_bits {}
    for {set k 0} {$k < $periods} {incr k} {
        lappend long_bits {*}$period_bits
    }
    write_bits long.bits $long_bits "PRBS7, $periods periods"
    set long [run_model long long.bits 1 $modelfit::dropped]
    write_bits pattern.bits [lrepeat [expr {$pattern_bits / 2}] 1 0] "1010, $pattern_bits bits"
    set on [run_model pattern_on pattern.bits 1 $pattern_warmup]
    set off [run_model pattern_off pattern.bits 0 $pattern_warmup]

    # measure the transistor link as the prbs7 bench does
    set link_wave [finish_spice $link_run prbs7]
    set bits [linkmeas::read_bits $prbs7_bits]
    set link [linkmeas::link $link_wave $bits $warmup $period]
    if {[llength [dict get $link missing]] > 0 || [llength [dict get $link late]] > 0} {
        linkmeas::fail "the transistor link misses or delays a transition by a bit or more, so its charge is not compared"
    }
    # measure the transistor links on 1010 as the save1010 bench does, over
    # 20 bits after a 4-bit warm-up
    set pattern [modelfit::pattern_charges $pattern_wave 20e-9 120e-9 20]

    set fallbacks 0
    foreach name {driver rx prbs7 save1010} {
        incr fallbacks [op_fallbacks $name]
    }

    # compare and print
    count transistor_errors [dict get $link errors]
    figure transistor_charge_pc [dict get $link charge_pc]
    count model_errors [dict get $short errors]
    figure model_charge_pc [dict get $short charge_pc]
    figure charge_error_pct [modelfit::charge_error [dict get $short charge_pc] [dict get $link charge_pc]]
    count long_errors [dict get $long errors]
    count long_bits [dict get $long bits]
    figure long_charge_pc [dict get $long charge_pc]
    figure model_q_on_pc [dict get $on charge_pc]
    figure model_q_off_pc [dict get $off charge_pc]
    set model_saving [modelfit::saving [dict get $on charge_pc] [dict get $off charge_pc]]
    figure model_saving_pct $model_saving
    figure transistor_q_on_pc [dict get $pattern on]
    figure transistor_q_off_pc [dict get $pattern off]
    set transistor_saving [modelfit::saving [dict get $pattern on] [dict get $pattern off]]
    figure transistor_saving_pct $transistor_saving
    figure saving_error_pts [expr {abs($model_saving - $transistor_saving)}]
    say "model_saving_pct and transistor_saving_pct are the saving of recycling on 1010, of the model and of the transistor links, saving_error_pts their difference"
    count op_fallbacks $fallbacks
}

proc main {arguments} {
    if {[llength $arguments] > 0} {
        linkmeas::fail "usage: tclsh scripts/model_bench.tcl, in a command bench of signoff"
    }
    if {[catch {bench::main} message options]} {
        bench::stop_all
        return -options $options $message
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    linkmeas::run_main model_bench $argv
}

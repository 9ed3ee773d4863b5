#!/usr/bin/env tclsh
# Self-test logic through the OpenROAD flow

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable design sagrel_bist
    variable period_ns 5.0
    variable derate_pct 5.0
    variable corners {slow fast}
    variable libraries {
        slow sg13g2_stdcell_slow_1p08V_125C.lib
        fast sg13g2_stdcell_fast_1p32V_m40C.lib
    }
}

source [file join $flow::root scripts linkmeas.tcl]

proc flow::fail {message} {
    return -code error -errorcode {FLOW} $message
}

proc flow::write_text {path text} {
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
}


# Run folder inputs

proc flow::config_text {folder} {
    variable root
    variable design
    return [string map [list @ROOT@ $root @FOLDER@ $folder @DESIGN@ $design] {export DESIGN_NAME = @DESIGN@
export DESIGN_NICKNAME = @DESIGN@
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = @ROOT@/rtl/sagrel_bist.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = @FOLDER@/constraint.sdc
export NUM_CORES = 2

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.65

# repair both corners, with the derate in the SDC
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# tracks on the cells' own pin grid
export MAKE_TRACKS = @FOLDER@/make_tracks.tcl
export FASTROUTE_TCL = @FOLDER@/fastroute.tcl

# Place the fillers ahead of detailed routing, so the router's final
# violation count covers them. Decap cells are left out.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = @FOLDER@/fill.tcl
}]
}

proc flow::sdc_text {} {
    variable period_ns
    variable derate_pct
    set late [expr {1.0 + $derate_pct / 100.0}]
    set early [expr {1.0 - $derate_pct / 100.0}]
    return [string map [list @PERIOD@ $period_ns @LATE@ $late @EARLY@ $early] {current_design sagrel_bist

set clk_period @PERIOD@
create_clock -name clk -period $clk_period [get_ports clk]

# tester inputs and results
set_input_delay 1.0 -clock clk [get_ports {rst_n enable inject}]
set_output_delay 1.0 -clock clk [get_ports {locked error_count[*]}]

# rx_data is the receiver output, an asynchronous analog port. It is
# timed as arriving 2.0 ns after the launch edge, the link's delay limit.
set_input_delay 2.0 -clock clk [get_ports rx_data]

# tx_data drives the core's d pin, and the link's delay is counted from
# d. Keeping tx_data within 1.0 ns of the clock edge leaves the link the
# rest of the bit before the capture edge.
set_output_delay 4.0 -clock clk [get_ports tx_data]
set_load 0.01 [all_outputs]

set_timing_derate -late @LATE@
set_timing_derate -early @EARLY@
}]
}

proc flow::tracks_text {} {
    set text ""
    foreach layer {Metal1 Metal2 Metal3 Metal4 Metal5} {
        append text "make_tracks $layer -x_offset 0.0 -x_pitch 0.48 -y_offset 0.0 -y_pitch 0.42\n"
    }
    append text "make_tracks TopMetal1 -x_offset 1.46 -x_pitch 2.28 -y_offset 1.46 -y_pitch 2.28\n"
    append text "make_tracks TopMetal2 -x_offset 2.0 -x_pitch 4.0 -y_offset 2.0 -y_pitch 4.0\n"
    return $text
}

proc flow::fastroute_text {} {
    return {set_global_routing_layer_adjustment $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER) 0.3
set_routing_layers -signal $::env(MIN_ROUTING_LAYER)-$::env(MAX_ROUTING_LAYER)
}
}

proc flow::fill_text {} {
    return {filler_placement $::env(FILL_CELLS)
check_placement
}
}

# Time the routed design at one corner. The derate is measured on the
# worst register-to-register path by timing it again without the derate.
proc flow::sta_text {} {
    return {read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

puts "period = [get_property [get_clocks clk] period]"
puts "paths = [llength [find_timing_paths -path_delay max -group_path_count 1000 -endpoint_path_count 1]]"
puts "setup_slack = [sta::worst_slack -max]"
puts "hold_slack = [sta::worst_slack -min]"

proc path_arrival {check from to} {
    set ends [find_timing_paths -path_delay $check -from $from -to $to]
    if {[llength $ends] == 0} {
        error "no $check path from $from to $to"
    }
    return [get_property [lindex [get_property [lindex $ends 0] points] end] arrival]
}

set ends [find_timing_paths -path_delay max -from [all_registers -clock_pins] -to [all_registers -data_pins]]
set end [lindex $ends 0]
set from [get_full_name [get_property $end startpoint]]
set to [get_full_name [get_property $end endpoint]]
puts "derate_path = $from $to"
set late [path_arrival max $from $to]
set early [path_arrival min $from $to]
unset_timing_derate
puts "arrival_plain_max = [path_arrival max $from $to]"
puts "arrival_plain_min = [path_arrival min $from $to]"
puts "arrival_late = $late"
puts "arrival_early = $early"
}
}

# Reports

# Read one number printed as "name = value", exactly once
proc flow::figure {text name} {
    set lines [regexp -all -inline -line "^$name = .*$" $text]
    if {[llength $lines] == 0} {
        fail "no $name in the timing report"
    }
    if {[llength $lines] > 1} {
        fail "$name appears [llength $lines] times in the timing report"
    }
    set value [string trim [string range [lindex $lines 0] [string length "$name = "] end]]
    if {![string is double -strict $value] || [string match -nocase *inf* $value] || [string match -nocase *nan* $value]} {
        fail "cannot read $name '$value' as a finite number"
    }
    return [expr {double($value)}]
}

# Slack read from OpenSTA, which gives a huge value when nothing is timed
proc flow::slack {text name} {
    set value [figure $text $name]
    if {abs($value) > 1e6} {
        fail "$name $value means that no path was timed"
    }
    return $value
}

# Derate applied, the smaller of the late and the early share
proc flow::derate {plain_max plain_min late early} {
    if {$plain_max <= 0 || $plain_min <= 0} {
        fail "the derate path has no positive arrival"
    }
    set late_pct [expr {100.0 * ($late / $plain_max - 1.0)}]
    set early_pct [expr {100.0 * (1.0 - $early / $plain_min)}]
    return [expr {min($late_pct, $early_pct)}]
}

# Read the figures of one corner's timing report
proc flow::corner_figures {text} {
    if {[regexp -line {^\[(WARNING|ERROR) [^\]]*\].*$} $text line]} {
        fail "the timing run reports '$line'"
    }
    set paths [figure $text paths]
    if {$paths < 1} {
        fail "the timing report finds no path"
    }
    dict set result period [figure $text period]
    dict set result setup [slack $text setup_slack]
    dict set result hold [slack $text hold_slack]
    dict set result derate [derate [figure $text arrival_plain_max] [figure $text arrival_plain_min] \
        [figure $text arrival_late] [figure $text arrival_early]]
    return $result
}

# Count the violations that detailed routing left, from its report and
# its log, which must agree
proc flow::route_violations {report log} {
    set text [linkmeas::read_text $report "detailed-route report"]
    set count [regexp -all -line {^\s*violation type:} $text]
    set other [regexp -all -line {^\s*\S} $text]
    if {$count == 0 && $other > 0} {
        fail "detailed-route report $report lists no violation type"
    }

    set log_text [linkmeas::read_text $log "detailed-route log"]
    set totals [regexp -all -inline -line {Number of violations = (\d+)} $log_text]
    if {[llength $totals] == 0} {
        fail "detailed-route log $log gives no violation count"
    }
    set final [lindex $totals end]
    if {$final != $count} {
        fail "detailed-route log $log ends with $final violations, the report lists $count"
    }
    return $count
}

# Combine the corners into the printed figures. Every corner must have
# been timed at the same period, and the smallest derate stands.
proc flow::summary {figures violations} {
    set periods [lsort -unique -real [lmap {corner values} $figures {dict get $values period}]]
    if {[llength $periods] != 1} {
        fail "the corners were timed at different periods: $periods"
    }
    set derates [lmap {corner values} $figures {dict get $values derate}]

    dict set result period_ns [format %.3f [lindex $periods 0]]
    dict set result derate_pct [format %.3f [tcl::mathfunc::min {*}$derates]]
    dict for {corner values} $figures {
        dict set result setup_slack_${corner}_ns [format %.4f [dict get $values setup]]
        dict set result hold_slack_${corner}_ns [format %.4f [dict get $values hold]]
    }
    dict set result route_violations $violations
    return $result
}

# Flow steps

proc flow::tool {name} {
    set path [auto_execok $name]
    if {$path eq ""} {
        fail "$name is not installed"
    }
    return [lindex $path 0]
}

proc flow::run_orfs {folder} {
    if {![info exists ::env(FLOW_HOME)] || ![file isfile [file join $::env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME does not point at the OpenROAD flow"
    }
    set makefile [file join $::env(FLOW_HOME) Makefile]
    set log [file join $folder flow.log]
    puts "flow: synthesis, placement, clock tree and routing in $folder (log $log)"
    # Give yosys-abc a temporary folder that it can write
    set ::env(TMPDIR) /tmp
    if {[catch {exec [tool make] -C $folder -f $makefile DESIGN_CONFIG=[file join $folder config.mk] \
            WORK_HOME=$folder finish > $log 2>@1}]} {
        fail "the OpenROAD flow failed, see $log"
    }
}

proc flow::time_corner {folder corner} {
    variable libraries
    variable design
    set results [file join $folder results ihp-sg13g2 $design base]
    set ::env(FLOW_LIBERTY) [file join $::env(FLOW_HOME) platforms ihp-sg13g2 lib [dict get $libraries $corner]]
    set ::env(FLOW_ODB) [file join $results 6_final.odb]
    set ::env(FLOW_SPEF) [file join $results 6_final.spef]
    set ::env(FLOW_SDC) [file join $folder constraint.sdc]
    foreach name {FLOW_LIBERTY FLOW_ODB FLOW_SPEF} {
        if {![file isfile $::env($name)]} {
            fail "$::env($name) does not exist"
        }
    }
    set log [file join $folder timing_$corner.log]
    puts "flow: timing the routed design at $corner"
    if {[catch {exec [tool openroad] -no_init -threads 2 -exit [file join $folder timing.tcl] > $log 2>@1}]} {
        fail "timing at $corner failed, see $log"
    }
    return [corner_figures [linkmeas::read_text $log "timing report"]]
}

proc flow::main {arguments} {
    variable root
    variable design
    variable corners
    if {[llength $arguments] != 0} {
        fail "usage: tclsh flow/run_flow.tcl"
    }
    if {[info exists ::env(SIGNOFF_DIR)]} {
        set folder [file join $::env(SIGNOFF_DIR) flow]
    } else {
        set folder [file join $root build flow]
    }

    # Start from an empty run folder, so no step is taken from an old run
    file delete -force $folder
    file mkdir $folder
    write_text [file join $folder config.mk] [config_text $folder]
    write_text [file join $folder constraint.sdc] [sdc_text]
    write_text [file join $folder make_tracks.tcl] [tracks_text]
    write_text [file join $folder fastroute.tcl] [fastroute_text]
    write_text [file join $folder fill.tcl] [fill_text]
    write_text [file join $folder timing.tcl] [sta_text]

    run_orfs $folder

    set figures {}
    foreach corner $corners {
        dict set figures $corner [time_corner $folder $corner]
    }
    set route [file join $folder reports ihp-sg13g2 $design base 5_route_drc.rpt]
    set route_log [file join $folder logs ihp-sg13g2 $design base 5_2_route.log]
    set violations [route_violations $route $route_log]

    dict for {name value} [summary $figures $violations] {
        puts "$name = $value"
    }
}

if {[file normalize [info script]] eq [file normalize $::argv0]} {
    if {[catch {flow::main $argv} message options]} {
        if {[dict get $options -errorcode] ni {FLOW LINKMEAS}} {
            set message [dict get $options -errorinfo]
        }
        puts stderr "flow: $message"
        exit 1
    }
}

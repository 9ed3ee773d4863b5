#!/usr/bin/env tclsh
# Datasheet plot data

source [file join [file dirname [info script]] linkmeas.tcl]

namespace eval plot {
    variable before 2e-9
    variable after 8e-9
    variable quiet 10e-9
    variable earliest 40e-9
    variable units {pc pC pct % mv mV ns ns ua uA ps ps}
}

proc usage {} {
    return [join {
        "usage: tclsh scripts/plot_data.tcl edge WAVE OUT"
        "       tclsh scripts/plot_data.tcl figure RUN BENCH FIGURE OUT KEY=FOLDER ..."
        "       tclsh scripts/plot_data.tcl samples RUN BENCH FIGURE OUT KEY=FOLDER ..."
        "       tclsh scripts/plot_data.tcl startup WAVE OUT"
        "       tclsh scripts/plot_data.tcl summary OUT DATA ..."
        "       tclsh scripts/plot_data.tcl mark PNG COMMENT"
    } \n]
}

# Write a data file: a title, its figures as comments, then the rows
proc plot::write {path title figures header rows} {
    set out [open $path w]
    puts $out "# $title"
    foreach {name value unit} $figures {
        puts $out [format "# figure %s %.5g %s" $name $value $unit]
    }
    puts $out "# $header"
    foreach row $rows {
        puts $out $row
    }
    set count [lsearch -exact $rows ""]
    if {$count < 0} {
        set count [llength $rows]
    }
    close $out
    puts "plot_data: wrote $count rows to $path"
}

# Repeat the figures as a second data block, one row, for gnuplot's stats
proc plot::block {figures} {
    set names {}
    set values {}
    foreach {name value unit} $figures {
        lappend names $name
        lappend values [format %.5g $value]
    }
    return [list "" "" "# [join $names]" [join $values]]
}

# Find the first rising edge of d after the warm-up with no other edge
# within the quiet time on either side
proc plot::isolated_edge {times d level} {
    variable quiet
    variable earliest
    variable after

    set found [linkmeas::crossings $times $d $level]
    set edges {}
    foreach {time sense} $found {
        lappend edges $time
    }
    set last [expr {[lindex $times end] - $after}]
    set index -1
    foreach {time sense} $found {
        incr index
        if {$sense < 0 || $time < $earliest || $time > $last} {
            continue
        }
        set previous [expr {$index > 0 ? [lindex $edges $index-1] : -Inf}]
        set next [expr {$index < [llength $edges] - 1 ? [lindex $edges $index+1] : Inf}]
        if {$time - $previous >= $quiet && $next - $time >= $quiet} {
            return $time
        }
    }
    linkmeas::fail "d has no rising edge after [linkmeas::ns $earliest] ns with [linkmeas::ns $quiet] ns clear on both sides"
}

# Cut one isolated 0-to-1 bit out of a PRBS record
proc plot::edge {wave} {
    variable before
    variable after

    set times [linkmeas::column $wave time]
    foreach name {d far_p far_n rxout} {
        set $name [linkmeas::column $wave $name]
    }
    set half [expr {[linkmeas::supply $wave] / 2.0}]

    # find the edge and the receiver's answer
    set edge [isolated_edge $times $d $half]
    set stop [expr {$edge + $after}]
    set answer [linkmeas::next_crossing [linkmeas::crossings $times $rxout $half] 1 $edge $stop]
    if {$answer eq ""} {
        linkmeas::fail "rxout does not rise within [linkmeas::ns $after] ns of the d edge at [linkmeas::ns $edge] ns"
    }

    # keep the rows of the window, times from the edge
    set rows {}
    set start [expr {$edge - $before}]
    foreach t $times dv $d pv $far_p nv $far_n rv $rxout {
        if {$t >= $start && $t <= $stop} {
            lappend rows [format "%.5f %.5f %.5f %.5f %.5f" [expr {($t - $edge) * 1e9}] $dv $pv $nv $rv]
        }
    }

    set figures [list \
        edge_ns [expr {$edge * 1e9}] ns \
        delay_ns [expr {($answer - $edge) * 1e9}] ns \
        far_p_8ns_mv [expr {1e3 * [linkmeas::at $times $far_p $stop]}] mV \
        far_n_8ns_mv [expr {1e3 * [linkmeas::at $times $far_n $stop]}] mV]
    return [list $figures $rows]
}

# Tell whether a text is a finite number, which nan and inf are not
proc plot::finite {text} {
    if {![string is double -strict $text]} {
        return 0
    }
    return [expr {![catch {expr {abs($text) < 1e300}} small] && $small}]
}

# Read one figure from a run folder's logs, failing unless it is printed
# exactly once as a number
proc plot::read_figure {folder name} {
    if {![file isdirectory $folder]} {
        linkmeas::fail "run folder $folder does not exist"
    }
    set values {}
    foreach log {run.log post.log} {
        set path [file join $folder $log]
        if {![file isfile $path]} {
            continue
        }
        foreach line [split [linkmeas::read_text $path "run log"] \n] {
            if {[regexp "^\\s*$name\\s*=\\s*(\\S+)" $line -> value]} {
                if {![plot::finite $value]} {
                    linkmeas::fail "$path prints $name as '$value', which is not a number"
                }
                lappend values $value
            }
        }
    }
    if {[llength $values] == 0} {
        linkmeas::fail "no log in $folder prints $name"
    }
    if {[llength $values] > 1} {
        linkmeas::fail "the logs in $folder print $name [llength $values] times"
    }
    return [lindex $values 0]
}

# Name the unit of a figure from its suffix
proc plot::unit {name} {
    variable units
    set suffix [lindex [split $name _] end]
    if {![dict exists $units $suffix]} {
        linkmeas::fail "figure $name has no known unit suffix"
    }
    return [dict get $units $suffix]
}

# Collect one figure over runs
proc plot::figure {run bench name pairs} {
    set unit [unit $name]
    set rows {}
    set values {}
    set figures {}
    foreach pair $pairs {
        if {![regexp {^([^=]+)=(.+)$} $pair -> key folder]} {
            linkmeas::fail "'$pair' is not KEY=FOLDER"
        }
        set value [read_figure [file join $run spec $bench $folder] $name]
        lappend rows "$key $value"
        lappend values $value
        lappend figures $name@$key $value $unit
    }
    if {[llength $values] == 0} {
        linkmeas::fail "no runs are named"
    }
    return [list $figures $rows $values]
}

# Add the mean and sample sigma of the values
proc plot::statistics {name values} {
    set unit [unit $name]
    set count [llength $values]
    if {$count < 2} {
        linkmeas::fail "sigma needs at least two samples, not $count"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($sum / ($count - 1))}]
    return [list ${name}_count $count samples ${name}_mean $mean $unit ${name}_sigma $sigma $unit \
        ${name}_min [tcl::mathfunc::min {*}$values] $unit ${name}_max [tcl::mathfunc::max {*}$values] $unit]
}

# Take the supplies and rxout of each start-up case, with its settling
# time from the start-up measurement
proc plot::startup {wave} {
    set cases {a0 0 a1 1 b0 0 b1 1}
    set result [linkmeas::startup $wave $cases]

    set figures {}
    dict for {name numbers} $result {
        lappend figures settle_ns@$name [dict get $numbers settle_ns] ns
        lappend figures ready_ns@$name [dict get $numbers ready_ns] ns
        lappend figures current_ua@$name [dict get $numbers current_ua] uA
    }

    set names {rx_a0 tx_a0 out_a0 out_a1 rx_b0 tx_b0 out_b0 out_b1}
    set columns [list [linkmeas::column $wave time]]
    foreach name $names {
        lappend columns [linkmeas::column $wave $name]
    }
    set rows {}
    set length [llength [lindex $columns 0]]
    for {set index 0} {$index < $length} {incr index} {
        set row [format %.4f [expr {[lindex $columns 0 $index] * 1e9}]]
        foreach column [lrange $columns 1 end] {
            append row [format " %.5f" [lindex $column $index]]
        }
        lappend rows $row
    }
    return [list $figures $rows "time_ns $names"]
}

# Gather the figures of every data file into one table
proc plot::summary {paths} {
    set sources {}
    set lines [list [format "%-22s %-24s %12s  %s" plot figure value unit]]
    foreach path $paths {
        set text [split [linkmeas::read_text $path "data file"] \n]
        set plot [file rootname [file tail $path]]
        lappend sources "# $plot: [string range [lindex $text 0] 2 end]"
        set count 0
        foreach line $text {
            if {[regexp {^# figure (\S+) (\S+) (\S+)$} $line -> name value unit]} {
                lappend lines [format "%-22s %-24s %12s  %s" $plot $name $value $unit]
                incr count
            }
        }
        if {$count == 0} {
            linkmeas::fail "data file $path holds no figures"
        }
    }
    return [join [concat $sources [list ""] $lines] \n]
}

# Mark a PNG file as generated with a text chunk after its header
proc plot::mark {path comment} {
    set handle [open $path rb]
    set data [read $handle]
    close $handle
    if {[string range $data 0 7] ne "\x89PNG\r\n\x1a\n" || [string range $data 12 15] ne "IHDR"} {
        linkmeas::fail "$path is not a PNG file"
    }

    # insert the chunk after the 13-byte IHDR chunk
    set text [encoding convertto iso8859-1 "Comment\0$comment"]
    set chunk [binary format I [string length $text]]tEXt$text
    append chunk [binary format I [zlib crc32 tEXt$text]]
    set end [expr {8 + 25}]
    set handle [open $path wb]
    puts -nonewline $handle [string range $data 0 $end-1]$chunk[string range $data $end end]
    close $handle
    puts "plot_data: marked $path as generated"
}

proc main {arguments} {
    set arguments [lassign $arguments command]
    switch -- $command {
        edge {
            if {[llength $arguments] != 2} {
                linkmeas::fail [usage]
            }
            lassign $arguments path out
            set wave [linkmeas::read_wave $path]
            puts "plot_data: [llength [dict get $wave column time]] rows from $path"
            lassign [plot::edge $wave] figures rows
            plot::write $out "one 0-to-1 bit from $path, times from the d edge" \
                $figures "time_ns d far_p far_n rxout" [concat $rows [plot::block $figures]]
        }
        figure {
            if {[llength $arguments] < 5} {
                linkmeas::fail [usage]
            }
            set pairs [lassign $arguments run bench name out]
            lassign [plot::figure $run $bench $name $pairs] figures rows
            plot::write $out "$bench.$name from the runs in $run" $figures "key $name" $rows
        }
        samples {
            if {[llength $arguments] < 5} {
                linkmeas::fail [usage]
            }
            set pairs [lassign $arguments run bench name out]
            lassign [plot::figure $run $bench $name $pairs] figures rows values
            set figures [plot::statistics $name $values]
            plot::write $out "$bench.$name over the samples in $run" $figures \
                "sample $name" [concat $rows [plot::block $figures]]
        }
        startup {
            if {[llength $arguments] != 2} {
                linkmeas::fail [usage]
            }
            lassign $arguments path out
            set wave [linkmeas::read_wave $path]
            puts "plot_data: [llength [dict get $wave column time]] rows from $path"
            lassign [plot::startup $wave] figures rows header
            plot::write $out "start-up in both supply orders from $path" $figures $header \
                [concat $rows [plot::block $figures]]
        }
        summary {
            if {[llength $arguments] < 2} {
                linkmeas::fail [usage]
            }
            set paths [lassign $arguments out]
            set text [plot::summary $paths]
            set handle [open $out w]
            puts $handle $text
            close $handle
            puts "plot_data: wrote [llength [split $text \n]] lines to $out"
        }
        mark {
            if {[llength $arguments] != 2} {
                linkmeas::fail [usage]
            }
            plot::mark {*}$arguments
        }
        default {
            linkmeas::fail [usage]
        }
    }
}

linkmeas::run_main plot_data $argv

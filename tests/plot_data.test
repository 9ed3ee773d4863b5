# Datasheet plot data tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set script [file join $root scripts plot_data.tcl]
set runs [file join $root tests cases plot_data]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] plot_data-[pid]]
file mkdir $scratch

# Interpolate a PWL point list, holding its end values
proc pwl_at {points time} {
    set previous_time -Inf
    set previous_value [lindex $points 1]
    foreach {t v} $points {
        if {$time <= $t} {
            if {$previous_time == -Inf || $t == $previous_time} {
                return $v
            }
            return [expr {$previous_value + ($v - $previous_value) * ($time - $previous_time) / ($t - $previous_time)}]
        }
        set previous_time $t
        set previous_value $v
    }
    return $previous_value
}

# Write PWL signals as a wrdata file on a 50 ps grid
proc write_wave {name end signals} {
    global scratch
    set path [file join $scratch $name.txt]
    set out [open $path w]
    puts $out " time [dict keys $signals]"
    for {set step 0} {$step * 50e-12 <= $end * (1 + 1e-12)} {incr step} {
        set time [expr {$step * 50e-12}]
        set row [format " %.12e" $time]
        dict for {signal points} $signals {
            append row [format " %.9e" [pwl_at $points $time]]
        }
        puts $out $row
    }
    close $out
    return $path
}

# Build a 100 ns PRBS-like record at 1.2 V. d dips low over 45 to
# 48 ns, so its first rising edge follows another edge closely, falls
# alone at 65 ns, then rises at 80 ns and stays high. The lines swap
# over 80.5 to 84 ns and rxout rises 3 ns after the last d edge.
proc link_wave {name {drop {}} {rxout {0 0 83e-9 0 83.1e-9 1.2}}} {
    set signals [dict create \
        vdd {0 1.2} \
        d {0 1.2 45e-9 1.2 45.1e-9 0 48e-9 0 48.1e-9 1.2 65e-9 1.2 65.1e-9 0 80e-9 0 80.1e-9 1.2} \
        far_p {0 0 80.5e-9 0 84e-9 0.45} \
        far_n {0 0.45 80.5e-9 0.45 84e-9 0} \
        rxout $rxout]
    foreach column $drop {
        dict unset signals $column
    }
    return [write_wave $name 100e-9 $signals]
}

# Run the script and return its exit code and output
proc plot_data {args} {
    global script
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output]
    return [list $code $output]
}

# Read the figures and the first data row of a data file
proc figures {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set found [dict create]
    set first ""
    foreach line [split $text \n] {
        if {[regexp {^# figure (\S+) (\S+)} $line -> name value]} {
            dict set found $name $value
        } elseif {$first eq "" && $line ne "" && [string index $line 0] ne "#"} {
            set first $line
        }
    }
    dict set found first $first
    return $found
}

proc near {value expected tolerance} {
    return [expr {abs($value - $expected) <= $tolerance}]
}

puts "plot_data.test: writing synthetic records in $scratch, reading runs in $runs"

# one bit of the link
test edge-1.1 {the isolated edge is picked and the delay read} -body {
    set out [file join $scratch edge.dat]
    lassign [plot_data edge [link_wave known] $out] code output
    set found [figures $out]
    list $code [near [dict get $found edge_ns] 80.05 0.001] [near [dict get $found delay_ns] 3.0 0.001] \
        [near [dict get $found far_p_8ns_mv] 450 0.1] [near [dict get $found far_n_8ns_mv] 0 0.1] \
        [near [lindex [dict get $found first] 0] -2.0 0.03]
} -result {0 1 1 1 1 1}

test edge-1.2 {the window holds times from the edge in ns and all four signals} -body {
    set out [file join $scratch window.dat]
    plot_data edge [link_wave window] $out
    set handle [open $out r]
    set rows {}
    foreach line [split [read $handle] \n] {
        if {$line eq ""} {
            break
        }
        if {[string index $line 0] ne "#"} {
            lappend rows $line
        }
    }
    close $handle
    set last [lindex $rows end]
    list [llength [lindex $rows 0]] [near [lindex $last 0] 8.0 0.03] [lrange $last 1 end]
} -result {5 1 {1.20000 0.45000 0.00000 1.20000}}

test edge-1.3 {a record without an isolated rising edge fails} -body {
    set path [write_wave pulses 100e-9 [dict create vdd {0 1.2} \
        d {0 0 50e-9 0 50.1e-9 1.2 55e-9 1.2 55.1e-9 0} far_p {0 0} far_n {0 0.45} rxout {0 0}]]
    lassign [plot_data edge $path [file join $scratch pulses.dat]] code output
    list $code [regexp {d has no rising edge after 40 ns with 10 ns clear} $output]
} -result {1 1}

test edge-1.4 {rxout that never rises fails} -body {
    lassign [plot_data edge [link_wave dead {} {0 0}] [file join $scratch dead.dat]] code output
    list $code [regexp {rxout does not rise within 8 ns of the d edge at 80.05 ns} $output]
} -result {1 1}

test edge-1.5 {a missing wave file fails} -body {
    lassign [plot_data edge [file join $scratch absent.txt] [file join $scratch absent.dat]] code output
    list $code [regexp {wave file .*absent.txt does not exist} $output]
} -result {1 1}

test edge-1.6 {a missing column fails} -body {
    lassign [plot_data edge [link_wave no_far_n far_n] [file join $scratch no_far_n.dat]] code output
    list $code [regexp {has no column far_n} $output]
} -result {1 1}

# figures over runs
test figure-2.1 {values follow the order of the arguments} -body {
    set out [file join $scratch saving.dat]
    lassign [plot_data figure $runs save1010 saving_pct $out slow=slow typical=typical] code output
    set handle [open $out r]
    set rows [lsearch -all -inline -not -regexp [split [string trim [read $handle]] \n] {^#}]
    close $handle
    list $code $rows [dict get [figures $out] saving_pct@typical]
} -result {0 {{slow 18.05} {typical 21.85}} 21.85}

test figure-2.2 {a missing run folder fails} -body {
    lassign [plot_data figure $runs save1010 saving_pct [file join $scratch x.dat] fast=fast] code output
    list $code [regexp {run folder .*save1010/fast does not exist} $output]
} -result {1 1}

test figure-2.3 {a figure that no log prints fails} -body {
    lassign [plot_data figure $runs save1010 saving_pct [file join $scratch x.dat] silent=silent] code output
    list $code [regexp {no log in .*silent prints saving_pct} $output]
} -result {1 1}

test figure-2.4 {a figure that is not a number fails} -body {
    lassign [plot_data figure $runs save1010 saving_pct [file join $scratch x.dat] garbled=garbled] code output
    list $code [regexp {prints saving_pct as 'nan', which is not a number} $output]
} -result {1 1}

test figure-2.5 {a figure printed twice fails} -body {
    lassign [plot_data figure $runs save1010 saving_pct [file join $scratch x.dat] twice=twice] code output
    list $code [regexp {print saving_pct 2 times} $output]
} -result {1 1}

test figure-2.6 {a figure without a known unit fails} -body {
    lassign [plot_data figure $runs save1010 overlap [file join $scratch x.dat] typical=typical] code output
    list $code [regexp {figure overlap has no known unit suffix} $output]
} -result {1 1}

# samples and their spread
test samples-3.1 {mean and sample sigma of known values} -body {
    set out [file join $scratch offset.dat]
    lassign [plot_data samples $runs offset offset_mv $out 1=1 2=2 3=3 4=4] code output
    set found [figures $out]
    # the deviations are -5.5, -0.5, 0.5 and 5.5 mV, so sigma is sqrt(61 / 3)
    list $code [dict get $found offset_mv_count] [near [dict get $found offset_mv_mean] 2.0 1e-6] \
        [near [dict get $found offset_mv_sigma] 4.50925 1e-4] [dict get $found offset_mv_min] \
        [dict get $found offset_mv_max]
} -result {0 4 1 1 -3.5 7.5}

test samples-3.2 {one sample has no sigma} -body {
    lassign [plot_data samples $runs offset offset_mv [file join $scratch one.dat] 1=1] code output
    list $code [regexp {sigma needs at least two samples, not 1} $output]
} -result {1 1}

# start-up record
proc startup_signals {} {
    set early {0 0 10e-9 0 20e-9 1.2}
    set late {0 0 110e-9 0 120e-9 1.2}
    set signals [dict create vdd {0 1.2}]
    foreach case {a0 a1 b0 b1} settle {0 40e-9 0 10e-9} {
        set order [string index $case 0]
        dict set signals rx_$case [expr {$order eq "a" ? $early : $late}]
        dict set signals tx_$case [expr {$order eq "a" ? $late : $early}]
        if {[string index $case 1]} {
            set rise [expr {119e-9 + $settle}]
            dict set signals out_$case [list 0 0 $rise 0 [expr {$rise + 0.1e-9}] 1.2]
        } else {
            dict set signals out_$case {0 0}
        }
        dict set signals irx_$case {0 0 120e-9 0 125e-9 10e-6}
    }
    return $signals
}

test startup-4.1 {settling times per case and the plotted columns} -body {
    set out [file join $scratch startup.dat]
    lassign [plot_data startup [write_wave startup 400e-9 [startup_signals]] $out] code output
    set found [figures $out]
    # rxout of a1 reaches 90% at 159.09 ns, 40.09 ns after the later supply
    list $code [near [dict get $found settle_ns@a1] 40.09 0.01] [near [dict get $found settle_ns@b1] 10.09 0.01] \
        [near [dict get $found ready_ns@b0] 119 0.01] [llength [dict get $found first]]
} -result {0 1 1 1 9}

test startup-4.2 {a missing rxout column fails} -body {
    set signals [startup_signals]
    dict unset signals out_b0
    lassign [plot_data startup [write_wave no_out 400e-9 $signals] [file join $scratch no_out.dat]] code output
    list $code [regexp {has no column out_b0} $output]
} -result {1 1}

# summary table
test summary-5.1 {figures of every data file are gathered} -body {
    set out [file join $scratch summary.txt]
    lassign [plot_data summary $out [file join $scratch saving.dat] [file join $scratch offset.dat]] code output
    set handle [open $out r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set table [lrange $lines [expr {[lsearch -exact $lines ""] + 1}] end]
    list $code [regexp {^# saving: save1010.saving_pct from the runs in } [lindex $lines 0]] [llength $table] \
        [regexp {^saving\s+saving_pct@slow\s+18.05\s+%$} [lindex $table 1]] \
        [llength [lsearch -all -regexp $table {^offset\s+offset_mv_sigma\s+4.5092\s+mV$}]]
} -result {0 1 8 1 1}

test summary-5.2 {a missing data file fails} -body {
    lassign [plot_data summary [file join $scratch summary.txt] [file join $scratch absent.dat]] code output
    list $code [regexp {data file .*absent.dat does not exist} $output]
} -result {1 1}

# generated mark
set tiny 89504e470d0a1a0a0000000d4948445200000001000000010802000000907753de0000000049454e44ae426082

test mark-6.1 {the comment chunk goes after the header with its checksum} -body {
    set path [file join $scratch tiny.png]
    set handle [open $path wb]
    puts -nonewline $handle [binary decode hex $tiny]
    close $handle
    lassign [plot_data mark $path made] code output
    set handle [open $path rb]
    binary scan [read $handle] H* marked
    close $handle
    # the chunk is 12 bytes of text, tEXt, Comment NUL made, and its CRC
    list $code [string range $marked 0 65] [string range $marked 66 113] [string range $marked 114 end]
} -result {0 89504e470d0a1a0a0000000d4948445200000001000000010802000000907753de 0000000c74455874436f6d6d656e74006d616465124a3f44 0000000049454e44ae426082}

test mark-6.2 {a file that is not a PNG fails} -body {
    set path [file join $scratch text.png]
    set handle [open $path w]
    puts $handle "not a picture"
    close $handle
    lassign [plot_data mark $path made] code output
    list $code [regexp {is not a PNG file} $output]
} -result {1 1}

test usage-7.1 {an unknown command fails} -body {
    lassign [plot_data draw] code output
    list $code [regexp {usage} $output]
} -result {1 1}

file delete -force $scratch
cleanupTests

# PRBS7 stimulus generator tests

package require tcltest 2.5
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root scripts prbs7_stim.tcl]
source [file join $root scripts linkmeas.tcl]
set scratch [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] prbs7_stim-[pid]]
file mkdir $scratch

proc slurp {path} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# Read one PWL source of a stimulus deck as times and levels, with {vdd}
# read as 1
proc pwl_source {deck name} {
    set text [string map {"\n+" " " "{vdd}" 1} [slurp $deck]]
    if {![regexp "(?n)^$name \\S+ 0 pwl\\((\[^)\]*)\\)" $text -> body]} {
        error "no source $name in $deck"
    }
    set points {}
    foreach {time value} $body {
        lappend points [linkmeas::seconds $time] $value
    }
    return $points
}

# Return the level of a PWL list at a time between its points
proc level_at {points time} {
    set level [lindex $points 1]
    foreach {t v} $points {
        if {$t > $time} {
            break
        }
        set level $v
    }
    return $level
}

puts "prbs7_stim.test: regenerating the stimulus in $scratch"
prbs7::main [list $scratch]

# generator
test prbs7-1.1 {the sequence repeats every 127 bits} -body {
    llength [prbs7::period]
} -result 127

test prbs7-1.2 {every non-zero state is visited once} -body {
    set states [prbs7::states]
    list [llength [lsort -unique $states]] [expr {0 in $states}]
} -result {127 0}

test prbs7-1.3 {the period holds 64 ones} -body {
    tcl::mathop::+ {*}[prbs7::period]
} -result 64

test prbs7-1.4 {the record is the warm-up tail, then the period} -body {
    set record [prbs7::record]
    set period [prbs7::period]
    list [llength $record] [expr {[lrange $record 8 end] eq $period}] \
        [expr {[lrange $record 0 7] eq [lrange $period end-7 end]}]
} -result {135 1 1}

# committed files
foreach rate {200 400} {
    test files-2.$rate "committed $rate Mb/s files match a fresh run" -body {
        list [expr {[slurp [file join $root benches stim prbs7_$rate.sp]] eq [slurp [file join $scratch prbs7_$rate.sp]]}] \
            [expr {[slurp [file join $root benches stim prbs7_$rate.bits]] eq [slurp [file join $scratch prbs7_$rate.bits]]}]
    } -result {1 1}

    test bits-3.$rate "the $rate Mb/s bits file holds two comments and the record" -body {
        set lines [split [string trimright [slurp [file join $root benches stim prbs7_$rate.bits]] \n] \n]
        list [llength $lines] [string match #* [lindex $lines 0]] [string match #* [lindex $lines 1]] \
            [expr {[lindex $lines 2] eq [join [prbs7::record] ""]}]
    } -result {3 1 1 1}
}

# edges of the stimulus deck, whose first bit starts one period in
foreach {rate period} {200 5e-9 400 2.5e-9} {
    test deck-4.$rate "the $rate Mb/s data follows the bits" -body {
        set data [pwl_source [file join $root benches stim prbs7_$rate.sp] vdata]
        set bits [linkmeas::read_bits [file join $root benches stim prbs7_$rate.bits]]
        set read {}
        for {set k 0} {$k < [llength $bits]} {incr k} {
            lappend read [level_at $data [expr {($k + 1.5) * $period}]]
        }
        expr {$read eq $bits}
    } -result 1

    test deck-5.$rate "the $rate Mb/s data changes exactly at launch edges" -body {
        set data [pwl_source [file join $root benches stim prbs7_$rate.sp] vdata]
        set clock [pwl_source [file join $root benches stim prbs7_$rate.sp] vclock]
        set rises {}
        foreach {t0 v0} [lrange $clock 0 end-2] {t1 v1} [lrange $clock 2 end] {
            if {$v0 == 0 && $v1 == 1} {
                lappend rises [format %.1f [expr {$t0 * 1e12}]]
            }
        }
        set changes {}
        foreach {t0 v0} [lrange $data 0 end-2] {t1 v1} [lrange $data 2 end] {
            if {$v0 != $v1} {
                lappend changes [format %.1f [expr {$t0 * 1e12}]]
            }
        }
        set off {}
        foreach change $changes {
            if {$change ni $rises} {
                lappend off $change
            }
        }
        list [llength $rises] [lindex $rises 0] [format %.1f [expr {([lindex $rises 1] - [lindex $rises 0])}]] $off
    } -result [list 136 [format %.1f [expr {$period * 1e12}]] [format %.1f [expr {$period * 1e12}]] {}]
}

test deck-6.1 {edges last 100 ps} -body {
    set clock [pwl_source [file join $root benches stim prbs7_200.sp] vclock]
    lassign [lrange $clock 2 5] start low stop high
    list [format %.1f [expr {($stop - $start) * 1e12}]] $low $high
} -result {100.0 0 1}

file delete -force $scratch
cleanupTests

# SAGREL transmitter core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir
crashbackups stop
drc off
units microns

# The core is three tiers, each an NMOS row over its vss rail, a channel of
# Metal1 tracks and a PMOS row under its supply rails. Gate poly runs into
# the channel to the track of its net, and each diffusion contact off the
# rails reaches its track on Metal2. Nets that change tier rise on Metal2 in
# corridors kept free in every tier they cross. The pulse generator is the
# lowest tier, the gates that drive each line sit above it, and the pass
# gate with the pull-ups, pull-downs and hold circuits is on top. The line_n
# half lies to the right of the centre line and its mirror image, the line_p
# half, to the left.

set track_pitch 0.60
set stack_gap 0.65
set well_gap 2.75
set riser_pitch 0.80
set overhead {pulse {} logic {pass_off down_gate} line {}}
set widest {pulse {n 1.5 p 3.5} logic {n 1.0 p 2.0} line {n 2.0 p 1.0}}
set y_offset 0.0

# Paint in um on the 5 nm grid, in the current tier
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

proc rect {layer x1 y1 x2 y2} {
    global y_offset
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2) + $y_offset}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2) + $y_offset}]]
    paint $layer
}

proc square {layer x y {size 0.2}} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc port_label {layer x y name index} {
    global y_offset
    box values [grid $x] [grid [expr {$y + $y_offset}]] [grid $x] [grid [expr {$y + $y_offset}]]
    label $name c $layer
    port make $index
}

# Place a kit device cell
proc kit_cell {inst generator parameters x y {orientation 0}} {
    global y_offset
    set values [dict merge [sg13g2::${generator}_defaults] $parameters]
    set cell [magic::gencell_makecell sg13g2::$generator {*}[sg13g2::${generator}_check $values]]
    getcell $cell $orientation child 0 0 parent [grid $x] [grid [expr {$y + $y_offset}]]
    identify $inst
    select clear
}

# Read the instances of the core and the devices of its netlisted leaves
proc read_core {} {
    global root instance device pins
    foreach line [split [exec cat [file join $root spice txcore.spice]] \n] {
        if {[string match x* $line]} {
            set words [regexp -all -inline {\S+} $line]
            set instance([lindex $words 0]) [list [lindex $words end] [lrange $words 1 end-1]]
        }
    }
    foreach leaf [lsort -unique [lmap {inst entry} [array get instance] {lindex $entry 0}]] {
        foreach line [split [exec cat [file join $root build netlist $leaf.spice]] \n] {
            set words [regexp -all -inline {\S+} $line]
            if {[string equal -nocase .subckt [lindex $words 0]]} {
                set pins($leaf) [lrange $words 2 end]
            } elseif {[string match -nocase x* [lindex $words 0]]} {
                set values [dict create nets [lrange $words 1 3]]
                foreach word $words {
                    if {[regexp {^(\w+)=([0-9.]+)u?$} $word -> key value]} {
                        dict set values $key $value
                    }
                }
                set device($leaf,[string tolower [lindex $words 0]]) $values
                lappend pins($leaf,nets) {*}[lrange $words 1 3]
            }
        }
    }
}

# Give the core name of a net or a device, seen from a stack's instances
proc core_net {context name} {
    global instance pins
    set inst [dict get $context main]
    if {[regexp {^(\w+)\.(\w+)$} $name -> prefix name]} {
        set inst [dict get $context $prefix]
    }
    lassign $instance($inst) leaf nets
    set index [lsearch -exact $pins($leaf) $name]
    if {$index >= 0} {
        return [lindex $nets $index]
    }
    return [expr {$name in $pins($leaf,nets) ? "$inst/$name" : $name}]
}

proc device_values {context token} {
    global instance device
    set inst [dict get $context main]
    set name $token
    if {[regexp {^(\w+)\.(\w+)$} $token -> prefix name]} {
        set inst [dict get $context $prefix]
    }
    set leaf [lindex $instance($inst) 0]
    if {![info exists device($leaf,$name)]} {
        error "$inst: no device $name in $leaf"
    }
    set values $device($leaf,$name)
    dict set values nets [lmap net [dict get $values nets] {core_net [dict create main $inst] $net}]
    dict set values key $inst.$name
    return $values
}

# Place stacks outwards from x. A column holds its x, its kind, the NMOS and
# PMOS entries and the well. A device entry is the device's values. A
# diffusion entry is the net and whether it has no contact (~net), is a
# rail contact that also goes to the channel (net+), or is a rail tap
# without diffusion (^net). A riser entry gives the distance of its
# corridor from the centre line.
proc place_stacks {context stacks x {well_before ""} {well_x -1e9}} {
    global stack_gap well_gap riser_pitch
    set columns {}
    set risers {}
    set gap 0
    foreach stack $stacks {
        lassign $stack well ntokens ptokens pitch
        if {$well in {riser through tap stack}} {
            if {$pitch eq ""} {
                set pitch $riser_pitch
            }
            if {$x + 0.41 > $ntokens + 1e-6} {
                error "the corridor at $ntokens um lies within 0.41 um of x = $x"
            }
            set here $ntokens
            foreach net $ptokens {
                lappend risers [list [grid $here] [core_net $context $net] $well]
                set x $here
                set here [expr {$here + $pitch}]
            }
            set x [expr {$x + 0.41}]
            set gap 0
            continue
        }
        if {$ptokens eq ""} {
            set ptokens [lrepeat [llength $ntokens] .]
        }
        set x [expr {$x + $gap * $stack_gap}]
        if {$well ni [list - $well_before]} {
            set x [expr {max($x, $well_x + $well_gap)}]
        }
        set gap 1
        set half 0
        set k 0
        foreach ntoken $ntokens ptoken $ptokens {
            set entries {}
            foreach token [list $ntoken $ptoken] {
                if {$token eq "."} {
                    lappend entries {}
                } elseif {$k % 2} {
                    lappend entries [device_values $context $token]
                } else {
                    regexp {^([~^]?)([\w.]+)(\+?)$} $token -> mark name joined
                    lappend entries [list [core_net $context $name] [expr {$mark eq "~"}] \
                        [expr {$joined ne ""}] [expr {$mark eq "^"}]]
                }
            }
            if {$k % 2} {
                set length [tcl::mathfunc::max 0.13 {*}[lmap entry $entries {
                    expr {$entry eq "" ? 0 : [dict get $entry l]}}]]
                set half [expr {$length / 2.0 + 0.23}]
            }
            set x [expr {$x + $half}]
            lappend columns [list [grid $x] [expr {$k % 2 ? "gate" : "diffusion"}] {*}$entries $well]
            incr k
        }
        if {$well ne "-"} {
            set well_before $well
            set well_x $x
        }
        lappend columns end
    }
    return [list $columns $risers]
}

# Mirror placed stacks about the centre line
proc mirror {placed} {
    lassign $placed columns risers
    set mirrored {}
    foreach column [lreverse $columns] {
        lappend mirrored [expr {$column eq "end" ? "end" : [lreplace $column 0 0 [expr {-[lindex $column 0]}]]}]
    }
    if {$mirrored ne ""} {
        set mirrored [linsert [lrange $mirrored 1 end] end end]
    }
    return [list $mirrored [lmap riser $risers {lreplace $riser 0 0 [expr {-[lindex $riser 0]}]}]]
}

# Reverse stacks written left to right, to place them leftwards
proc leftwards {stacks} {
    lmap stack [lreverse $stacks] {
        lassign $stack well n p pitch
        list $well [expr {$well in {riser through tap stack} ? $n : [lreverse $n]}] [lreverse $p] {*}$pitch
    }
}

proc stacks_of {columns} {
    set stacks {}
    set stack {}
    foreach column $columns {
        if {$column eq "end"} {
            lappend stacks $stack
            set stack {}
        } else {
            lappend stack $column
        }
    }
    return $stacks
}

# Check every device against its neighbours and count its fingers
proc check_stacks {columns} {
    global fingers widest tier
    set entries {}
    foreach stack [stacks_of $columns] {
        foreach row {2 3} side {n p} {
            for {set k 1} {$k < [llength $stack]} {incr k 2} {
                set entry [lindex $stack $k $row]
                if {$entry eq ""} {
                    continue
                }
                lassign [dict get $entry nets] drain gate source
                set nets [list [lindex $stack $k-1 $row 0] [lindex $stack $k+1 $row 0]]
                if {[lsort $nets] ne [lsort [list $drain $source]]} {
                    error "[dict get $entry key] sits between [join $nets " and "], not $drain and $source"
                }
                incr fingers([dict get $entry key])
                lappend entries $entry $side
            }
        }
    }
    foreach {entry side} $entries {
        if {[finger_width $entry] > [dict get $widest $tier $side]} {
            error "[dict get $entry key] has fingers of [finger_width $entry] um"
        }
    }
}

proc finger_width {entry} {
    global fingers
    return [grid [expr {double([dict get $entry w]) / $fingers([dict get $entry key])}]]
}

# Name the piece of a supply net in one section of a tier, which the rails
# join, so that no supply track runs the length of the tier
proc piece {net x} {
    global tier start
    if {$net ni {vss vdd_tx vdd_drv}} {
        return $net
    }
    return $net:[expr {$x < -$start($tier) ? "left" : $x > $start($tier) ? "right" : "centre"}]
}

proc rail_net {row well} {
    return [expr {$row == 2 ? "vss" : $well}]
}

# Collect the channel terminals of a tier
proc collect_terminals {columns} {
    global terminals tier
    foreach column [lsearch -all -inline -not $columns end] {
        lassign $column x kind n p well
        foreach row {2 3} entry [list $n $p] side {n p} {
            if {$entry eq ""} {
                continue
            } elseif {$kind eq "gate"} {
                lappend terminals($tier) [list [piece [lindex [dict get $entry nets] 1] $x] $x $side gate]
                continue
            }
            lassign $entry net open joined tap
            if {!$open && ($net ne [rail_net $row $well] || $joined || $tap)} {
                lappend terminals($tier) [list [piece $net $x] $x $side]
            }
        }
    }
}

# Give the span of each net's track in a tier
proc spans {} {
    global terminals tier span overhead lone
    foreach terminal $terminals($tier) {
        lappend xs([lindex $terminal 0]) [lindex $terminal 1]
        if {[lindex $terminal 3] eq "gate"} {
            set gated([lindex $terminal 0]) 1
        }
    }
    foreach net [array names xs] {
        set span($tier,$net) [list [tcl::mathfunc::min {*}$xs($net)] [tcl::mathfunc::max {*}$xs($net)]]
        if {[track_key $net] in [dict get $overhead $tier] && ![info exists gated($net)]} {
            set lone($tier,$net) 1
        } else {
            lappend on_track([track_y $net]) [list {*}$span($tier,$net) [regsub {:\w+$} $net ""]]
        }
    }

    # stop where two nets on one track come within 0.6 um
    foreach {y runs} [array get on_track] {
        set runs [lsort -real -index 0 $runs]
        foreach this [lrange $runs 0 end-1] next [lrange $runs 1 end] {
            if {[lindex $next 0] - [lindex $this 1] < 0.6 && [lindex $this 2] ne [lindex $next 2]} {
                error "$tier: [lindex $this 2] and [lindex $next 2] meet on the track at $y um"
            }
        }
    }
}

# Look a net's track up, one name serving both halves
proc track_y {net {in ""}} {
    global tracks track_pitch tier
    return [expr {0.30 + [dict get $tracks [expr {$in eq "" ? $tier : $in}] [track_key $net]] * $track_pitch}]
}

proc track_key {net} {
    return [regsub {^sense_[np]$} [regsub -all {^x(drv_[np]|pulse)/|:\w+$} $net ""] sense]
}

# Draw the devices, contacts and stubs of a tier
proc draw_columns {columns} {
    global yp rail_y tier
    foreach stack [stacks_of $columns] {
        foreach row {2 3} side {n p} diffusion {ndiff pdiff} contact {ndc pdc} {
            set edge [expr {$row == 2 ? 0.0 : $yp($tier)}]
            set sign [expr {$row == 2 ? -1 : 1}]

            # diffusion and gates, narrowed outside the channel
            set width {}
            for {set k 1} {$k < [llength $stack]} {incr k 2} {
                set entry [lindex $stack $k $row]
                if {$entry eq ""} {
                    lappend width 0
                    continue
                }
                set w [finger_width $entry]
                set l [dict get $entry l]
                set x [lindex $stack $k 0]
                set y [track_y [piece [lindex [dict get $entry nets] 1] $x]]
                rect $diffusion [lindex $stack $k-1 0] $edge [lindex $stack $k+1 0] [expr {$edge + $sign * $w}]
                rect poly [expr {$x - $l / 2.0}] [expr {$edge + $sign * ($w + 0.18)}] \
                    [expr {$x + $l / 2.0}] [expr {$edge - $sign * 0.18}]
                rect poly [expr {$x - 0.065}] $edge [expr {$x + 0.065}] $y
                square poly $x $y 0.3
                square pc $x $y 0.16
                lappend width $w
            }

            # contacts, to the rail or up a stub to the channel
            for {set k 0} {$k < [llength $stack]} {incr k 2} {
                lassign [lindex $stack $k] x - - - well
                lassign [lindex $stack $k $row] net open joined tap
                if {$net eq "" || $open} {
                    continue
                } elseif {$tap} {
                    square via1 $x $rail_y($tier,$side)
                    stub [piece $net $x] $x $rail_y($tier,$side)
                    continue
                }
                set h [tcl::mathfunc::max 0.30 {*}[lrange $width [expr {max(0, $k / 2 - 1)}] [expr {$k / 2}]]]
                set far [expr {$edge + $sign * $h}]
                rect $diffusion [expr {$x - 0.15}] $edge [expr {$x + 0.15}] $far
                rect $contact [expr {$x - 0.08}] [expr {$edge + $sign * 0.07}] [expr {$x + 0.08}] [expr {$far - $sign * 0.07}]
                set end [expr {$net eq [rail_net $row $well] ? $rail_y($tier,$side) : $far - $sign * 0.02}]
                rect metal1 [expr {$x - 0.08}] [expr {$edge + $sign * 0.02}] [expr {$x + 0.08}] $end
                if {$net ne [rail_net $row $well] || $joined} {
                    square via1 $x [expr {$edge + $sign * 0.145}]
                    rect metal1 [expr {$x - 0.11}] $edge [expr {$x + 0.11}] [expr {$edge + $sign * 0.45}]
                    stub [piece $net $x] $x [expr {$edge + $sign * 0.29}]
                }
            }
        }
    }
}

# Run Metal2 from a point to the track of a net, with a via at the track
proc stub {net x y} {
    set track [track_y $net]
    set end [expr {$track + ($y < $track ? 0.145 : -0.145)}]
    rect metal2 [expr {$x - 0.1}] $y [expr {$x + 0.1}] $end
    square [track_via $net] $x $track
}

# Give the via onto a track, Via2 for a net that has no Metal1 in the tier
proc track_via {net} {
    global lone tier
    return [expr {[info exists lone($tier,$net)] ? "via2" : "via1"}]
}

# Draw the tracks of a tier
proc draw_tracks {} {
    global span tier terminals overhead
    foreach key [array names span $tier,*] {
        set net [lindex [split $key ,] 1]
        set y [track_y $net]
        set runs [list $span($key)]
        if {[track_key $net] in [dict get $overhead $tier]} {
            track_rect metal3 $y {*}$span($key)
            set stubs {}
            set gates {}
            foreach terminal $terminals($tier) {
                lassign $terminal name x - kind
                if {$name eq $net} {
                    lappend [expr {$kind eq "gate" ? "gates" : "stubs"}] $x
                }
            }

            # Metal1 only from each gate to its nearest stub
            set runs [expr {$gates eq "" ? "" : [lmap x $stubs {list $x $x}]}]
            foreach x $gates {
                set near [lindex $stubs 0]
                foreach stub $stubs {
                    if {abs($stub - $x) < abs($near - $x)} {
                        set near $stub
                    }
                }
                lappend runs [list [expr {min($x, $near)}] [expr {max($x, $near)}]]
            }
            foreach x $stubs {
                square via2 $x $y
            }
        }
        foreach run $runs {
            track_rect metal1 $y {*}$run
        }
    }
}

proc track_rect {layer y low high} {
    set middle [expr {($low + $high) / 2.0}]
    rect $layer [expr {min($low - 0.15, $middle - 0.25)}] [expr {$y - 0.11}] \
        [expr {max($high + 0.15, $middle + 0.25)}] [expr {$y + 0.11}]
}

# Draw the substrate ties, wells and rails of a tier, and the supply runs
# on Metal3 along its upper rail
proc draw_supplies {columns} {
    global yp rail_y strip tier
    lassign $strip left right
    set y $rail_y($tier,n)
    rect psd $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]
    rect psc [expr {$left + 0.1}] [expr {$y - 0.08}] [expr {$right - 0.1}] [expr {$y + 0.08}]
    rect metal1 $left [expr {$y - 0.15}] $right [expr {$y + 0.15}]

    # one well for each run of stacks on one supply
    set segments {}
    foreach stack [stacks_of $columns] {
        set well [lindex $stack 0 4]
        if {$well eq "-"} {
            continue
        }
        set xs [lmap column $stack {lindex $column 0}]
        set taps {}
        foreach column $stack {
            lassign [lindex $column 3] net open joined
            if {$net eq $well && !$open && !$joined} {
                lappend taps [lindex $column 0]
            }
        }
        set low [expr {[tcl::mathfunc::min {*}$xs] - 0.15}]
        set high [expr {[tcl::mathfunc::max {*}$xs] + 0.15}]
        if {$segments ne "" && [lindex $segments end 0] eq $well} {
            lset segments end 2 $high
            lset segments end 3 [concat [lindex $segments end 3] $taps]
        } else {
            lappend segments [list $well $low $high $taps]
        }
    }
    set y $rail_y($tier,p)
    foreach segment $segments {
        lassign $segment net low high taps
        rect nwell [expr {$low - 0.31}] [expr {$yp($tier) - 0.31}] [expr {$high + 0.31}] [expr {$y + 0.39}]
        rect nsd $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
        rect nsc [expr {$low + 0.1}] [expr {$y - 0.08}] [expr {$high - 0.1}] [expr {$y + 0.08}]
        rect metal1 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]

        # up to the supply runs at every other rail contact
        foreach x [lmap {x -} $taps {set x}] {
            set low [expr {$net eq "vdd_tx" ? $y - 0.4 : $y - 0.95}]
            square via1 $x $y
            rect metal2 [expr {$x - 0.1}] $low [expr {$x + 0.1}] [expr {$y + 0.4}]
            square via2 $x [expr {$net eq "vdd_tx" ? $y : $y - 0.8}]
        }
    }
    rect metal3 $left [expr {$y - 0.19}] $right [expr {$y + 0.19}]
    rect metal3 $left [expr {$y - 0.99}] $right [expr {$y - 0.61}]
}

# Find the vss column nearest to x where Metal2 can pass the NMOS row
proc free_column {columns x} {
    global used_columns
    set best {}
    foreach column [lsearch -all -inline -not $columns end] {
        lassign $column cx kind n p
        if {$kind eq "diffusion" && [lindex $n 0] eq "vss" && ![lindex $n 2] && ![info exists used_columns($cx)]
            && ($p eq "" || [lindex $p 1] || [lindex $p 0] in {vdd_tx vdd_drv})
            && ($best eq "" || abs($cx - $x) < abs($best - $x))} {
            set best $cx
        }
    }
    set used_columns($best) 1
    return $best
}

proc device_x {columns key} {
    foreach column [lsearch -all -inline -index 1 [lsearch -all -inline -not $columns end] gate] {
        foreach entry [lrange $column 2 3] {
            if {$entry ne "" && [dict get $entry key] eq $key} {
                return [lindex $column 0]
            }
        }
    }
    error "no column holds $key"
}

# Place the share-window resistor on its side under the vss rail, both ends
# brought up on Metal2 at the columns given
proc resistor {values x_low net_low x_high net_high} {
    global rail_y tier
    if {$x_low > $x_high} {
        lassign [list $x_high $net_high $x_low $net_low] x_low net_low x_high net_high
    }
    set x [expr {($x_low + $x_high) / 2.0}]
    set y [expr {$rail_y($tier,n) - 1.46}]
    kit_cell xr1 rhigh [list w [dict get $values w] l [dict get $values l] bar 0 guard 1] $x $y 90
    set end [expr {[dict get $values l] / 2.0 + 0.28}]
    foreach head [list [expr {$x - $end}] [expr {$x + $end}]] column [list $x_low $x_high] \
        net [list $net_low $net_high] {
        rect metal2 $head [expr {$y - 0.1}] $column [expr {$y + 0.1}]
        stub $net $column [expr {$y - 0.1}]
    }

    # tie the guard ring to the vss rail
    rect metal1 [expr {$x - 0.3}] [expr {$y + 0.7}] [expr {$x + 0.3}] $rail_y($tier,n)
}

# Place a MIM capacitor beside the via stack of its top plate, which lands
# on the track of its net, and take its bottom plate down to the vss rail
proc mim {inst size net x side} {
    global rail_y tier
    set sign [expr {$side eq "right" ? 1 : -1}]
    set xm [expr {$x + $sign * ($size / 2.0 + 1.3)}]
    set y [track_y $net]
    kit_cell $inst cap_cmim [list w $size l $size] $xm $y

    # top plate over to its stack on TopMetal1
    rect metal6 $xm [expr {$y - 0.82}] [expr {$x - $sign * 0.82}] [expr {$y + 0.82}]
    square via5 $x $y 0.62
    foreach via {via4 via3 via2 via1} metal {metal4 metal3 metal2 ""} {
        square $via $x $y
        if {$metal ne ""} {
            rect $metal [expr {$x - 0.1}] [expr {$y - 0.4}] [expr {$x + 0.1}] [expr {$y + 0.4}]
        }
    }

    # bottom plate down to the rail on Metal4
    set rail $rail_y($tier,n)
    set top [expr {max($y - $size / 2.0, $rail)}]
    square via4 $xm $top
    rect metal4 [expr {$xm - 0.11}] [expr {$rail - 0.4}] [expr {$xm + 0.11}] [expr {max($top, $rail + 0.4) + 0.15}]
    foreach via {via3 via2 via1} metal {metal3 metal2 ""} {
        square $via $xm $rail
        if {$metal ne ""} {
            rect $metal [expr {$xm - 0.1}] [expr {$rail - 0.4}] [expr {$xm + 0.1}] [expr {$rail + 0.4}]
        }
    }
}

# Stacks of each tier, lowest first. A stack is its well, its NMOS row and
# its PMOS row, diffusion and device entries in turn, in the leaf's own
# names. A riser entry gives the distance of its corridor from the centre
# line and the nets that rise there. The halves are written for the line_n
# side from the centre outwards, the centre from left to right.
set tiers {
    pulse {
        centre {
            {vdd_tx {dd_del xmnd3 vss xmnd2 dd_del_b} {dd_del xmpd3 vdd_tx xmpd2 dd_del_b}}
            {vdd_tx {window_s3 xmnw2 window xmnw1 window_s3 xmnw3 vss xmnw4 window_s3}
                {window_supply_fall xmpw3 ~window_s2 xmpw4 window xmpw2 ~window_s1 xmpw1 window_supply_rise}}
            {vdd_tx {dd_b xmnb1 vss} {dd_b xmpb1 vdd_tx}}
            {riser 2.06 {window_supply_fall dd_del d} 1.2}
            {centre riser pass_on}
            {riser 2.06 {dd_b dd_del_b window_supply_rise} 1.2}
            {vdd_tx {window xmnt pass_on xmno vss} {window xmpt pass_on . .}}
            {vdd_tx {vss xmnr1 rc_en_b} {vdd_tx xmpr1 rc_en_b}}
        }
        half {}
    }
    logic {
        centre {
            {centre tap pass_on}
            {vdd_tx {vss xmnf pass_off} {vdd_tx xmpf pass_off}}
        }
        half {
            {riser 2.06 {a b window_supply} 1.2}
            {vdd_tx {vss xmnx up_gate . .} {vdd_tx xmpg window_supply xmpg vdd_tx}}
            {vdd_tx {up_b xmna2 ~up_s2 xmna3 ~up_s3 xmna4 vss} {. . pass_off xmpd2 ~d_s2 xmpd3 down_gate}}
            {vdd_tx {. . down_gate xmnd2 vss xmnd3 down_gate . .}
                {sense xmps vdd_tx xmpa3 up_b xmpa4 vdd_tx xmpa2 up_b}}
            {riser 11.89 {down_gate sense}}
            {vdd_tx {vss xmnu up_gate xmnu vss} {pass_off xmpu up_gate xmpu pass_off}}
            {riser 18.96 {up_gate}}
            {vdd_drv {vss xmht3 ~hold_t2 xmht2 ~hold_t1 xmht1 hold_s}
                {vdd_drv xmhu3 hold_gate xmhu2 vdd_drv xmhu1 hold_gate}}
            {riser 29.32 {hold_s hold_gate}}
        }
    }
    line {
        centre {
            {- {pass.line_p pass.xmn1 pass.line_n pass.xmn1 pass.line_p}}
            {centre riser pass_on}
            {- {pass.line_p pass.xmn1 pass.line_n pass.xmn1 pass.line_p}}
        }
        half {
            {riser 11.89 {down_gate sense}}
            {vdd_tx {vss sense.xmn1 sense sense.xmn1 vss sense.xmn1 sense sense.xmn1 vss sense.xmn1 sense sense.xmn1 vss} {vdd_tx sense.xmp1 sense . . . . . . . . . .}}
            {riser 18.96 {up_gate}}
            {- {line xmnpd vss xmnpd line xmnpu vdd_drv xmnpu line xmnpu vdd_drv xmnpu line}}
            {vdd_tx {release xmrn1 vss xmrn3 release xmrn2 vss xmsn sample}
                {release xmrp3 ~release_s2 xmrp2 ~release_s1 xmrp1 vdd_tx xmsp sample}}
            {vdd_tx {vss xmcn sample_b} {vdd_tx xmcp sample_b}}
            {riser 29.32 {hold_s hold_gate}}
            {vdd_drv {hold_d xmha hold_s xmhb hold_gate . .}
                {hold_d xmhl vdd_drv+ xmhm hold_gate xmhp hold_d}}
            {vdd_drv {line xms ref xmsd ref xmsl vss+}
                {vdd_drv xmhs ~hold_src xmh line . .}}
            {vdd_drv {line xmhk vss xmkd hold_k xmkd vss} {. . vdd_drv xmhm2 hold_k . .}}
            {stack 44.08 {ref}}
        }
    }
}
# Channel tracks of each tier, counted from the NMOS row. A net reached from
# the NMOS row in a column where another net comes from the PMOS row lies at
# least two tracks below it, and the two halves use one table.
set tracks {
    pulse {d 0 dd_b 2 dd_del 3 dd_del_b 7 pass_on 3 rc_en 0 delay_1 0 rc_en_b 2
        window 4 window_s3 1 window_supply_n 5 window_supply_p 6}
    logic {d 0 dd_b 1 sense 2 dd_del 4 dd_del_b 4 up_gate 3 pass_on 3 up_b 5 window_supply_n 5 window_supply_p 5 pass_off 6 hold_gate 6 hold_s 0 down_gate 0}
    line {line_n 4 line_p 5 pass_on 0 sense 1 vdd_drv 6 vss 0 down_gate 0 hold_d 7 hold_gate 3
        hold_s 2 ref 2 release 3 sample 0 sample_b 1 up_gate 2 hold_k 1}
}
set sides {
    right {main xdrv_n sense xsense_n pass xpass_b}
    left {main xdrv_p sense xsense_p pass xpass_a}
}

# Place a tier: the centre outwards from the centre line, then the halves
proc place_tier {stacks} {
    global sides stack_gap tier start well_x half
    set context {main xpulse pass xpass_a}
    set marker [lsearch -index 0 [dict get $stacks centre] centre]
    lassign [lindex [dict get $stacks centre] $marker] - kind net
    set gap [expr {$kind eq "" ? $stack_gap / 2.0 : 0.41}]
    set left [mirror [place_stacks $context [leftwards [lrange [dict get $stacks centre] 0 $marker-1]] $gap]]
    set right [place_stacks [dict replace $context pass xpass_b] [lrange [dict get $stacks centre] $marker+1 end] $gap]
    set columns [concat [lindex $left 0] [lindex $right 0]]
    set risers [concat [lindex $left 1] [lindex $right 1] [expr {$kind eq "" ? "" : [list [list 0.0 $net $kind]]}]]
    set xs [lmap item [lsearch -all -inline -not [concat $columns $risers] end] {expr {abs([lindex $item 0])}}]
    set start($tier) [expr {[tcl::mathfunc::max 0 {*}$xs] + $stack_gap}]
    set well_x($tier) [tcl::mathfunc::max -1e9 {*}[lmap column [lsearch -all -inline -not $columns end] {
        expr {[lindex $column 4] eq "-" ? -1e9 : abs([lindex $column 0])}}]]
    foreach side {right left} {
        set half($tier,$side) [place_stacks [dict get $sides $side] [dict get $stacks half] \
            $start($tier) vdd_tx $well_x($tier)]
    }
    return [list $columns $risers]
}

# Place the tiers
read_core
cellname create txcore
load txcore
set order [dict keys $tiers]
foreach {tier stacks} $tiers {
    set placed($tier) [place_tier $stacks]
}
set strip {0 0}
foreach {tier stacks} $tiers {
    lassign [mirror $half($tier,left)] left_columns left_risers
    set columns($tier) [concat $left_columns [lindex $placed($tier) 0] [lindex $half($tier,right) 0]]
    set risers($tier) [concat $left_risers [lindex $placed($tier) 1] [lindex $half($tier,right) 1]]
    foreach item [lsearch -all -inline -not [concat $columns($tier) $risers($tier)] end] {
        set strip [list [expr {min([lindex $strip 0], [lindex $item 0] - 1.2)}] \
            [expr {max([lindex $strip 1], [lindex $item 0] + 1.2)}]]
    }
}

# Check every device placed and every corridor with one net from its lowest
# tier to its highest
foreach {tier stacks} $tiers {
    check_stacks $columns($tier)
    foreach riser $risers($tier) {
        lassign $riser x net kind
        if {$kind eq "stack"} {
            set stack_x($net) $x
        } else {
            lappend corridor_at($x) [list [lsearch $order $tier] $net $kind]
        }
    }
}
foreach {x entries} [array get corridor_at] {
    set entries [lsort -index 0 -integer $entries]
    set kinds [lmap entry $entries {lindex $entry 2}]
    if {[llength [lsort -unique [lmap entry $entries {lindex $entry 1}]]] != 1
        || [lindex $kinds 0] ne "riser" || [lindex $kinds end] ne "riser" || [llength [lsearch -all $kinds riser]] != 2} {
        error "the corridor at x = $x carries $entries"
    }
    set corridor_at($x) $entries
}
foreach {inst entry} [array get instance] {
    foreach key [array names device [lindex $entry 0],xm*] {
        if {![info exists fingers($inst.[lindex [split $key ,] 1])]} {
            error "$inst.[lindex [split $key ,] 1] is not placed"
        }
    }
}

# Terminals and tracks of each tier, with the corridors, the resistor ends
# and the capacitor stacks
set tier pulse
set delay_x [free_column $columns(pulse) [device_x $columns(pulse) xpulse.xmnd2]]
set input_x [free_column $columns(pulse) [expr {$delay_x - 1.0}]]
foreach tier $order {
    set terminals($tier) {}
}
lappend terminals(pulse) [list xpulse/delay_1 $delay_x n] [list d $input_x n]
foreach {x entries} [array get corridor_at] {
    foreach entry $entries side [lreplace [lrepeat [llength $entries] n] 0 0 p] {
        if {[lindex $entry 2] ne "through"} {
            lappend terminals([lindex $order [lindex $entry 0]]) [list [lindex $entry 1] $x $side]
        }
    }
}
set y 0.0
foreach {tier stacks} $tiers {
    collect_terminals $columns($tier)
    foreach riser [lsearch -all -inline -index 2 $risers($tier) stack] {
        lappend terminals($tier) [list [lindex $riser 1] [lindex $riser 0] n]
    }
    spans
    set yp($tier) [expr {0.30 + [tcl::mathfunc::max {*}[dict values [dict get $tracks $tier]]] * $track_pitch + 0.30}]
    set rail_y($tier,n) [expr {-[dict get $widest $tier n] - 0.6}]
    set rail_y($tier,p) [expr {$yp($tier) + [dict get $widest $tier p] + 0.6}]
    set base($tier) [expr {$y - $rail_y($tier,n)}]
    set y [expr {$base($tier) + $rail_y($tier,p) + 1.0}]
}

# Draw each tier
foreach {tier stacks} $tiers {
    set y_offset $base($tier)
    draw_columns $columns($tier)
    draw_tracks
    draw_supplies $columns($tier)
}

# Corridors from the lowest tier of each net to its highest
set y_offset 0.0
foreach {x entries} [array get corridor_at] {
    set net [lindex $entries 0 1]
    set ys [lmap entry [lsearch -all -inline -not -index 2 $entries through] {
        set tier [lindex $order [lindex $entry 0]]
        expr {$base($tier) + [track_y $net]}
    }]
    rect metal2 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.145}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.145}]
    foreach y $ys entry [lsearch -all -inline -not -index 2 $entries through] {
        set tier [lindex $order [lindex $entry 0]]
        square [track_via $net] $x $y
    }
}

# Resistor and capacitors
set tier pulse
set y_offset $base(pulse)
resistor [device_values {main xpulse} xr1] $input_x d $delay_x xpulse/delay_1
mim xc1 [dict get [device_values {main xpulse} xc1] w] xpulse/delay_1 $delay_x left
set tier line
set y_offset $base(line)
foreach side {n p} direction {left right} {
    mim xc5_$side [dict get [device_values [list main xdrv_$side] xc5] w] xdrv_$side/ref $stack_x(xdrv_$side/ref) $direction
}

# Join the supplies of the tiers at the ends of the strip
set y_offset 0.0
lassign $strip left right
foreach {x net row via shift} [list [expr {$left + 0.25}] vss n via1 0.0 [expr {$left + 0.7}] vdd_tx p via2 0.0 \
    [expr {$right - 0.25}] vdd_drv p via2 -0.8] {
    set ys [lmap tier $order {expr {$base($tier) + $rail_y($tier,$row) + $shift}}]
    rect metal2 [expr {$x - 0.1}] [expr {[lindex $ys 0] - 0.15}] [expr {$x + 0.1}] [expr {[lindex $ys end] + 0.15}]
    foreach y $ys {
        square $via $x $y
    }
}

# Label the ports
set tier pulse
set y_offset $base(pulse)
port_label metal1 [expr {$left + 0.5}] $rail_y(pulse,n) vss 7
port_label metal3 [expr {$left + 0.5}] $rail_y(pulse,p) vdd_tx 6
port_label metal3 [expr {$left + 0.5}] [expr {$rail_y(pulse,p) - 0.8}] vdd_drv 5
foreach net {d rc_en line_p line_n} index {1 2 3 4} tier {pulse pulse line line} {
    set y_offset $base($tier)
    port_label metal1 [lindex $span($tier,$net) 0] [track_y $net] $net $index
}

# Write the GDS
select top cell
puts "txcore: [box values] um"
gds write [file join $outdir txcore.magic.gds]
quit -noprompt

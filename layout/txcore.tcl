# SAGREL transmitter core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir

crashbackups stop
drc off
units microns

# Each leaf is one row of devices with their source and drain contacts
# brought up on Metal2 to a channel of Metal3 tracks above the row, and
# their gates brought down to a second channel below it. Every net has its
# own track in a channel, and a net that needs both channels gets a Metal4
# jumper. Ports leave a leaf on its tracks at pin columns beside the row.

set pitch 0.42
set gap 0.26

# Round to the 5 nm grid
proc grid {value} {
    return [expr {round($value * 200) / 200.0}]
}

# Paint one rectangle in um
proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]] [grid [expr {min($y1, $y2)}]] \
        [grid [expr {max($x1, $x2)}]] [grid [expr {max($y1, $y2)}]]
    paint $layer
}

# Draw a horizontal or vertical wire of the given width
proc hwire {layer y x1 x2 {width 0.2}} {
    set y [grid $y]
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vwire {layer x y1 y2 {width 0.2}} {
    set x [grid $x]
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# Draw a square via area centred on a point
proc via {layer x y {size 0.2}} {
    set x [grid $x]
    set y [grid $y]
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] \
        [expr {$x + $half}] [expr {$y + $half}]
}

# Put a label on metal, as a port when an index is given
proc tag {layer x y name {index 0}} {
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    label $name c $layer
    if {$index > 0} {
        port make $index
    }
}

# Generate one kit device cell, once for each parameter set
proc device_cell {generator parameters} {
    global device_cells
    set key "$generator $parameters"
    if {[info exists device_cells($key)]} {
        return $device_cells($key)
    }
    puts "generating $generator $parameters"
    set values [dict merge [sg13g2::${generator}_defaults] $parameters]
    set values [sg13g2::${generator}_check $values]
    set cell [magic::gencell_makecell sg13g2::$generator {*}$values]
    set device_cells($key) $cell
    return $cell
}

# Read the label places of a device cell
proc cell_labels {cell names} {
    global leaf label_places
    set places {}
    foreach name $names {
        if {![info exists label_places($cell,$name)]} {
            load $cell
            findlabel $name
            set label_places($cell,$name) [lrange [box values] 0 1]
            load $leaf(name)
        }
        lappend places {*}$label_places($cell,$name)
    }
    return $places
}

# Start a leaf cell with its track channels
proc leaf_begin {name above_base below_base} {
    global leaf
    array unset leaf
    cellname create $name
    load $name
    set leaf(name) $name
    set leaf(x) 0.0
    set leaf(above) $above_base
    set leaf(below) $below_base
    set leaf(pins,left) 0
    set leaf(pins,right) 0
}

# Assign tracks, nearest the row first
proc tracks {channel nets} {
    global leaf pitch
    set index 0
    foreach net $nets {
        if {$channel eq "above"} {
            set leaf(y,above,$net) [expr {$leaf(above) + $index * $pitch}]
        } else {
            set leaf(y,below,$net) [expr {$leaf(below) - $index * $pitch}]
        }
        incr index
    }
}

# Widen the span of a track to a point
proc reach {channel net x} {
    global leaf
    if {![info exists leaf(y,$channel,$net)]} {
        error "$leaf(name): no $channel track for $net"
    }
    if {[info exists leaf(span,$channel,$net)]} {
        lassign $leaf(span,$channel,$net) low high
        set leaf(span,$channel,$net) [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        set leaf(span,$channel,$net) [list $x $x]
    }
}

# Bring a Metal2 pad at (x, y) to its track
proc stub {channel net x y} {
    global leaf
    set track $leaf(y,$channel,$net)
    set low [expr {min($y, $track - 0.15)}]
    set high [expr {max($y, $track + 0.15)}]
    if {$channel eq "above"} {
        set high [expr {max($high, $low + 0.75)}]
    } else {
        set low [expr {min($low, $high - 0.75)}]
    }
    vwire metal2 $x $low $high
    via via2 $x $track
    reach $channel $net $x
}

# Place one MOS device of the row and wire its terminals
proc mos {inst type w l nf drain gate source} {
    global leaf gap
    # keep the gate contact of a long device short, and move it away from
    # a narrow device, so that its pads clear the drain and source pads
    set cover [expr {$l > 0.5 ? int(50.0 / $l) : 100}]
    # draw a width off the 10 nm grid 5 nm narrower and widen the channel
    # here, because the generator centres the channel on its own grid
    set drawn $w
    if {round($w * 200) % 2 == 1} {
        set drawn [expr {$w - 0.005}]
    }
    set parameters [list w $drawn l $l nf $nf topc 0 botc 1 polycov $cover \
        viagate $cover conn_gates [expr {$nf > 1}]]
    if {$w < 0.6} {
        lappend parameters gate_to_polycont 0.45
    }
    set cell [device_cell sg13_lv_$type $parameters]
    if {$nf == 1} {
        lassign [cell_labels $cell {D S G}] xd yd xs ys xg yg
        set step [expr {$xs - $xd}]
        set gates [list $xg]
    } else {
        lassign [cell_labels $cell {D0 S1 G}] xd yd xs ys xg yg
        set step [expr {$xs - $xd}]
        set gates [list $xg]
    }

    # place the left diffusion edge at the cursor, contacts on y = 0
    set ox [grid [expr {$leaf(x) + 0.15 - $xd}]]
    set oy [grid [expr {-$yd}]]
    getcell $cell child 0 0 parent $ox $oy
    identify $inst
    select clear
    set leaf(x) [expr {$ox + $xd + $nf * $step + 0.15 + $gap}]

    # source and drain up, gates down
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        set x [expr {$ox + $xd + $k * $step}]
        set leaf(term,$inst,[expr {$k % 2 == 0 ? "d" : "s"}]) $x
        if {$w < 0.6} {
            vwire metal1 $x 0.0 0.6 0.16
        }
        stub above $net $x 0.0
    }
    if {$drawn != $w} {
        set edge [expr {$drawn / 2.0}]
        set left [expr {$ox + $xd}]
        set right [expr {$left + $nf * $step}]
        rect [string index $type 0]diff $left $edge $right [expr {$edge + 0.005}]
        for {set k 0} {$k < $nf} {incr k} {
            set middle [expr {$left + ($k + 0.5) * $step}]
            rect poly [expr {$middle - $l / 2.0}] [expr {$edge + 0.18}] \
                [expr {$middle + $l / 2.0}] [expr {$edge + 0.185}]
        }
    }
    foreach xg $gates {
        set leaf(term,$inst,g) [expr {$ox + $xg}]
        stub below $gate [expr {$ox + $xg}] [expr {$oy + $yg}]
    }
}

# Place a high-ohmic poly resistor upright, its ring tied to vss
proc resistor {inst w l top bottom} {
    global leaf gap
    set cell [device_cell rhigh [list w $w l $l bar 0 guard 1]]
    lassign [cell_labels $cell {R1 R2 B}] x1 y1 x2 y2 xb yb
    set ox [grid [expr {$leaf(x) + 0.1 + 0.96}]]
    getcell $cell child 0 0 parent $ox 0
    identify $inst
    select clear
    set leaf(x) [expr {$ox + 0.96 + 0.1 + $gap}]
    stub above $top [expr {$ox + $x1}] $y1
    stub below $bottom [expr {$ox + $x2}] $y2

    # tie the ring from its top bar, clear of the upper contact
    set xtie [expr {$ox - 0.6}]
    set ytie [expr {-$yb}]
    via metal1 $xtie $ytie 0.3
    via via1 $xtie $ytie
    stub above vss $xtie [expr {$ytie - 0.15}]
}

# Place a MIM capacitor centred on the track of its top plate, with the
# bottom plate taken down to the vss track of the same channel
proc mim {inst size x channel top} {
    global leaf
    set cell [device_cell cap_cmim [list w $size l $size]]
    set y $leaf(y,$channel,$top)
    getcell $cell child 0 0 parent $x $y
    identify $inst
    select clear

    # top plate out on TopMetal1 beyond the plate
    set edge [expr {$x + $size / 2.0 + 0.6}]
    set xt [expr {$edge + 0.7}]
    rect metal6 $x [expr {$y - 0.82}] [expr {$xt + 0.82}] [expr {$y + 0.82}]
    via via5 $xt $y 0.62
    rect metal4 [expr {$xt - 0.31}] [expr {$y - 0.31}] [expr {$xt + 0.31}] [expr {$y + 0.31}]
    via via4 $xt $y
    via via3 $xt $y
    reach $channel $top $xt

    # bottom plate down from its margin
    set xb [expr {$x - $size / 2.0 - 0.3}]
    set yb $leaf(y,$channel,vss)
    rect metal4 [expr {$xb - 0.2}] [expr {$yb - 0.2}] [expr {$xb + 0.2}] [expr {$yb + 0.2}]
    via via4 $xb $yb
    via via3 $xb $yb
    reach $channel vss $xb
}

# Leave extra room in the row
proc space {width} {
    global leaf
    set leaf(x) [expr {$leaf(x) + $width}]
}

# Draw a substrate or well tie of the row
proc tap {kind net {width 1.0} {height 1.0}} {
    global leaf gap
    set x1 $leaf(x)
    set x2 [expr {$x1 + $width}]
    set half [expr {$height / 2.0}]
    if {$kind eq "ptap"} {
        rect psd $x1 -$half $x2 $half
        rect psc [expr {$x1 + 0.1}] [expr {0.1 - $half}] [expr {$x2 - 0.1}] [expr {$half - 0.1}]
    } else {
        rect nsd $x1 -$half $x2 $half
        rect nsc [expr {$x1 + 0.1}] [expr {0.1 - $half}] [expr {$x2 - 0.1}] [expr {$half - 0.1}]
    }
    set x [expr {($x1 + $x2) / 2.0}]
    via via1 $x 0.0
    stub above $net $x -0.15
    set leaf(x) [expr {$x2 + $gap}]
}

# Open and close an n-well over a group of the row
proc well_begin {} {
    global leaf
    set leaf(well) $leaf(x)
}

proc well_end {height} {
    global leaf gap
    set x2 [expr {$leaf(x) - $gap}]
    rect nwell [expr {$leaf(well) - 0.31}] [expr {-$height}] \
        [expr {$x2 + 0.31}] $height
}

# Join the two tracks of a net with a Metal4 jumper
proc jumper {net inst terminal} {
    global leaf
    set x $leaf(term,$inst,$terminal)
    set top $leaf(y,above,$net)
    set bottom $leaf(y,below,$net)
    via via3 $x $top
    via via3 $x $bottom
    vwire metal4 $x [expr {$bottom - 0.15}] [expr {$top + 0.15}]
    reach above $net $x
    reach below $net $x
}

# Take a net out at a pin column beside the row
proc pin {net side channel} {
    global leaf pitch
    set k $leaf(pins,$side)
    incr leaf(pins,$side)
    if {$side eq "left"} {
        set x [expr {-0.6 - $k * $pitch}]
    } else {
        set x [expr {$leaf(end) + 0.6 + $k * $pitch}]
    }
    reach $channel $net $x
    set leaf(pin,$net) [list [grid $x] [grid $leaf(y,$channel,$net)]]
    via via3 $x $leaf(y,$channel,$net)
    vwire metal4 $x [expr {$leaf(y,$channel,$net) - 0.4}] [expr {$leaf(y,$channel,$net) + 0.4}]
}

# Close the row before the pins are taken out
proc row_end {} {
    global leaf gap
    set leaf(end) [expr {$leaf(x) - $gap}]
}

# Draw every track and write down the pins of the leaf
proc leaf_end {} {
    global leaf pins
    foreach key [array names leaf span,*] {
        lassign [split $key ,] - channel net
        lassign $leaf($key) low high
        set high [expr {max($high, $low + 0.5)}]
        set y $leaf(y,$channel,$net)
        hwire metal3 $y [expr {$low - 0.15}] [expr {$high + 0.15}]
        tag metal3 [expr {$low - 0.125}] $y $net
    }
    foreach key [array names leaf pin,*] {
        set net [lindex [split $key ,] 1]
        set pins($leaf(name),$net) $leaf($key)
    }
    puts "leaf $leaf(name): row [format %.2f $leaf(end)] um"
}

# Sensing inverter
proc draw_sense_inv {} {
    leaf_begin sense_inv 0.3 -2.3
    tracks above {sense vss vdd}
    tracks below {line}

    tap ptap vss 0.5
    mos xmn1 nmos 2.8 0.13 1 sense line vss
    space 0.5
    well_begin
    mos xmp1 pmos 0.15 2 1 sense line vdd
    tap ntap vdd
    well_end 1.8
    row_end

    pin line left below
    pin sense right above
    pin vss right above
    pin vdd right above
    leaf_end
}

# Pass-gate half
proc draw_pass_gate {} {
    leaf_begin pass_gate 0.3 -2.3
    tracks above {line_p line_n vss}
    tracks below {pass_on}

    mos xmn1 nmos 3 0.13 2 line_p pass_on line_n
    tap ptap vss 0.5
    row_end

    pin pass_on left below
    pin line_p right above
    pin line_n right above
    pin vss right above
    leaf_end
}

# Line driver, line side on the left
proc draw_driver {} {
    global leaf
    leaf_begin driver 0.3 -2.0
    tracks above {
        up_s1 up_s2 up_s3 d_s1 d_s2 release_s1 release_s2 hold_s hold_t1
        hold_t2 hold_src up_b up_gate down_gate pass_on_local release sample
        sample_b hold_d hold_gate line vdd_drv vdd ref vss
    }
    tracks below {
        up_gate down_gate up_b pass_on_local release sample sample_b hold_d
        hold_gate ref vss line sense a b pass_off
    }

    # pull-up and pull-down with their gate drivers
    tap ptap vss
    mos xmnpd nmos 1.5 0.13 2 line down_gate vss
    mos xmnpu nmos 2.5 0.2 2 vdd_drv up_gate line
    mos xmnu nmos 0.6 0.13 1 up_gate up_b vss
    mos xmrn1 nmos 0.3 0.13 1 release up_gate vss
    space 0.45

    # logic supplied from vdd
    well_begin
    mos xmpu pmos 2.5 0.13 1 up_gate up_b vdd
    mos xmrp3 pmos 0.15 1.6 1 release up_gate release_s2
    mos xmrp2 pmos 0.3 0.13 1 release_s2 sense release_s1
    mos xmrp1 pmos 0.3 0.13 1 release_s1 down_gate vdd
    mos xmsp pmos 0.6 0.13 1 sample release vdd
    mos xmcp pmos 0.3 0.13 1 sample_b sample vdd
    mos xmpd1 pmos 1.5 0.13 1 d_s1 pass_on_local vdd
    mos xmpd2 pmos 1.5 0.13 1 d_s2 b d_s1
    mos xmpd3 pmos 1.5 0.13 1 down_gate a d_s2
    mos xmpp pmos 0.6 0.13 1 pass_on_local pass_off vdd
    mos xmpa1 pmos 0.3 0.13 1 up_b pass_off vdd
    mos xmpa2 pmos 1 0.13 1 up_b sense vdd
    mos xmpa3 pmos 0.3 0.13 1 up_b b vdd
    mos xmpa4 pmos 0.3 0.13 1 up_b a vdd
    tap ntap vdd
    well_end 1.6
    space 0.45

    mos xmna1 nmos 1 0.13 1 up_b pass_off up_s1
    mos xmna2 nmos 0.6 0.13 1 up_s1 sense up_s2
    mos xmna3 nmos 1 0.13 1 up_s2 b up_s3
    mos xmna4 nmos 1 0.13 1 up_s3 a vss
    mos xmnp nmos 0.3 0.13 1 pass_on_local pass_off vss
    mos xmnd1 nmos 0.3 0.13 1 down_gate pass_on_local vss
    mos xmnd2 nmos 0.3 0.13 1 down_gate b vss
    mos xmnd3 nmos 0.3 0.13 1 down_gate a vss
    mos xmrn2 nmos 0.15 0.13 1 release down_gate vss
    mos xmrn3 nmos 0.15 0.13 1 release sense vss
    mos xmsn nmos 0.3 0.13 1 sample release vss
    mos xmcn nmos 0.15 0.13 1 sample_b sample vss
    tap ptap vss

    # sampled hold path
    mos xms nmos 1 0.13 1 line sample ref
    mos xmsd nmos 0.5 0.13 1 ref sample_b ref
    mos xmsl nmos 0.15 0.3 1 ref vss vss
    mos xmha nmos 1 1 1 hold_d line hold_s
    mos xmhb nmos 1 1 1 hold_gate ref hold_s
    mos xmht1 nmos 0.15 1 1 hold_s a hold_t1
    mos xmht2 nmos 0.15 1 1 hold_t1 b hold_t2
    mos xmht3 nmos 0.15 1 1 hold_t2 pass_off vss
    space 0.45

    well_begin
    mos xmh pmos 0.22 1 1 line hold_gate hold_src
    mos xmhs pmos 0.15 0.13 1 hold_src sample vdd_drv
    mos xmhl pmos 0.15 1 1 hold_d hold_d vdd_drv
    mos xmhm pmos 0.155 1 1 hold_gate hold_d vdd_drv
    mos xmhp pmos 0.15 0.13 1 hold_d sample_b hold_gate
    mos xmhu1 pmos 0.15 0.13 1 hold_gate a vdd_drv
    mos xmhu2 pmos 0.15 0.13 1 hold_gate b vdd_drv
    mos xmhu3 pmos 0.15 0.13 1 hold_gate pass_off vdd_drv
    tap ntap vdd_drv
    well_end 1.6
    row_end

    # join source and drain tracks to gate tracks
    jumper up_gate xmnu d
    jumper down_gate xmnd2 d
    jumper up_b xmpa2 d
    jumper pass_on_local xmnp d
    jumper release xmrn1 d
    jumper sample xmsn d
    jumper sample_b xmcn d
    jumper line xms d
    jumper ref xmsd d
    jumper vss xmsl s
    jumper hold_d xmhl d
    jumper hold_gate xmhm d

    # hold reference
    mim xc5 6 [expr {$leaf(term,xmhb,d) + 1.0}] above ref

    pin line left below
    pin sense left below
    pin a left below
    pin b left below
    pin pass_off left below
    pin vdd_drv left above
    pin vdd left above
    pin vss left above
    leaf_end
}

# Pulse generator, NMOS in signal order and PMOS folded back
proc draw_pulse_gen {} {
    global leaf
    leaf_begin pulse_gen 0.3 -2.4
    tracks above {
        window_s1 window_s2 window_s3 e_s1 delay_1a delay_2a delay_3 dd_del_b
        dd_del window pass_on_b dd dd_b pass_on pass_off vdd vss
    }
    tracks below {
        d dd_b dd delay_1 vss delay_2 delay_3 dd_del dd_del_b window rc_en
        pass_on_b pass_on
    }

    # input buffer and delay chain
    tap ptap vss
    mos xmnb1 nmos 0.6 0.13 1 dd_b d vss
    mos xmnb2 nmos 0.6 0.13 1 dd dd_b vss
    mos xmnd1 nmos 0.6 0.13 1 delay_1a dd vss
    resistor xr1 0.5 3.5 delay_1a delay_1
    mos xmnd2 nmos 0.6 0.13 1 delay_2a delay_1 vss
    resistor xr2 0.5 3.5 delay_2a delay_2
    mos xmnd3 nmos 0.3 0.13 1 delay_3 delay_2 vss
    mos xmnd4 nmos 0.6 0.13 1 dd_del delay_3 vss
    mos xmnd5 nmos 0.6 0.13 1 dd_del_b dd_del vss
    tap ptap vss

    # window and pass-gate drive
    mos xmnw1 nmos 0.6 0.13 1 window dd window_s1
    mos xmnw2 nmos 0.6 0.13 1 window_s1 dd_del vss
    mos xmnw3 nmos 0.6 0.13 1 window dd_b window_s2
    mos xmnw4 nmos 0.6 0.13 1 window_s2 dd_del_b vss
    mos xmne1 nmos 1 0.13 1 pass_on_b window e_s1
    mos xmne2 nmos 1 0.13 1 e_s1 rc_en vss
    mos xmng nmos 2 0.13 1 pass_on pass_on_b vss
    mos xmnf nmos 0.4 0.13 1 pass_off pass_on vss
    space 0.45

    well_begin
    mos xmpf pmos 0.8 0.13 1 pass_off pass_on vdd
    mos xmpg pmos 2.4 0.13 1 pass_on pass_on_b vdd
    mos xmpe2 pmos 1 0.13 1 pass_on_b rc_en vdd
    mos xmpe1 pmos 1 0.13 1 pass_on_b window vdd
    mos xmpw4 pmos 1.2 0.13 1 window dd_del_b window_s3
    mos xmpw3 pmos 1.2 0.13 1 window dd_b window_s3
    mos xmpw2 pmos 1.2 0.13 1 window_s3 dd_del vdd
    mos xmpw1 pmos 1.2 0.13 1 window_s3 dd vdd
    mos xmpd5 pmos 1.2 0.13 1 dd_del_b dd_del vdd
    mos xmpd4 pmos 1.2 0.13 1 dd_del delay_3 vdd
    mos xmpd3 pmos 0.6 0.13 1 delay_3 delay_2 vdd
    mos xmpd2 pmos 1.2 0.13 1 delay_2a delay_1 vdd
    mos xmpd1 pmos 1.2 0.13 1 delay_1a dd vdd
    mos xmpb2 pmos 1.2 0.13 1 dd dd_b vdd
    mos xmpb1 pmos 1.2 0.13 1 dd_b d vdd
    tap ntap vdd
    well_end 1.6
    row_end

    # join source and drain tracks to gate tracks
    jumper vss xmnf s
    jumper pass_on xmpg d
    jumper pass_on_b xmpe1 d
    jumper window xmpw3 d
    jumper dd_del_b xmpd5 d
    jumper dd_del xmpd4 d
    jumper delay_3 xmpd3 d
    jumper dd xmpb2 d
    jumper dd_b xmpb1 d

    # delay chain loads
    mim xc1 2 [expr {$leaf(term,xmnb1,d) + 1.0}] below delay_1
    mim xc2 2 [expr {$leaf(term,xmnb1,d) + 6.8}] below delay_2

    pin d left below
    pin rc_en left below
    pin dd left above
    pin dd_del left above
    pin pass_off left above
    pin vdd left above
    pin vss left above
    pin pass_on right above
    pin dd_b right above
    pin dd_del_b right above
    leaf_end
}

# Place a leaf, mirrored about its own x = 0 when asked
proc place {leafname inst x y {mirror 0}} {
    global placed
    if {$mirror} {
        getcell $leafname h child 0 0 parent $x $y
    } else {
        getcell $leafname child 0 0 parent $x $y
    }
    identify $inst
    select clear
    set placed($inst) [list $leafname $x $y [expr {$mirror ? -1 : 1}]]
}

# Give the top-level place of a leaf pin
proc pin_at {inst net} {
    global placed pins
    lassign $placed($inst) leafname x0 y0 sign
    lassign $pins($leafname,$net) x y
    return [list [grid [expr {$x0 + $sign * $x}]] [grid [expr {$y0 + $y}]]]
}

# Run a Metal4 riser with a via to Metal3 at each end
proc riser {x y1 y2} {
    vwire metal4 $x [expr {min($y1, $y2) - 0.15}] [expr {max($y1, $y2) + 0.15}]
    via via3 $x $y1
    via via3 $x $y2
}

# Run a Metal3 line along a channel and return its left end
proc run {y x1 x2} {
    set left [expr {min($x1, $x2) - 0.15}]
    hwire metal3 $y $left [expr {max($x1, $x2) + 0.15}]
    return $left
}

# Take a leaf pin up or down to a channel line
proc drop {inst net y} {
    lassign [pin_at $inst $net] x ypin
    riser $x $ypin $y
    return $x
}

# Transmitter core
proc draw_txcore {} {
    global pins pitch

    cellname create txcore
    load txcore

    # mirrored halves, line_n to the right of the centre line
    set pass_x 0.6
    lassign $pins(pass_gate,vss) pass_last
    set sense_x [expr {$pass_x + $pass_last + 2 * $pitch + 0.6}]
    lassign $pins(sense_inv,vdd) sense_last
    lassign $pins(driver,vss) driver_last
    set driver_x [expr {$sense_x + $sense_last + 2 * $pitch - $driver_last}]
    place pass_gate xpass_b $pass_x 0
    place pass_gate xpass_a [expr {-$pass_x}] 0 1
    place sense_inv xsense_n $sense_x 0
    place sense_inv xsense_p [expr {-$sense_x}] 0 1
    place driver xdrv_n $driver_x 0
    place driver xdrv_p [expr {-$driver_x}] 0 1

    # pulse generator centred above the supply and signal channel
    set channel 11.0
    set pulse_y [expr {$channel + 7 * $pitch + 8.0}]
    lassign $pins(pulse_gen,dd_b) pulse_right
    set pulse_x [expr {-$pulse_right / 2.0}]
    place pulse_gen xpulse $pulse_x $pulse_y

    # channel lines, one track each
    foreach net {vss vdd_tx vdd_drv pass_off dd dd_del pass_on} {
        set track($net) $channel
        set channel [expr {$channel + $pitch}]
    }
    set track(dd_b) $track(dd)
    set track(dd_del_b) $track(dd_del)

    # supplies
    set xs [list [drop xpulse vss $track(vss)]]
    foreach inst {xdrv_n xdrv_p xsense_n xsense_p xpass_a xpass_b} {
        lappend xs [drop $inst vss $track(vss)]
    }
    set left [run $track(vss) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    tag metal3 [expr {$left + 0.025}] $track(vss) vss 7
    set xs [list [drop xpulse vdd $track(vdd_tx)]]
    foreach inst {xdrv_n xdrv_p xsense_n xsense_p} {
        lappend xs [drop $inst vdd $track(vdd_tx)]
    }
    set left [run $track(vdd_tx) [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    tag metal3 [expr {$left + 0.025}] $track(vdd_tx) vdd_tx 6
    set xs {}
    foreach inst {xdrv_n xdrv_p} {
        lappend xs [drop $inst vdd_drv $track(vdd_drv)]
    }
    set left [run $track(vdd_drv) {*}$xs]
    tag metal3 [expr {$left + 0.025}] $track(vdd_drv) vdd_drv 5

    # driver inputs from the pulse generator
    run $track(pass_off) [drop xpulse pass_off $track(pass_off)] \
        [drop xdrv_n pass_off $track(pass_off)]
    drop xdrv_p pass_off $track(pass_off)
    run $track(dd) [drop xpulse dd $track(dd)] [drop xdrv_p a $track(dd)]
    run $track(dd_del) [drop xpulse dd_del $track(dd_del)] [drop xdrv_p b $track(dd_del)]
    run $track(dd_b) [drop xpulse dd_b $track(dd_b)] [drop xdrv_n a $track(dd_b)]
    run $track(dd_del_b) [drop xpulse dd_del_b $track(dd_del_b)] \
        [drop xdrv_n b $track(dd_del_b)]

    # pass_on down the centre line onto the shared gate strap
    lassign [pin_at xpass_b pass_on] xstrap ystrap
    run $track(pass_on) [drop xpulse pass_on $track(pass_on)] $xstrap
    riser $xstrap $ystrap $track(pass_on)

    # sense outputs across to the driver gate tracks
    foreach side {n p} {
        lassign [pin_at xdrv_$side sense] xd yd
        run $yd [drop xsense_$side sense $yd] $xd
    }

    # lines: each near end joins its driver, sensing inverter and both
    # pass-gate halves, and leaves on Metal4 at the bottom edge
    set bottom -11.5
    set line_y(line_n) -9.2
    set line_y(line_p) [expr {-9.2 - $pitch}]
    foreach {net drv sense own other} {
        line_n xdrv_n xsense_n xpass_b xpass_a
        line_p xdrv_p xsense_p xpass_a xpass_b
    } {
        set y $line_y($net)
        lassign [pin_at $drv line] xd yd
        vwire metal4 $xd $bottom [expr {$yd + 0.15}]
        via via3 $xd $y
        drop $sense line $y
        drop $own line_p $y
        run $y [drop $other line_n $y] $xd
        tag metal4 $xd [expr {$bottom + 0.1}] $net [expr {$net eq "line_p" ? 3 : 4}]
    }

    # inputs leave on Metal4 at the top edge
    set top [expr {$pulse_y + 10.5}]
    set index 1
    foreach net {d rc_en} {
        lassign [pin_at xpulse $net] x y
        vwire metal4 $x [expr {$y - 0.15}] $top
        tag metal4 $x [expr {$top - 0.1}] $net $index
        incr index
    }
}

# Draw the leaves, then the core
draw_sense_inv
draw_pass_gate
draw_driver
draw_pulse_gen
draw_txcore

# Write the GDS
load txcore
select top cell
puts "txcore: [box values] um"
gds write [file join $outdir txcore.magic.gds]
puts "wrote [file join $outdir txcore.magic.gds]"
quit -noprompt

# SAGREL transmitter core layout

set root [file normalize [file join [file dirname [info script]] ..]]
set outdir [file join $root build layout]
file mkdir $outdir

crashbackups stop
drc off
units microns

# Each leaf has an NMOS row at y = 0 and a PMOS row above it. Sources and
# drains are brought out on Metal2 to channels of Metal3 tracks, the NMOS
# ones down to the bottom channel and the PMOS ones up to the top channel.
# Gates meet between the rows, those of the NMOS row on the lower half of
# that channel and those of the PMOS row on the upper half, so that their
# Metal2 never cross. A net on more than one channel gets a Metal4 jumper,
# and ports leave a leaf on its tracks at pin columns beside the rows.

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

# Start a leaf cell
proc leaf_begin {name} {
    global leaf
    array unset leaf
    cellname create $name
    load $name
    set leaf(name) $name
    set leaf(x,n) 0.0
    set leaf(x,p) 0.0
    set leaf(y,n) 0.0
    set leaf(y,p) 0.0
    set leaf(stubs) {}
    set leaf(pins,left) 0
    set leaf(pins,right) 0
}

# Assign tracks, nearest the NMOS row first. Nets in one braced group share
# a track and must not overlap along it. A dash leaves a track empty, which
# keeps two switching nets apart.
proc tracks {channel base nets} {
    global leaf pitch
    set step [expr {$channel eq "bot" ? -$pitch : $pitch}]
    set y $base
    foreach group $nets {
        foreach net $group {
            if {$net ne "-"} {
                set leaf(y,$channel,$net) $y
            }
        }
        set last $y
        set y [expr {$y + $step}]
    }
    set leaf(last,$channel) $last
}

# Set the PMOS row above the middle channel
proc prow {clearance} {
    global leaf
    set leaf(y,p) [expr {$leaf(last,midp) + $clearance}]
    return $leaf(y,p)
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
    if {$track > $y} {
        set high [expr {max($high, $low + 0.75)}]
    } else {
        set low [expr {min($low, $high - 0.75)}]
    }
    foreach other $leaf(stubs) {
        lassign $other ox olow ohigh onet
        if {$onet ne $net && abs($ox - $x) < 0.41 && $low < $ohigh + 0.21 && $high > $olow - 0.21} {
            error "$leaf(name): Metal2 to $net at x = $x runs into $onet"
        }
    }
    lappend leaf(stubs) [list $x $low $high $net]
    vwire metal2 $x $low $high
    via via2 $x $track
    reach $channel $net $x
}

# Place one MOS device on its row and wire its terminals
proc mos {inst type w l nf drain gate source} {
    global leaf gap
    set row [string index $type 0]

    # keep the gate contact of a long device short, and move it away from
    # a narrow device, so that its pads clear the drain and source pads
    set cover [expr {$l > 0.5 ? int(50.0 / $l) : 100}]

    # draw a width off the 10 nm grid 5 nm narrower and widen the channel
    # here, because the generator centres the channel on its own grid
    set drawn $w
    if {round($w * 200) % 2 == 1} {
        set drawn [expr {$w - 0.005}]
    }
    set contacts [expr {$row eq "n" ? "topc 1 botc 0" : "topc 0 botc 1"}]
    set parameters [list w $drawn l $l nf $nf {*}$contacts polycov $cover \
        viagate $cover conn_gates [expr {$nf > 1}]]
    if {$w < 0.6} {
        lappend parameters gate_to_polycont 0.45
    }
    set cell [device_cell sg13_lv_$type $parameters]
    if {$nf == 1} {
        lassign [cell_labels $cell {D S G}] xd yd xs ys xg yg
    } else {
        lassign [cell_labels $cell {D0 S1 G}] xd yd xs ys xg yg
    }
    set step [expr {$xs - $xd}]

    # place the left diffusion edge at the cursor, contacts on the row
    set ox [grid [expr {$leaf(x,$row) + 0.15 - $xd}]]
    set oy [grid [expr {$leaf(y,$row) - $yd}]]
    getcell $cell child 0 0 parent $ox $oy
    identify $inst
    select clear
    set leaf(x,$row) [expr {$ox + $xd + $nf * $step + 0.15 + $gap}]

    # sources and drains out to the outer channel, gates to the middle
    set outer [expr {$row eq "n" ? "bot" : "top"}]
    set reach [expr {$row eq "n" ? -0.6 : 0.6}]
    for {set k 0} {$k <= $nf} {incr k} {
        set net [expr {$k % 2 == 0 ? $drain : $source}]
        set x [expr {$ox + $xd + $k * $step}]
        set leaf(term,$inst,[expr {$k % 2 == 0 ? "d" : "s"}]) $x
        if {$w < 0.6} {
            vwire metal1 $x $leaf(y,$row) [expr {$leaf(y,$row) + $reach}] 0.16
        }
        stub $outer $net $x $leaf(y,$row)
    }
    if {$drawn != $w} {
        set sign [expr {$row eq "n" ? -1 : 1}]
        set edge [expr {$leaf(y,$row) + $sign * $drawn / 2.0}]
        set left [expr {$ox + $xd}]
        set right [expr {$left + $nf * $step}]
        rect ${row}diff $left $edge $right [expr {$edge + $sign * 0.005}]
        for {set k 0} {$k < $nf} {incr k} {
            set middle [expr {$left + ($k + 0.5) * $step}]
            rect poly [expr {$middle - $l / 2.0}] [expr {$edge + $sign * 0.18}] \
                [expr {$middle + $l / 2.0}] [expr {$edge + $sign * 0.185}]
        }
    }
    set leaf(term,$inst,g) [expr {$ox + $xg}]
    stub mid$row $gate [expr {$ox + $xg}] [expr {$oy + $yg}]
}

# Place a high-ohmic poly resistor upright on the NMOS row, its upper end
# on the middle channel and its ring tied to vss
proc resistor {inst w l top bottom} {
    global leaf gap
    set cell [device_cell rhigh [list w $w l $l bar 0 guard 1]]
    lassign [cell_labels $cell {R1 R2 B}] x1 y1 x2 y2 xb yb
    set ox [grid [expr {$leaf(x,n) + 0.1 + 0.96}]]
    getcell $cell child 0 0 parent $ox 0
    identify $inst
    select clear
    set leaf(x,n) [expr {$ox + 0.96 + 0.1 + $gap}]
    set leaf(term,$inst,r1) [expr {$ox + $x1}]
    stub midn $top [expr {$ox + $x1}] $y1
    stub bot $bottom [expr {$ox + $x2}] $y2

    # tie the ring from its bottom bar, clear of the lower contact
    set xtie [expr {$ox - 0.6}]
    via metal1 $xtie $yb 0.3
    via via1 $xtie $yb
    stub bot vss $xtie [expr {$yb + 0.15}]
}

# Place a MIM capacitor beside the stack of its top plate, on the side
# given, with the bottom plate taken down to a vss track under the plate
proc mim {inst size channel top xtop side vss_channel xbottom} {
    global leaf
    set cell [device_cell cap_cmim [list w $size l $size]]
    set sign [expr {$side eq "right" ? 1 : -1}]
    set x [expr {$xtop + $sign * ($size / 2.0 + 1.3)}]
    set y $leaf(y,$channel,$top)
    getcell $cell child 0 0 parent $x $y
    identify $inst
    select clear

    # top plate over to its stack on TopMetal1
    rect metal6 $x [expr {$y - 0.82}] [expr {$xtop - $sign * 0.82}] [expr {$y + 0.82}]
    via via5 $xtop $y 0.62
    via via4 $xtop $y
    via via3 $xtop $y
    vwire metal4 $xtop [expr {$y - 0.4}] [expr {$y + 0.4}]
    reach $channel $top $xtop

    # bottom plate down to vss
    set yb $leaf(y,$vss_channel,vss)
    set half [expr {$size / 2.0 + 0.4}]
    if {abs($yb - $y) > $half || abs($xbottom - $x) > $half} {
        error "$inst: the vss stack is not under the plate"
    }
    via via4 $xbottom $yb
    via via3 $xbottom $yb
    vwire metal4 $xbottom [expr {$yb - 0.4}] [expr {$yb + 0.4}]
    reach $vss_channel vss $xbottom
}

# Leave extra room on a row, or line both rows up
proc space {row width} {
    global leaf
    set leaf(x,$row) [expr {$leaf(x,$row) + $width}]
}

proc align {} {
    global leaf
    set x [expr {max($leaf(x,n), $leaf(x,p))}]
    set leaf(x,n) $x
    set leaf(x,p) $x
}

# Draw a substrate tie on the NMOS row or a well tie on the PMOS row
proc tap {kind net {width 1.0}} {
    global leaf gap
    set row [expr {$kind eq "ptap" ? "n" : "p"}]
    set x1 $leaf(x,$row)
    set x2 [expr {$x1 + $width}]
    set y $leaf(y,$row)
    set diff [expr {$kind eq "ptap" ? "psd" : "nsd"}]
    set contact [expr {$kind eq "ptap" ? "psc" : "nsc"}]
    rect $diff $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]
    rect $contact [expr {$x1 + 0.1}] [expr {$y - 0.4}] [expr {$x2 - 0.1}] [expr {$y + 0.4}]
    set x [expr {($x1 + $x2) / 2.0}]
    via via1 $x $y
    if {$kind eq "ptap"} {
        stub bot $net $x [expr {$y + 0.15}]
    } else {
        stub top $net $x [expr {$y - 0.15}]
    }
    set leaf(x,$row) [expr {$x2 + $gap}]
}

# Open and close an n-well over a group of the PMOS row
proc well_begin {} {
    global leaf
    set leaf(well) $leaf(x,p)
}

proc well_end {below above} {
    global leaf gap
    set x2 [expr {$leaf(x,p) - $gap}]
    rect nwell [expr {$leaf(well) - 0.31}] [expr {$leaf(y,p) - $below}] \
        [expr {$x2 + 0.31}] [expr {$leaf(y,p) + $above}]
}

# Join every track of a net with a Metal4 jumper at a terminal
proc jumper {net inst terminal} {
    global leaf
    set x $leaf(term,$inst,$terminal)
    set ys {}
    foreach channel {bot midn midp top} {
        if {[info exists leaf(y,$channel,$net)]} {
            via via3 $x $leaf(y,$channel,$net)
            reach $channel $net $x
            lappend ys $leaf(y,$channel,$net)
        }
    }
    vwire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.15}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.15}]
}

# Close the rows before the pins are taken out
proc row_end {} {
    global leaf gap
    set leaf(end) [expr {max($leaf(x,n), $leaf(x,p)) - $gap}]
}

# Leave a pin column empty
proc pin_skip {side} {
    global leaf
    incr leaf(pins,$side)
}

# Take a net out at a pin column beside the rows, joining the tracks of
# the channels listed there
proc pin {net side channels} {
    global leaf pitch
    set k $leaf(pins,$side)
    incr leaf(pins,$side)
    if {$side eq "left"} {
        set x [expr {-0.6 - $k * $pitch}]
    } else {
        set x [expr {$leaf(end) + 0.6 + $k * $pitch}]
    }
    set ys {}
    foreach channel $channels {
        set y $leaf(y,$channel,$net)
        reach $channel $net $x
        via via3 $x $y
        lappend ys $y
    }
    set name [expr {[info exists leaf(pin,$net)] ? "$net:$side" : $net}]
    set leaf(pin,$name) [list [grid $x] [grid [lindex $ys 0]]]
    vwire metal4 $x [expr {[tcl::mathfunc::min {*}$ys] - 0.4}] \
        [expr {[tcl::mathfunc::max {*}$ys] + 0.4}]
}

# Draw every track, check that shared tracks do not overlap, and write
# down the pins of the leaf
proc leaf_end {} {
    global leaf pins
    set drawn {}
    foreach key [lsort [array names leaf span,*]] {
        lassign [split $key ,] - channel net
        lassign $leaf($key) low high
        set high [expr {max($high, $low + 0.5)}]
        set y $leaf(y,$channel,$net)
        foreach other $drawn {
            lassign $other oy olow ohigh onet
            if {$oy == $y && $low < $ohigh + 0.6 && $high > $olow - 0.6} {
                error "$leaf(name): $net and $onet overlap on one track"
            }
        }
        lappend drawn [list $y $low $high $net]
        hwire metal3 $y [expr {$low - 0.15}] [expr {$high + 0.15}]
        tag metal3 [expr {$low - 0.125}] $y $net
    }
    foreach key [array names leaf pin,*] {
        set net [lindex [split $key ,] 1]
        set pins($leaf(name),$net) $leaf($key)
    }
    # take the extent from the tracks and from the resistor guard rings,
    # which reach 2.9 um below the NMOS row
    set ys {-3.0}
    foreach key [array names leaf last,*] {
        lappend ys $leaf($key)
    }
    set xs [list 0.0 $leaf(end)]
    foreach key [array names leaf pin,*] {
        lappend xs [lindex $leaf($key) 0]
    }
    set pins($leaf(name),left) [tcl::mathfunc::min {*}$xs]
    set pins($leaf(name),right) [tcl::mathfunc::max {*}$xs]
    set pins($leaf(name),bottom) [expr {[tcl::mathfunc::min {*}$ys] - 0.3}]
    set pins($leaf(name),top) [expr {[tcl::mathfunc::max {*}$ys] + 0.3}]
    puts "leaf $leaf(name): rows [format %.2f $leaf(end)] um, PMOS row at [format %.2f $leaf(y,p)] um"
}

# Sensing inverter
proc draw_sense_inv {} {
    leaf_begin sense_inv
    tracks bot -0.3 {sense vss}
    tracks midn 2.2 {line}
    tracks midp 2.83 {line}
    tracks top [expr {[prow 1.2] + 0.3}] {sense vdd}

    tap ptap vss
    mos xmn1 nmos 2.8 0.13 1 sense line vss
    well_begin
    mos xmp1 pmos 0.15 2 1 sense line vdd
    tap ntap vdd
    well_end 1.0 0.8
    row_end
    jumper sense xmn1 d

    pin line left {midn midp}
    pin sense right top
    pin vss right bot
    pin vdd right top
    leaf_end
}

# Pass-gate half
proc draw_pass_gate {} {
    leaf_begin pass_gate
    tracks bot -0.3 {line_n line_p vss}
    tracks midn 2.3 {pass_on}

    mos xmn1 nmos 3 0.13 2 line_p pass_on line_n
    tap ptap vss
    row_end

    pin pass_on left midn
    pin line_p right bot
    pin line_n right bot
    pin vss right bot
    leaf_end
}

# Line driver, line side on the left
proc draw_driver {} {
    global leaf
    leaf_begin driver
    tracks bot -0.3 {
        up_s1 up_s2 up_s3 hold_t1 hold_t2 up_b up_gate release sample sample_b
        pass_on_local down_gate hold_s ref hold_d hold_gate line vdd_drv vss
    }
    tracks midn 2.1 {
        up_gate up_b release down_gate pass_on_local sample sample_b ref vss
        line sense - a - b - pass_off
    }
    tracks midp [expr {$leaf(last,midn) + 0.63}] {
        sense - a - b - pass_off up_gate up_b release down_gate pass_on_local
        sample sample_b hold_d hold_gate
    }
    tracks top [expr {[prow 2.0] + 0.3}] {
        {release_s1 hold_src} release_s2 d_s1 d_s2 up_gate up_b release
        sample sample_b down_gate pass_on_local hold_d hold_gate line vdd_drv
        vdd
    }

    # pull-down, pull-up and their gate logic, inputs kept together
    tap ptap vss
    mos xmnpd nmos 1.5 0.13 2 line down_gate vss
    mos xmnpu nmos 2.5 0.2 2 vdd_drv up_gate line
    mos xmnu nmos 0.6 0.13 1 up_gate up_b vss
    mos xmrn1 nmos 0.3 0.13 1 release up_gate vss
    mos xmrn2 nmos 0.15 0.13 1 release down_gate vss
    mos xmrn3 nmos 0.15 0.13 1 release sense vss
    mos xmsn nmos 0.3 0.13 1 sample release vss
    mos xmcn nmos 0.15 0.13 1 sample_b sample vss
    mos xmna1 nmos 1 0.13 1 up_b pass_off up_s1
    mos xmna2 nmos 0.6 0.13 1 up_s1 sense up_s2
    mos xmna3 nmos 1 0.13 1 up_s2 b up_s3
    mos xmna4 nmos 1 0.13 1 up_s3 a vss
    mos xmnp nmos 0.3 0.13 1 pass_on_local pass_off vss
    mos xmnd1 nmos 0.3 0.13 1 down_gate pass_on_local vss
    mos xmnd2 nmos 0.3 0.13 1 down_gate b vss
    mos xmnd3 nmos 0.3 0.13 1 down_gate a vss
    mos xmht3 nmos 0.15 1 1 vss pass_off hold_t2
    mos xmht2 nmos 0.15 1 1 hold_t2 b hold_t1
    mos xmht1 nmos 0.15 1 1 hold_t1 a hold_s
    tap ptap vss

    well_begin
    mos xmpu pmos 2.5 0.13 1 up_gate up_b vdd
    mos xmrp3 pmos 0.15 1.6 1 release up_gate release_s2
    mos xmrp2 pmos 0.3 0.13 1 release_s2 sense release_s1
    mos xmrp1 pmos 0.3 0.13 1 release_s1 down_gate vdd
    mos xmsp pmos 0.6 0.13 1 sample release vdd
    mos xmcp pmos 0.3 0.13 1 sample_b sample vdd
    mos xmpa1 pmos 0.3 0.13 1 up_b pass_off vdd
    mos xmpa2 pmos 1 0.13 1 up_b sense vdd
    mos xmpa3 pmos 0.3 0.13 1 up_b b vdd
    mos xmpa4 pmos 0.3 0.13 1 up_b a vdd
    mos xmpp pmos 0.6 0.13 1 pass_on_local pass_off vdd
    mos xmpd1 pmos 1.5 0.13 1 d_s1 pass_on_local vdd
    mos xmpd2 pmos 1.5 0.13 1 d_s2 b d_s1
    mos xmpd3 pmos 1.5 0.13 1 down_gate a d_s2
    tap ntap vdd
    well_end 1.5 1.6

    # the hold well is on vdd_drv, apart from the vdd well
    space p 1.5
    well_begin
    mos xmhu3 pmos 0.15 0.13 1 hold_gate pass_off vdd_drv
    mos xmhu2 pmos 0.15 0.13 1 hold_gate b vdd_drv
    mos xmhu1 pmos 0.15 0.13 1 hold_gate a vdd_drv
    mos xmhp pmos 0.15 0.13 1 hold_d sample_b hold_gate
    mos xmhm pmos 0.155 1 1 hold_gate hold_d vdd_drv
    mos xmhl pmos 0.15 1 1 hold_d hold_d vdd_drv
    mos xmhs pmos 0.15 0.13 1 hold_src sample vdd_drv
    mos xmh pmos 0.22 1 1 line hold_gate hold_src
    tap ntap vdd_drv
    well_end 1.5 1.6

    # sampled hold path
    mos xmha nmos 1 1 1 hold_d line hold_s
    mos xmhb nmos 1 1 1 hold_gate ref hold_s
    mos xms nmos 1 0.13 1 line sample ref
    mos xmsd nmos 0.5 0.13 1 ref sample_b ref
    mos xmsl nmos 0.15 0.3 1 ref vss vss
    tap ptap vss
    row_end

    # join the channels of each net
    jumper up_gate xmnu d
    jumper up_b xmna1 d
    jumper release xmrn1 d
    jumper sample xmsn d
    jumper sample_b xmcn d
    jumper pass_on_local xmnp d
    jumper down_gate xmnd2 d
    jumper line xms d
    jumper ref xmsd d
    jumper vss xmsl s
    jumper hold_d xmha d
    jumper hold_gate xmhb d
    jumper vdd_drv xmnpu d

    # hold reference
    mim xc5 6 bot ref $leaf(term,xmsd,d) left bot [expr {$leaf(term,xmsd,d) - 4.3}]

    pin line left bot
    pin sense left {midn midp}
    pin_skip left
    pin a left {midn midp}
    pin_skip left
    pin b left {midn midp}
    pin_skip left
    pin pass_off left {midn midp}
    pin vdd_drv left top
    pin vdd left top
    pin vss left bot
    leaf_end
}

# Pulse generator, each inverter's NMOS under its PMOS
proc draw_pulse_gen {} {
    global leaf
    leaf_begin pulse_gen
    tracks bot -0.3 {
        {window_s1 window_s2 e_s1} delay_1a delay_2a delay_3 dd_b - dd - dd_del
        - dd_del_b - window pass_on_b - pass_on - pass_off - vss
    }
    tracks midn 3.0 {
        d dd_b - dd delay_1 vss delay_2 delay_3 - dd_del - dd_del_b - window
        rc_en pass_on_b - pass_on
    }
    tracks midp [expr {$leaf(last,midn) + 0.63}] {
        d dd_b - dd - delay_1 delay_2 delay_3 - dd_del - dd_del_b - window rc_en
        pass_on_b - pass_on
    }
    tracks top [expr {[prow 1.4] + 0.3}] {
        window_s3 delay_1a delay_2a delay_3 dd_b - dd - dd_del - dd_del_b -
        window pass_on_b - pass_on - pass_off vdd
    }

    # input buffer and delay chain
    tap ptap vss
    well_begin
    tap ntap vdd
    align
    mos xmnb1 nmos 0.6 0.13 1 dd_b d vss
    mos xmpb1 pmos 1.2 0.13 1 dd_b d vdd
    align
    mos xmnb2 nmos 0.6 0.13 1 dd dd_b vss
    mos xmpb2 pmos 1.2 0.13 1 dd dd_b vdd
    align
    mos xmnd1 nmos 0.6 0.13 1 delay_1a dd vss
    mos xmpd1 pmos 1.2 0.13 1 delay_1a dd vdd
    align
    resistor xr1 0.5 3.5 delay_1 delay_1a
    align
    mos xmnd2 nmos 0.6 0.13 1 delay_2a delay_1 vss
    mos xmpd2 pmos 1.2 0.13 1 delay_2a delay_1 vdd
    align
    resistor xr2 0.5 3.5 delay_2 delay_2a
    align
    mos xmnd3 nmos 0.3 0.13 1 delay_3 delay_2 vss
    mos xmpd3 pmos 0.6 0.13 1 delay_3 delay_2 vdd
    align
    mos xmnd4 nmos 0.6 0.13 1 dd_del delay_3 vss
    mos xmpd4 pmos 1.2 0.13 1 dd_del delay_3 vdd
    align
    mos xmnd5 nmos 0.6 0.13 1 dd_del_b dd_del vss
    mos xmpd5 pmos 1.2 0.13 1 dd_del_b dd_del vdd
    tap ptap vss

    # window and pass-gate drive
    mos xmnw1 nmos 0.6 0.13 1 window dd window_s1
    mos xmnw2 nmos 0.6 0.13 1 window_s1 dd_del vss
    mos xmnw3 nmos 0.6 0.13 1 window dd_b window_s2
    mos xmnw4 nmos 0.6 0.13 1 window_s2 dd_del_b vss
    mos xmpw1 pmos 1.2 0.13 1 window_s3 dd vdd
    mos xmpw2 pmos 1.2 0.13 1 window_s3 dd_del vdd
    mos xmpw3 pmos 1.2 0.13 1 window dd_b window_s3
    mos xmpw4 pmos 1.2 0.13 1 window dd_del_b window_s3
    align
    mos xmne1 nmos 1 0.13 1 pass_on_b window e_s1
    mos xmne2 nmos 1 0.13 1 e_s1 rc_en vss
    mos xmpe1 pmos 1 0.13 1 pass_on_b window vdd
    mos xmpe2 pmos 1 0.13 1 pass_on_b rc_en vdd
    align
    mos xmng nmos 2 0.13 1 pass_on pass_on_b vss
    mos xmpg pmos 2.4 0.13 1 pass_on pass_on_b vdd
    align
    mos xmnf nmos 0.4 0.13 1 pass_off pass_on vss
    mos xmpf pmos 0.8 0.13 1 pass_off pass_on vdd
    tap ptap vss
    tap ntap vdd
    well_end 1.6 1.6
    row_end

    # join the channels of each net
    jumper dd_b xmnb1 d
    jumper dd xmnb2 d
    jumper delay_1a xmnd1 d
    jumper delay_2a xmnd2 d
    jumper delay_3 xmnd3 d
    jumper dd_del xmnd4 d
    jumper dd_del_b xmnd5 d
    jumper window xmnw1 d
    jumper pass_on_b xmne1 d
    jumper pass_on xmng d
    jumper pass_off xmnf d
    jumper delay_1 xr1 r1
    jumper delay_2 xr2 r1
    jumper vss xmnd1 s
    jumper vss xmnd3 s

    # delay chain loads
    mim xc1 2 midn delay_1 $leaf(term,xr1,r1) left midn $leaf(term,xmnd1,s)
    mim xc2 2 midn delay_2 $leaf(term,xr2,r1) right midn $leaf(term,xmnd3,s)

    pin d left {midp midn}
    pin rc_en left {midp midn}
    pin dd left bot
    pin_skip left
    pin dd_del left bot
    pin_skip left
    pin pass_off left bot
    pin vdd left top
    pin vss left bot
    pin pass_on right bot
    pin_skip right
    pin dd_b right bot
    pin_skip right
    pin dd_del_b right bot
    pin_skip right
    pin pass_off right bot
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

    # pulse generator in the middle, its outputs facing the drivers
    set width [expr {$pins(pulse_gen,right) - $pins(pulse_gen,left)}]
    set pulse_x [expr {-$width / 2.0 - $pins(pulse_gen,left)}]
    place pulse_gen xpulse $pulse_x 0

    # sensing inverters and drivers, mirrored about the centre line
    set sense_x [expr {$width / 2.0 + 2 * $pitch - $pins(sense_inv,left)}]
    set driver_x [expr {$sense_x + $pins(sense_inv,right) + 2 * $pitch - $pins(driver,left)}]
    place sense_inv xsense_n $sense_x 0
    place sense_inv xsense_p [expr {-$sense_x}] 0 1
    place driver xdrv_n $driver_x 0
    place driver xdrv_p [expr {-$driver_x}] 0 1

    # pass-gate halves under the pulse generator, their gate tracks meeting
    # on the centre line as one strap
    set on_y [expr {$pins(pulse_gen,bottom) - 0.5}]
    set pass_y [expr {$on_y - 0.5 - $pins(pass_gate,top)}]
    set pass_x [expr {-$pins(pass_gate,left)}]
    place pass_gate xpass_b $pass_x $pass_y
    place pass_gate xpass_a [expr {-$pass_x}] $pass_y 1

    # driver inputs straight across from the pulse generator
    foreach {from to} {
        dd xdrv_p.a dd_del xdrv_p.b pass_off xdrv_p.pass_off
        dd_b xdrv_n.a dd_del_b xdrv_n.b pass_off:right xdrv_n.pass_off
    } {
        lassign [split $to .] inst net
        lassign [pin_at $inst $net] x y
        run $y [drop xpulse $from $y] $x
    }

    # sense outputs over to the driver gate tracks
    foreach side {n p} {
        lassign [pin_at xdrv_$side sense] x y
        run $y [drop xsense_$side sense $y] $x
    }

    # pass_on down the centre line onto the shared gate strap
    lassign [pin_at xpass_b pass_on] xstrap ystrap
    run $on_y [drop xpulse pass_on $on_y] $xstrap
    riser $xstrap $ystrap $on_y

    # lines: each near end joins its driver, sensing inverter and both
    # pass-gate halves, and leaves on Metal4 at the bottom edge
    set low [tcl::mathfunc::min $pins(driver,bottom) $pins(sense_inv,bottom) \
        [expr {$pass_y + $pins(pass_gate,bottom)}]]
    set line_y(line_n) [expr {$low - 0.6}]
    set line_y(line_p) [expr {$line_y(line_n) - $pitch}]
    set vss_y [expr {$line_y(line_p) - $pitch}]
    set bottom [expr {$vss_y - 1.0}]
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

    # vss along the bottom
    set xs {}
    foreach inst {xpulse xdrv_n xdrv_p xsense_n xsense_p xpass_a xpass_b} {
        lappend xs [drop $inst vss $vss_y]
    }
    set left [run $vss_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    tag metal3 [expr {$left + 0.025}] $vss_y vss 7

    # vdd_tx and vdd_drv along the top
    set high [tcl::mathfunc::max $pins(driver,top) $pins(sense_inv,top) $pins(pulse_gen,top)]
    set vdd_y [expr {$high + 0.6}]
    set drv_y [expr {$vdd_y + $pitch}]
    set xs {}
    foreach inst {xpulse xdrv_n xdrv_p xsense_n xsense_p} {
        lappend xs [drop $inst vdd $vdd_y]
    }
    set left [run $vdd_y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
    tag metal3 [expr {$left + 0.025}] $vdd_y vdd_tx 6
    set xs {}
    foreach inst {xdrv_n xdrv_p} {
        lappend xs [drop $inst vdd_drv $drv_y]
    }
    set left [run $drv_y {*}$xs]
    tag metal3 [expr {$left + 0.025}] $drv_y vdd_drv 5

    # inputs leave on Metal4 at the top edge
    set top [expr {$drv_y + 1.0}]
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

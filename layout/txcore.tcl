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

# Read the devices of a netlisted leaf by name
proc read_netlist {leafname} {
    global root netlist
    array unset netlist
    set file [open [file join $root build netlist $leafname.spice]]
    foreach line [split [read $file] \n] {
        set words [split [regsub -all {\s+} [string trim $line] " "] " "]
        if {![string match -nocase x* [lindex $words 0]]} {
            continue
        }
        set name [string tolower [lindex $words 0]]
        set values {}
        foreach word $words {
            if {[regexp {^(\w+)=([0-9.]+)u?$} $word -> key value]} {
                dict set values $key $value
            }
        }
        switch -glob -- [lindex $words 5] {
            sg13_lv_* {
                dict set values type [string range [lindex $words 5] 8 end]
                dict set values nets [lrange $words 1 3]
            }
            default {
                dict set values nets [lrange $words 1 2]
            }
        }
        set netlist($name) $values
    }
    close $file
}

# Place a MOS device with the size of the netlist, checking its nets there
proc device {inst drain gate source} {
    global netlist leaf
    if {![info exists netlist($inst)]} {
        error "$leaf(name): $inst is not in the netlist"
    }
    set values $netlist($inst)
    if {[dict get $values nets] ne [list $drain $gate $source]} {
        error "$leaf(name): $inst is [dict get $values nets] in the netlist"
    }
    set ng [dict get $values ng]
    mos $inst [dict get $values type] [grid [expr {double([dict get $values w]) / $ng}]] \
        [dict get $values l] $ng $drain $gate $source
}

# Give the size of a two-terminal netlist device
proc size {inst} {
    global netlist
    return [list [dict get $netlist($inst) w] [dict get $netlist($inst) l]]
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
    set leaf(low) -0.3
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
    stub bot vss $xtie [expr {$yb - 0.15}]
    set leaf(low) [expr {min($leaf(low), $yb - 0.6)}]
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
    # take the extent from the tracks and from the resistor guard rings
    set ys [list $leaf(low)]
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
    read_netlist sense_inv
    leaf_begin sense_inv
    tracks bot -0.3 {sense vss}
    tracks midn 2.2 {line}
    tracks midp 2.83 {line}
    tracks top [expr {[prow 1.2] + 0.3}] {sense vdd}

    tap ptap vss
    device xmn1 sense line vss
    well_begin
    device xmp1 sense line vdd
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
    read_netlist pass_gate
    leaf_begin pass_gate
    tracks bot -0.3 {line_n line_p vss}
    tracks midn 2.3 {pass_on}

    device xmn1 line_p pass_on line_n
    tap ptap vss
    row_end

    pin pass_on left midn
    pin line_p right bot
    pin line_n right bot
    pin vss right bot
    leaf_end
}

# Line driver, inputs and line on the left
proc draw_driver {} {
    global leaf
    read_netlist driver
    leaf_begin driver
    tracks bot -0.3 {
        up_gate - down_gate - up_low {up_s1 hold_t1} {up_s2 sample} up_s3 hold_t2
        up_b release hold_s {hold_d sample_b} hold_gate vss ref line vdd_drv
    }
    tracks midn 2.1 {
        a - - b - - sense - - {pass_off release} - - {pass_on sample_b} -
        {up_gate ref} - {down_gate sample vss} {up_b line}
    }
    tracks midp [expr {$leaf(last,midn) + 0.63}] {
        {up_b hold_gate} release sample hold_d - down_gate - up_gate -
        {pass_on sample_b} - - pass_off - - sense - - b - - a
    }
    tracks top [expr {[prow 2.5] + 0.3}] {
        {up_gate hold_src} - {down_gate sample} - {up_b line} {up_low release_s1}
        {d_s1 release_s2} {d_s2 sample_b} sense hold_gate release hold_d vdd
        vdd_drv
    }

    # gate logic, inputs kept together at the pins
    tap ptap vss
    device xmnl up_low up_gate vss
    device xmnu up_gate up_b vss
    device xmnd1 down_gate pass_on vss
    device xmna1 up_b pass_off up_s1
    device xmht3 hold_t2 pass_off vss
    device xmna2 up_s1 sense up_s2
    device xmna3 up_s2 b up_s3
    device xmnd2 down_gate b vss
    device xmht2 hold_t1 b hold_t2
    device xmna4 up_s3 a vss
    device xmnd3 down_gate a vss
    device xmht1 hold_s a hold_t1

    # pull-down and pull-up
    device xmrn2 release down_gate vss
    device xmnpd line down_gate vss
    device xmnpu vdd_drv up_gate line
    tap ptap vss

    # release, sample and hold
    device xmrn1 release up_gate vss
    device xmrn3 release sense vss
    device xmsn sample release vss
    device xmcn sample_b sample vss
    device xms line sample ref
    device xmsd ref sample_b ref
    device xmsl ref vss vss
    device xmha hold_d line hold_s
    device xmhb hold_gate ref hold_s
    tap ptap vss

    well_begin
    tap ntap vdd
    device xmpl up_low up_gate vdd
    device xmpu up_gate up_b vdd
    device xmpd1 d_s1 pass_on vdd
    device xmpa1 up_b pass_off vdd
    device xmpa2 up_b sense vdd
    device xmpa3 up_b b vdd
    device xmpd2 d_s2 b d_s1
    device xmps sense b vdd
    device xmpa4 up_b a vdd
    device xmpd3 down_gate a d_s2
    well_end 1.5 1.6

    # the hold well is on vdd_drv, apart from the vdd wells
    space p 1.5
    well_begin
    device xmhu1 hold_gate a vdd_drv
    device xmhu2 hold_gate b vdd_drv
    device xmhu3 hold_gate pass_off vdd_drv
    device xmhp hold_d sample_b hold_gate
    device xmhm hold_gate hold_d vdd_drv
    device xmhl hold_d hold_d vdd_drv
    device xmhs hold_src sample vdd_drv
    device xmh line hold_gate hold_src
    tap ntap vdd_drv
    well_end 1.5 1.6

    space p 1.5
    well_begin
    device xmrp1 release_s1 down_gate vdd
    device xmrp2 release_s2 sense release_s1
    device xmrp3 release up_gate release_s2
    device xmsp sample release vdd
    device xmcp sample_b sample vdd
    tap ntap vdd
    well_end 1.5 1.6
    row_end

    # join the channels of each net
    jumper up_gate xmnl g
    jumper up_b xmnu g
    jumper down_gate xmnd2 d
    jumper release xmrn1 d
    jumper sample xmsn d
    jumper sample_b xmcn d
    jumper sense xmps d
    jumper line xms d
    jumper ref xmsd d
    jumper vss xmsl s
    jumper hold_d xmha d
    jumper hold_gate xmhb d
    jumper vdd_drv xmnpu d
    jumper pass_on xmnd1 g
    jumper pass_off xmht3 g
    jumper b xmht2 g
    jumper a xmna4 g

    # hold reference
    mim xc5 [lindex [size xc5] 0] bot ref $leaf(term,xmsd,d) right bot $leaf(term,xmsl,s)

    pin up_low left {bot top}
    pin_skip left
    pin pass_on left midn
    pin_skip left
    pin pass_off left midn
    pin_skip left
    pin a left midn
    pin_skip left
    pin b left midn
    pin_skip left
    pin sense left midn
    pin line left bot
    pin vdd_drv left top
    pin vdd left top
    pin vss left bot
    leaf_end
}

# Pulse generator, each inverter's NMOS under its PMOS
proc draw_pulse_gen {} {
    global leaf
    read_netlist pulse_gen
    leaf_begin pulse_gen
    tracks bot -0.3 {
        dd_b - dd_del_b - {dd_del pass_on_b} - {window pass_on} - pass_off - vss
        {window_s1 window_s2 e_s1 e_s3} e_s2 d
    }
    tracks midn 2.1 {
        {d up_low_n} - dd_b - dd_del_b - dd_del - pass_on - {delay_1 window}
        {vss pass_on_b} up_low_p - rc_en
    }
    tracks midp [expr {$leaf(last,midn) + 0.63}] {
        {dd_b up_low_p} - {dd_del_b up_low_n} - {delay_1 window rc_en} -
        {dd_del pass_on} - {d pass_on_b}
    }
    tracks top [expr {[prow 1.6] + 0.3}] {
        {dd_b pass_on_b} - {dd_del_b pass_on} - dd_del - window - pass_off vdd
        window_s3
    }

    # input buffer and share window delay
    tap ptap vss
    well_begin
    tap ntap vdd
    align
    lassign [size xr1] width length
    resistor xr1 $width $length delay_1 d
    align
    device xmnb1 dd_b d vss
    device xmpb1 dd_b d vdd
    align
    device xmnd2 dd_del_b delay_1 vss
    device xmpd2 dd_del_b delay_1 vdd
    align
    device xmnd3 dd_del dd_del_b vss
    device xmpd3 dd_del dd_del_b vdd
    align

    # window gate
    device xmnw1 window d window_s1
    device xmnw2 window_s1 dd_del vss
    device xmnw3 window dd_b window_s2
    device xmnw4 window_s2 dd_del_b vss
    device xmpw1 window_s3 d vdd
    device xmpw2 window_s3 dd_del vdd
    device xmpw3 window dd_b window_s3
    device xmpw4 window dd_del_b window_s3
    align

    # pass-gate drive
    device xmne1 pass_on_b window e_s1
    device xmne3 e_s1 up_low_p e_s2
    device xmne4 e_s2 up_low_n e_s3
    device xmne2 e_s3 rc_en vss
    device xmpe1 pass_on_b window vdd
    device xmpe3 pass_on_b up_low_p vdd
    device xmpe4 pass_on_b up_low_n vdd
    device xmpe2 pass_on_b rc_en vdd
    align
    device xmng pass_on pass_on_b vss
    device xmpg pass_on pass_on_b vdd
    align
    device xmnf pass_off pass_on vss
    device xmpf pass_off pass_on vdd
    tap ptap vss
    tap ntap vdd
    well_end 1.6 1.6
    row_end

    # join the channels of each net
    jumper dd_b xmnb1 d
    jumper dd_del_b xmnd2 d
    jumper dd_del xmnd3 d
    jumper window xmnw3 d
    jumper pass_on_b xmne1 d
    jumper pass_on xmng d
    jumper delay_1 xr1 r1
    jumper vss xmnb1 s
    jumper d xmnw1 g
    jumper up_low_p xmne3 g
    jumper up_low_n xmne4 g
    jumper rc_en xmne2 g

    # share window capacitor
    mim xc1 [lindex [size xc1] 0] midn delay_1 $leaf(term,xr1,r1) right midn $leaf(term,xmnb1,s)

    pin d left midn
    pin_skip left
    pin dd_del left midn
    pin_skip left
    pin up_low_p left midn
    pin_skip left
    pin pass_on left midn
    pin_skip left
    pin pass_off left bot
    pin rc_en left midn
    pin vdd left top
    pin vss left bot
    pin dd_b right midn
    pin_skip right
    pin dd_del_b right midn
    pin_skip right
    pin up_low_n right midn
    pin_skip right
    pin pass_on right midn
    pin_skip right
    pin pass_off right {bot top}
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

# Join two leaf pins, with a Metal4 riser on the first pin column and a
# Metal5 run at the height of the second pin
proc link {from_inst from_net to_inst to_net} {
    lassign [pin_at $from_inst $from_net] xf yf
    lassign [pin_at $to_inst $to_net] xt yt
    vwire metal4 $xf [expr {min($yf, $yt) - 0.15}] [expr {max($yf, $yt) + 0.15}]
    via via4 $xf $yt
    via via4 $xt $yt
    hwire metal5 $yt [expr {min($xf, $xt) - 0.15}] [expr {max($xf, $xt) + 0.15}]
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

    # driver inputs and sense outputs across on Metal5, over the sensing
    # inverters
    foreach {from to} {
        xpulse.d xdrv_p.a xpulse.dd_del xdrv_p.b xpulse.up_low_p xdrv_p.up_low
        xpulse.pass_on xdrv_p.pass_on xpulse.pass_off xdrv_p.pass_off
        xsense_p.sense xdrv_p.sense
        xpulse.dd_b xdrv_n.a xpulse.dd_del_b xdrv_n.b xpulse.up_low_n xdrv_n.up_low
        xpulse.pass_on:right xdrv_n.pass_on xpulse.pass_off:right xdrv_n.pass_off
        xsense_n.sense xdrv_n.sense
    } {
        link {*}[split $from .] {*}[split $to .]
    }

    # pass_on down the centre line onto the shared gate strap
    lassign [pin_at xpass_b pass_on] xstrap ystrap
    run $on_y [drop xpulse pass_on:right $on_y] $xstrap
    riser $xstrap $ystrap $on_y

    # lines: each near end joins its driver, sensing inverter and both
    # pass-gate halves, and leaves on Metal4 at the bottom edge
    set low [tcl::mathfunc::min $pins(driver,bottom) $pins(sense_inv,bottom) \
        [expr {$pass_y + $pins(pass_gate,bottom)}]]
    set line_y(line_n) [expr {$low - 0.6}]
    set line_y(line_p) [expr {$line_y(line_n) - $pitch}]
    set vss_y [expr {$line_y(line_p) - 2 * $pitch}]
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

    # inputs labelled on their pin columns, which stay short
    set index 1
    foreach net {d rc_en} {
        lassign [pin_at xpulse $net] x y
        vwire metal4 $x [expr {$y - 0.4}] [expr {$y + 0.4}]
        tag metal4 $x [expr {$y - 0.3}] $net $index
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

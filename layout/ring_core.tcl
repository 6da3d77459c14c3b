# ring_core layout in um, run by make layout from build/layout

proc nm {x} {return [expr {round($x * 200)}]}

proc rect {layer x1 y1 x2 y2} {
    foreach v {x1 y1 x2 y2} {set $v [expr [set $v]]}
    box values [nm [expr {min($x1, $x2)}]] [nm [expr {min($y1, $y2)}]] \
        [nm [expr {max($x1, $x2)}]] [nm [expr {max($y1, $y2)}]]
    paint $layer
}

# contact centred on x y, at least the layer's minimum square
proc via {layer x y {w 0} {h 0}} {
    set least [dict get {mcon 0.23 via1 0.26 via2 0.28 via3 0.32 via4 1.18} $layer]
    set w [nm [expr {max($w, $least)}]]
    set h [nm [expr {max($h, $least)}]]
    set x1 [expr {[nm $x] - $w / 2}]
    set y1 [expr {[nm $y] - $h / 2}]
    box values $x1 $y1 [expr {$x1 + $w}] [expr {$y1 + $h}]
    paint $layer
}

# generated device with its lower left corner at x y; returns its bounding box
proc place {device x y args} {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$device {*}$args]
    load ring_core_build
    select top cell
    box position [nm $x] [nm $y]
    set instance [getcell $cell]

    # getcell puts the origin, not the corner, at the box; place it again corrected
    lassign [box values] x1 y1
    select cell $instance
    delete
    box position [expr {2 * [nm $x] - $x1}] [expr {2 * [nm $y] - $y1}]
    getcell $cell
    return [lmap v [box values] {expr {$v / 200.0}}]
}

# Sizes

# finger widths of the ring's NMOS and PMOS, eight fingers each
set ring_n_width 1.6
set ring_p_width 3.2

# fingers of the reference diode, and of the pedestal source and its cascode (2 um each)
set reference_fingers 4
set pedestal_fingers 6

# fingers of the follower and cascode (50 um each) and of the limit (20 um each)
set follower_fingers 64
set limit_fingers 32

# MIM units a column: 29 um on FDRAIN (the first column also holds VRING's and VFEED's
# caps), then 28.5 um on VCASG
set drain_units {6 11 10}
set cascode_gate_units {10 10 10}

# Trunks

# Every terminal leaves its device on a metal2 line to the right and drops onto a vertical
# metal3 trunk of its net. The capacitors sit right of the trunks, reached on metal4 and
# metal5.

set trunk_order {IPED 0.5 VCTRL 0.5 PSRC 0.5 PBIAS 0.5 VCASG 0.5
                 VFEED 3 FDRAIN 3 VRING 3 VDD 3 VSS 3}
set trunk_left 37.0
set x $trunk_left
foreach {net width} $trunk_order {
    set trunk($net) [list [expr {$x + $width / 2.0}] $width]
    set reach($net) {}
    set x [expr {$x + $width + 0.8}]
}
set trunk_right [expr {$x - 0.8}]

# The output buffer's own nodes stay on short local trunks beside it, because a long
# line would load BIAS, which sees the ring only through an 8 fF coupling cap. START and
# STARTB serve only the bias group and take two more just left of the main trunks.
foreach {net xc} {BIAS 5.8 MID 9.0 CKV 9.7 START 35.4 STARTB 36.2} {
    set trunk($net) [list $xc 0.4]
    set reach($net) {}
    lappend trunk_order $net 0.4
}

proc trunk_x {net} {global trunk; return [lindex $trunk($net) 0]}

# metal2 line from x1 to the net's trunk, y1 to y2 high
proc hook {net x1 y1 y2} {
    global trunk reach
    lassign $trunk($net) xc width
    rect metal2 $x1 $y1 [expr {$xc + $width / 2.0}] $y2
    via via2 $xc [expr {($y1 + $y2) / 2.0}] [expr {$width - 0.1}] [expr {$y2 - $y1 - 0.04}]
    lappend reach($net) $y1 $y2
}

# MOS terminals

# Places a multi-finger device and straps it. Returns the metal2 lines that leave it:
# a dict of name {x y1 y2}, where x is the line's left end. Buses given as a height (or
# narrow, 0.32 um) keep drain and source lines apart at the device's edges.
proc mos {device x y w l nf {buses wide} args} {
    set b [place $device $x $y w $w l $l nf $nf guard 1 viagt 100 viagb 100 {*}$args]
    lassign $b x1 y1 x2 y2
    set topc [expr {[dict exists $args topc] ? [dict get $args topc] : 1}]

    # The generator's own geometry: finger pitch, gate pads' offset from the diffusion, and
    # a diffusion centred in the box except where the top gate contacts are left out.
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {$topc ? ($y1 + $y2) / 2.0 : $y1 + 1.095 + $w / 2.0}]
    set pitch [expr {($nf > 1 ? max($l, 0.185) : $l) + 0.29}]
    set pad [expr {[string match n* $device] ? 0.275 : 0.32}]
    set alternate [expr {$nf > 1 && $l < 0.26}]
    set lines {}

    # gate bars over the poly contacts
    foreach side {top bottom} sign {1 -1} {
        set fingers {}
        for {set f 0} {$f < $nf} {incr f} {
            if {!$alternate || ($f % 2 == 1) == ($side eq "top")} {lappend fingers $f}
        }
        if {!$topc && $side eq "top"} continue
        set gy [expr {$cy + $sign * ($w / 2.0 + $pad)}]
        set first [expr {$cx + ([lindex $fingers 0] + 0.5 - $nf / 2.0) * $pitch}]
        set last [expr {$cx + ([lindex $fingers end] + 0.5 - $nf / 2.0) * $pitch}]
        rect metal1 [expr {$first - 0.2}] [expr {$gy - 0.115}] [expr {$last + 0.2}] [expr {$gy + 0.115}]

        # one bar takes the line out, the other only ties its pads
        if {!$alternate && ($side eq "bottom") == ($w >= 0.9 && $topc)} continue
        rect metal1 [expr {$last - 0.2}] [expr {$gy - 0.13}] [expr {$last + 0.2}] [expr {$gy + 0.13}]
        via via1 $last $gy
        dict set lines gate_$side [list [expr {$last - 0.18}] [expr {$gy - 0.15}] [expr {$gy + 0.15}]]
    }

    # source on the even strips below the middle, drain on the odd strips above it
    set left [expr {$cx - $nf / 2.0 * $pitch - 0.2}]
    set right [expr {$cx + $nf / 2.0 * $pitch + 0.2}]
    if {$w >= 0.9} {
        # metal2 wider than 3 um needs 0.28 um to its neighbours
        if {$buses eq "narrow"} {set buses 0.32}
        set inset [expr {$w > 6 && $buses eq "wide" ? 0.2 : 0.02}]
        set top [expr {$cy + $w / 2.0 - $inset}]
        set bottom [expr {$cy - $w / 2.0 + $inset}]
        set middle [expr {$buses ne "wide" ? $w / 2.0 - $inset - $buses : $w > 6 ? 0.15 : 0.07}]
        for {set s 0} {$s <= $nf} {incr s} {
            set sx [expr {$cx + ($s - $nf / 2.0) * $pitch}]
            if {$s % 2} {
                set span [list [expr {$cy + $middle + 0.03}] [expr {$top - 0.03}]]
            } else {
                set span [list [expr {$bottom + 0.03}] [expr {$cy - $middle - 0.03}]]
            }
            lassign $span v1 v2
            rect metal1 [expr {$sx - 0.13}] [expr {$v1 - 0.03}] [expr {$sx + 0.13}] [expr {$v2 + 0.03}]
            rect via1 [expr {$sx - 0.13}] $v1 [expr {$sx + 0.13}] $v2
        }
        rect metal2 $left [expr {$cy + $middle}] $right $top
        rect metal2 $left $bottom $right [expr {$cy - $middle}]
        dict set lines drain [list $left [expr {$cy + $middle}] $top]
        dict set lines source [list $left $bottom [expr {$cy - $middle}]]
    } else {
        # narrow single finger: the drain climbs to the guard ring's height, and the
        # body tap moves to the bottom side
        set d [expr {$cx - $pitch / 2.0}]
        set s [expr {$cx + $pitch / 2.0}]
        foreach strip [list $d $s] {
            rect metal1 [expr {$strip - 0.13}] [expr {$cy - 0.16}] [expr {$strip + 0.13}] [expr {$cy + 0.16}]
            via via1 $strip $cy
        }
        rect metal2 [expr {$d - 0.13}] [expr {$cy - 0.16}] [expr {$d + 0.13}] [expr {$y2 - 0.115}]
        dict set lines drain [list [expr {$d - 0.13}] [expr {$y2 - 0.415}] [expr {$y2 - 0.115}]]

        # The source line starts 0.03 um left of its via, the least enclosure, so that it
        # still clears the drain's metal2 at 0.15 um length.
        dict set lines source [list [expr {$s - 0.16}] [expr {$cy - 0.15}] [expr {$cy + 0.15}]]
    }

    # body tap on the guard ring, top side (bottom side for a narrow device)
    set tap_y [expr {$w >= 0.9 ? $y2 - 0.265 : $y1 + 0.265}]
    set tap_x [expr {$x2 - 0.765}]
    rect metal1 [expr {$tap_x - 0.2}] [expr {$tap_y - 0.13}] [expr {$tap_x + 0.2}] [expr {$tap_y + 0.13}]
    via via1 $tap_x $tap_y
    dict set lines body [list [expr {$tap_x - 0.18}] [expr {$tap_y - 0.15}] [expr {$tap_y + 0.15}]]
    dict set lines box $b
    return $lines
}

# device whose every terminal goes to a trunk; nets in the order drain gate source body
proc mos_hooked {device x y w l nf nets {buses wide} args} {
    set lines [mos $device $x $y $w $l $nf $buses {*}$args]
    lassign $nets drain gate source body
    foreach {name net} [list drain $drain gate_top $gate gate_bottom $gate source $source body $body] {
        if {[dict exists $lines $name]} {
            lassign [dict get $lines $name] x1 y1 y2
            hook $net $x1 $y1 $y2
        }
    }
    return [dict get $lines box]
}

# metal4 line from the net's trunk to x2, y1 to y2 high
proc hook4 {net x2 y1 y2} {
    global trunk reach
    lassign $trunk($net) xc width
    rect metal4 [expr {$xc - $width / 2.0}] $y1 $x2 $y2
    via via3 $xc [expr {($y1 + $y2) / 2.0}] [expr {$width - 0.1}] [expr {$y2 - $y1 - 0.1}]
    lappend reach($net) $y1 $y2
}

# metal5 line from the net's trunk to x2, 2 um high around y
proc hook5 {net x2 y} {
    global trunk reach
    set xc [trunk_x $net]
    rect metal5 [expr {$xc - 1.0}] [expr {$y - 1.0}] $x2 [expr {$y + 1.0}]
    rect metal4 [expr {$xc - 0.8}] [expr {$y - 0.8}] [expr {$xc + 2.4}] [expr {$y + 0.8}]
    via via3 $xc $y 0.32 1.2
    via via4 [expr {$xc + 1.6}] $y
    lappend reach($net) [expr {$y - 1.0}] [expr {$y + 1.0}]
}

proc resistor {x y l} {
    return [place res_xhigh_po_0p35 $x $y w 0.35 l $l]
}

# resistor terminal to a trunk, offset um in from the bottom or top end
proc res_hook {net b end offset} {
    lassign $b x1 y1 x2 y2
    set cx [expr {($x1 + $x2) / 2.0}]
    set y [expr {$end eq "bottom" ? $y1 + $offset : $y2 - $offset}]
    rect metal1 [expr {$cx - 0.13}] [expr {$y - 0.18}] [expr {$cx + 0.13}] [expr {$y + 0.18}]
    via via1 $cx $y 0.26 0.3
    hook $net [expr {$cx - 0.18}] [expr {$y - 0.15}] [expr {$y + 0.15}]
}

# Splits a wide device into rows of no more than per_row fingers. The latch-up rules want
# every diffusion within 15 um of its well's tap, and the taps are the guard rings.
proc rows {fingers per_row} {
    set count [expr {($fingers + $per_row - 1) / $per_row}]
    set rows {}
    for {set i 0} {$i < $count} {incr i} {
        lappend rows [expr {($fingers + $i) / $count}]
    }
    return $rows
}

proc mim {x y size} {
    return [place cap_mim_m3_1 $x $y w $size l $size]
}

if {[catch {

load ring_core_build -silent
select top cell

# The generators restore the snap setting after each device, and that also resets the box
# units, so internal units are set before anything is painted.
snap internal

# Ring

# P3 is the top track because it climbs on metal4 to the output buffer's coupling cap.
set tracks {P1 0.5 P2 2.5 P3 4.5}
set stage_pitch 6.79
set ring_right [expr {3 * $stage_pitch + 0.5}]
foreach {node y} $tracks {
    set track($node) [expr {$y + 0.2}]
    set span($node) {}
}
foreach k {1 2 3} {
    set x [expr {($k - 1) * $stage_pitch}]
    set n [mos nfet_01v8_lvt [expr {$x + 0.655}] 6.0 $ring_n_width 0.15 8 narrow]
    set p [mos pfet_01v8_lvt $x [expr {[lindex [dict get $n box] 3] + 1.2}] $ring_p_width 0.35 8 narrow topc 0]
    lassign [dict get $p box] x1 - x2
    set cx [expr {($x1 + $x2) / 2.0}]
    set input P$k
    set output P[expr {$k % 3 + 1}]

    # gate stub on the right, drain stub in the middle
    set gate_x [expr {$cx + 2.9}]
    set top 0
    foreach line [list [dict get $n gate_top] [dict get $n gate_bottom] [dict get $p gate_bottom]] {
        lassign $line lx y1 y2
        rect metal2 $lx $y1 [expr {$gate_x + 0.2}] $y2
        via via2 $gate_x [expr {($y1 + $y2) / 2.0}]
        set top [expr {max($top, $y2)}]
    }
    rect metal3 [expr {$gate_x - 0.2}] [expr {$track($input) - 0.2}] [expr {$gate_x + 0.2}] [expr {$top + 0.05}]
    via via3 $gate_x $track($input)
    lappend span($input) $gate_x
    foreach line [list [dict get $n drain] [dict get $p drain]] {
        lassign $line - y1 y2
        via via2 $cx [expr {($y1 + $y2) / 2.0}] 0.3 [expr {$y2 - $y1 - 0.04}]
        set top $y2
    }
    rect metal3 [expr {$cx - 0.2}] [expr {$track($output) - 0.2}] [expr {$cx + 0.2}] [expr {$top + 0.05}]
    via via3 $cx $track($output)
    lappend span($output) $cx
    lappend stages [list $n $p]
}
lappend span(P3) 6.6
foreach {node y} $tracks {
    set xs [lsort -real $span($node)]
    set left($node) [expr {[lindex $xs 0] - 0.25}]
    rect metal4 $left($node) $y [expr {[lindex $xs end] + 0.25}] [expr {$y + 0.4}]
}

# supplies of the three stages on common lines
lassign [lindex $stages 0] n p
foreach {name net} {source VSS body VSS} {
    lassign [dict get $n $name] x y1 y2
    hook $net $x $y1 $y2
}
foreach {name net} {source VRING body VRING} {
    lassign [dict get $p $name] x y1 y2
    hook $net $x $y1 $y2
}
set y [lindex [dict get $p box] 3]

# Output buffer

# The feedback resistor stands beside the inverters, its ends just below and above them,
# so BIAS and MID stay short.
set y [expr {$y + 5.0}]
set couple [mim 5.6 [expr {$y - 3.6}] 2]
rect metal4 6.4 $track(P3)-0.2 6.8 [expr {[lindex $couple 1] + 1.2}]
lappend reach(BIAS) [expr {[lindex $couple 1] + 0.2}] [expr {[lindex $couple 1] + 2.0}]
set feedback [resistor 3.0 [expr {$y - 3.0}] 20]
res_hook BIAS $feedback bottom 2.6
res_hook MID $feedback top 1.2
set b [mos_hooked nfet_01v8 0.5 $y 2 0.15 1 {CKV MID VSS VSS}]
set b [mos_hooked nfet_01v8 0.5 [expr {[lindex $b 3] + 0.3}] 1 0.15 1 {MID BIAS VSS VSS}]
set pfets_bottom [expr {[lindex $b 3] + 1.5}]
set b [mos_hooked pfet_01v8 0.5 $pfets_bottom 2 0.15 1 {MID BIAS VDD VDD}]
set b [mos_hooked pfet_01v8 0.5 [lindex $b 3] 4 0.15 1 {CKV MID VDD VDD}]
rect nwell 0.5 $pfets_bottom [lindex $b 2] [lindex $b 3]
set y [expr {max([lindex $b 3], [lindex $feedback 3]) + 2.0}]

# Resistors

set cascode_gate [resistor 3.0 $y 35]
res_hook VDD $cascode_gate bottom 1.7
res_hook VCASG $cascode_gate top 1.2

# Five segments in series, linked on metal1 at alternate ends.
set x 5.5
for {set i 0} {$i < 5} {incr i} {
    lappend segments [resistor $x $y 35]
    set x [expr {$x + 2.5}]
}
for {set i 0} {$i < 4} {incr i} {
    set end [expr {$i % 2 ? "bottom" : "top"}]
    set a [lindex $segments $i]
    set b [lindex $segments [expr {$i + 1}]]
    set y1 [expr {$end eq "bottom" ? [lindex $a 1] + 1.0 : [lindex $a 3] - 1.6}]
    rect metal1 [expr {([lindex $a 0] + [lindex $a 2]) / 2.0 - 0.125}] $y1 \
        [expr {([lindex $b 0] + [lindex $b 2]) / 2.0 + 0.125}] [expr {$y1 + 0.6}]
}
res_hook IPED [lindex $segments 0] bottom 2.2
res_hook PBIAS [lindex $segments 4] top 1.7
set y [expr {[lindex $segments 4 3] + 2.0}]

# Bias, bypass and pedestal

# The bypass and the cascode gate's pull-up stand beside the trunks, so that the filtered
# nodes PBIAS and VCASG reach them on short lines. The pull-up keeps the n-well that its
# generator draws.
set beside [expr {$trunk_left - 5.0}]

# start-up inverters' NMOS and the bypass, on the substrate
set b [mos_hooked nfet_01v8 0.5 $y 1 0.15 1 {START VCTRL VSS VSS}]
set b [mos_hooked nfet_01v8 0.5 [lindex $b 3] 0.42 0.15 1 {STARTB START VSS VSS}]
set b [mos_hooked nfet_01v8 $beside [lindex $b 3] 1 0.15 1 {PBIAS START IPED VSS}]
set y [expr {[lindex $b 3] + 1.5}]

set pedestal_bottom $y
set b [mos_hooked pfet_01v8 0.5 $y 2 1 $reference_fingers {IPED IPED VDD VDD}]
set b [mos_hooked pfet_01v8 0.5 [lindex $b 3] 0.42 2 1 {START VCTRL VDD VDD}]
set b [mos_hooked pfet_01v8 0.5 [lindex $b 3] 1 0.15 1 {STARTB START VDD VDD}]
set b [mos_hooked pfet_01v8 $beside [lindex $b 3] 4 0.15 1 {VCASG STARTB VDD VDD}]
set b [mos_hooked pfet_01v8 0.5 [lindex $b 3] 2 1 $pedestal_fingers {PSRC PBIAS VDD VDD}]
set right [lindex $b 2]
set b [mos_hooked pfet_01v8 0.5 [lindex $b 3] 2 0.5 $pedestal_fingers {VRING VSS PSRC VDD}]
rect nwell 0.5 $pedestal_bottom [expr {max(8.0, $right)}] [lindex $b 3]
set y [expr {[lindex $b 3] + 6.0}]

# Follower and cascode, each in its own p-well over deep n-well

# The n-well rings take VCASG, the filtered supply, rather than VDD: each p-well's junction
# to its deep n-well is near 0.45 pF, which on VDD would put the supply's ripple onto VRING
# and FDRAIN.

# Their buses are 2 um strips at the rows' edges rather than halves of the device, because a
# bus over the other terminal's strips couples FDRAIN to VFEED and VRING, and FDRAIN's ripple
# reaches VCTRL through the follower's gate.
foreach nets {{FDRAIN VCTRL VRING VRING} {VFEED VCASG FDRAIN FDRAIN}} {
    set bottom $y
    set right 0
    foreach count [rows $follower_fingers 40] {
        set b [mos_hooked nfet_01v8_lvt 2.0 $y 50 0.3 $count $nets 2.0]
        set right [expr {max($right, [lindex $b 2])}]
        set y [lindex $b 3]
    }
    box values [nm 0.5] [nm [expr {$bottom - 1.5}]] [nm [expr {$right + 1.5}]] [nm [expr {$y + 1.5}]]
    sky130::deep_nwell_draw
    set ring_x [expr {$right + 1.53}]
    set tap_y [expr {$bottom - 1.0}]
    via mcon $ring_x $tap_y
    rect metal1 [expr {$ring_x - 0.2}] [expr {$tap_y - 0.145}] [expr {$ring_x + 0.65}] [expr {$tap_y + 0.145}]
    via via1 [expr {$ring_x + 0.45}] $tap_y
    hook VCASG [expr {$ring_x + 0.2}] [expr {$tap_y - 0.15}] [expr {$tap_y + 0.15}]
    set y [expr {$y + 10.0}]
}

# Drain current limit

foreach count [rows $limit_fingers 20] {
    set b [mos_hooked pfet_01v8 0.5 $y 20 1 $count {VFEED PBIAS VDD VDD}]
    set y [lindex $b 3]
}

# Capacitors

# Column A takes the follower's nodes and VRING's decap, the next columns the rest of
# FDRAIN's decap and then the cascode gate's filter. The last column ends with the bias
# filter, whose bottom plate is on VDD.
set column_a [expr {$trunk_right}]
set y 20.0
foreach {net count size} [list FDRAIN [lindex $drain_units 0] 29 VRING 1 22 VFEED 3 29] {
    set first $y
    for {set i 0} {$i < $count} {incr i} {
        set c [mim $column_a $y $size]
        set y [expr {[lindex $c 3] + 0.44}]
    }
    rect metal4 [expr {$column_a + 2.0}] [expr {$first + 1.0}] [expr {$column_a + 6.0}] [expr {$y - 1.0}]
    hook4 $net [expr {$column_a + 3.0}] [expr {$first + 3.0}] [expr {$first + 5.0}]
}
rect metal3 $column_a 20.0 [expr {$column_a + 30.86}] [expr {$y - 0.44}]
lappend reach(VSS) 20.0 [expr {$y - 0.44}]

# remote columns, each joined to its trunk by a metal5 line below the plates
set column [expr {$column_a + 30.86}]
set remote {}
foreach {net counts size line_y} [list FDRAIN [lrange $drain_units 1 end] 29 13.0 VCASG $cascode_gate_units 28.5 17.5] {
    foreach count $counts {
        if {$count == 0} continue
        set y 20.0
        for {set i 0} {$i < $count} {incr i} {
            set c [mim $column $y $size]
            set y [expr {[lindex $c 3] + 0.44}]
        }
        set width [expr {$size + 1.86}]
        rect metal4 [expr {$column + 2.0}] [expr {$line_y - 1.5}] [expr {$column + 6.0}] [expr {$y - 1.0}]
        rect metal3 $column 20.0 [expr {$column + $width}] [expr {$y - 0.44}]
        lappend remote $net $column $line_y
        set column_c $column
        set column [expr {$column + $width}]
    }
}

# Paint over a contact replaces it, so each metal5 line goes in before its vias. The
# vias sit on plain metal4 outside the plates, because Magic stacks none on a MIM contact.
foreach {net column line_y} $remote {
    set far($net) [list [expr {$column + 6.0}] $line_y]
}
foreach net [array names far] {
    hook5 $net {*}$far($net)
}
foreach {net column line_y} $remote {
    via via4 [expr {$column + 4.0}] $line_y
}

# the bias filter's bottom plate keeps clear of the VSS plates below
set y [expr {$y + 1.5}]
set first $y
for {set i 0} {$i < 3} {incr i} {
    set c [mim $column_c $y 29]
    set y [expr {[lindex $c 3] + 0.44}]
}
rect metal3 $column_c $first [expr {$column_c + 30.86}] [expr {$y - 0.44}]
rect metal4 [expr {$column_c + 2.0}] [expr {$first + 1.0}] [expr {$column_c + 6.0}] [expr {$y + 3.0}]
hook5 PBIAS [expr {$column_c + 6.0}] [expr {$y + 1.6}]
via via4 [expr {$column_c + 4.0}] [expr {$y + 1.6}]
set strip [expr {$column_c + 30.36}]
rect metal4 $strip [expr {$first + 0.1}] [expr {$strip + 3.0}] [expr {$y - 0.5}]
hook5 VDD [expr {$strip + 3.0}] [expr {$first + 10.0}]
via via4 [expr {$strip + 1.5}] [expr {$first + 10.0}]

# Trunks and labels

set ports {VCTRL P1 P2 P3 CKV VRING IPED VDD VSS}
foreach {net width} $trunk_order {
    set ys [lsort -real $reach($net)]
    set xc [trunk_x $net]
    rect metal3 [expr {$xc - $width / 2.0}] [lindex $ys 0]-0.2 [expr {$xc + $width / 2.0}] [lindex $ys end]+0.2
    box values [nm [expr {$xc - 0.1}]] [nm [lindex $ys 0]] [nm [expr {$xc + 0.1}]] [nm [expr {[lindex $ys 0] + 0.2}]]
    label $net c metal3
}
foreach {node y} $tracks {
    box values [nm $left($node)] [nm $y] [nm [expr {$left($node) + 0.2}]] [nm [expr {$y + 0.4}]]
    label $node c metal4
}
set index 1
foreach net $ports {
    select clear
    box values 0 0 0 0
    findlabel $net
    port make $index
    incr index
}

select top cell
flatten ring_core
load ring_core
save ring_core

} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt

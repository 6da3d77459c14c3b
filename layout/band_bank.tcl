# band_bank: three alike slices of binary MIM groups with their switches to VSS

if {[catch {

# geometry (um)
set group_gap 1.2
set slice_gap 1.5
set margin 0.2
set top 0.0
set bus_y -1.2
set switch_widths {0.42 0.42 0.84 1.68}
set channel_offset 0.155

# one MIM a group, W x L from group 0 to 3, placed left to right from group 3
set cap_sizes {{2 2} {2 4} {4 4} {4 8}}

# The generator centres its cell on the bottom plate including the contact strip on the
# right, so the cap itself sits left of the cell origin by this much.
set cap_shift 0.73

# cap centres of one slice
set cap_x {0 0 0 0}
set x 0.0
foreach group {3 2 1 0} {
    lassign [lindex $cap_sizes $group] w l
    lset cap_x $group [expr {$x + $margin + $w / 2.0}]
    set x [expr {$x + $w + 2 * $margin + $group_gap}]
}
set slice_width [expr {$x - $group_gap + $slice_gap}]
set right [expr {3 * $slice_width - $slice_gap}]

set deepest [expr {$top - [lindex $cap_sizes 3 1] - 2 * $margin}]
set lowest [expr {$deepest - 2.85 - [lindex $switch_widths 3]}]
set vss_rail [expr {$lowest - 0.8}]
set bus_top [expr {$vss_rail - 1.0}]
set bus_pitch 1.0

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.28}] [expr {$y - 0.28}] [expr {$x + 0.28}] [expr {$y + 0.28}]
    rect metal2 [expr {$x - 0.28}] [expr {$y - 0.28}] [expr {$x + 0.28}] [expr {$y + 0.28}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via2 {x y} {
    rect metal2 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect metal3 [expr {$x - 0.35}] [expr {$y - 0.35}] [expr {$x + 0.35}] [expr {$y + 0.35}]
    rect via2 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
}

# one generated device def, placed by its own origin
proc device {generator params} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$generator scratch {*}[dict merge [sky130::${generator}_defaults] $params]
    set name [cellname list children band_bank_parts]
    select cell scratch
    delete
    return $name
}

proc place {def x y} {
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0 parent [um $x] [um $y]
}

proc port_label {name layer x1 y1 x2 y2 index} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make $index
}

load band_bank_parts

# device defs
set caps {}
foreach size $cap_sizes {
    lassign $size w l
    set def [device sky130_fd_pr__cap_mim_m3_1 [list w $w l $l nx 1 ny 1 bconnect 0]]
    lappend caps $def

    # The generator's bottom-plate contact strip on the right is cut off with its via3 and
    # metal4, because in band 0 all of that floating plate loads the ring node. The switch
    # reaches the plate from below in metal3, and the node bus can then cross in metal4.
    load $def
    set edge [expr {$w / 2.0 + $margin - $cap_shift}]
    box [um $edge] [um [expr {-$l / 2.0 - 1.0}]] [um [expr {$edge + 3.0}]] [um [expr {$l / 2.0 + 1.0}]]
    erase metal3
    erase via3
    erase metal4
    load band_bank_parts
}
set switches {}
foreach width $switch_widths {
    lappend switches [device sky130_fd_pr__nfet_01v8 [list w $width l 0.15 topc 0]]
}

# caps hang from the top edge, each switch sits under its own cap
for {set node 1} {$node <= 3} {incr node} {
    set left [expr {($node - 1) * $slice_width}]
    for {set group 0} {$group < 4} {incr group} {
        lassign [lindex $cap_sizes $group] w l
        set cx [expr {$left + [lindex $cap_x $group]}]
        set plate_bottom [expr {$top - $l - 2 * $margin}]
        place [lindex $caps $group] [expr {$cx + $cap_shift}] [expr {$top - $margin - $l / 2.0}]

        set width [lindex $switch_widths $group]
        set x [expr {$cx - 0.6}]
        set y [expr {$plate_bottom - 1.975 - $width / 2.0}]
        place [lindex $switches $group] $x $y

        # The generator centres the cell with its gate contact, so the channel sits above the origin.
        set y [expr {$y + $channel_offset}]

        # drain up to the bottom plate
        rect metal1 [expr {$x + 0.105}] [expr {$y - 0.1}] [expr {$x + 1.58}] [expr {$y + 0.1}]
        via1 [expr {$x + 1.3}] $y
        via2 [expr {$x + 1.3}] $y
        rect metal3 [expr {$x + 0.95}] [expr {$y - 0.35}] [expr {$x + 1.65}] [expr {$plate_bottom + 0.4}]

        # source to its guard ring and down to the VSS rail
        rect locali [expr {$x - 0.875}] [expr {$y - 0.085}] [expr {$x - 0.135}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 1.45}] [expr {$y - 0.1}] [expr {$x - 0.105}] [expr {$y + 0.1}]
        rect metal1 [expr {$x - 1.45}] [expr {$vss_rail - 0.28}] [expr {$x - 1.15}] [expr {$y + 0.1}]
        via1 [expr {$x - 1.3}] $vss_rail

        # gate down to its BAND bus
        set bus [expr {$bus_top - $group * $bus_pitch}]
        rect metal1 [expr {$x - 0.145}] [expr {$y - $width / 2.0 - 0.2}] [expr {$x + 0.145}] $bus
        via1 $x $bus
    }
}

# VSS rail and BAND buses under the switches
rect metal2 -1.0 [expr {$vss_rail - 0.3}] [expr {$right + 1.0}] [expr {$vss_rail + 0.3}]
for {set group 0} {$group < 4} {incr group} {
    set bus [expr {$bus_top - $group * $bus_pitch}]
    rect metal2 -1.0 [expr {$bus - 0.3}] [expr {$right + 1.0}] [expr {$bus + 0.3}]
}

# flat top cell
select top cell
flatten band_bank
load band_bank
cellname delete band_bank_parts

# node bus across the top plates
for {set node 1} {$node <= 3} {incr node} {
    set left [expr {($node - 1) * $slice_width}]
    rect metal4 [expr {$left + [lindex $cap_x 3] - 1.0}] [expr {$bus_y - 0.3}] [expr {$left + [lindex $cap_x 0] + 0.6}] [expr {$bus_y + 0.3}]
}

# ports in the schematic's order
for {set node 1} {$node <= 3} {incr node} {
    set x [expr {($node - 1) * $slice_width + [lindex $cap_x 2]}]
    port_label P$node metal4 [expr {$x - 0.3}] [expr {$bus_y - 0.3}] [expr {$x + 0.3}] [expr {$bus_y + 0.3}] $node
}
for {set group 3} {$group >= 0} {incr group -1} {
    set bus [expr {$bus_top - $group * $bus_pitch}]
    port_label BAND$group metal2 -1.0 [expr {$bus - 0.3}] -0.5 [expr {$bus + 0.3}] [expr {7 - $group}]
}
port_label VSS metal2 -1.0 [expr {$vss_rail - 0.3}] -0.5 [expr {$vss_rail + 0.3}] 8

# switch nets
for {set node 1} {$node <= 3} {incr node} {
    for {set group 0} {$group < 4} {incr group} {
        lassign [lindex $cap_sizes $group] w l
        set x [expr {($node - 1) * $slice_width + [lindex $cap_x $group] + 0.7}]
        set y [expr {$top - $l - 2 * $margin + 0.2}]
        box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
        label S$node$group c metal3
    }
}

select top cell
save band_bank

} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt

# band_bank: three alike slices of binary MIM units with their switches to VSS

if {[catch {

# geometry (um)
set unit 2.0
set plate 3.86
set group_gap 1.2
set slice_gap 1.5
set cap_pitch 3.6
set top 0.0
set switch_widths {0.42 0.42 0.84 1.68}
set channel_offset 0.155

# columns of one slice, left to right: group, units, centre
set columns {}
set x [expr {$plate / 2.0}]
foreach {group units} {3 4 3 4 2 4 1 2 0 1} {
    if {[llength $columns] > 0 && [lindex $columns end 0] != $group} {
        set x [expr {$x + $group_gap}]
    }
    lappend columns [list $group $units $x]
    set x [expr {$x + $plate}]
}
set slice_width [expr {$x - $plate / 2.0 + $slice_gap}]
set right [expr {3 * $slice_width - $slice_gap}]

# switch centres: group 3 under its column pair, the others under their column
set switch_x {}
foreach group {0 1 2 3} {
    set centres {}
    foreach column $columns {
        if {[lindex $column 0] == $group} {
            lappend centres [lindex $column 2]
        }
    }
    lappend switch_x [expr {([lindex $centres 0] + [lindex $centres end]) / 2.0}]
}
set lowest [expr {$top - 4 * $cap_pitch - 0.5 - [lindex $switch_widths 3] - 1.75}]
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
foreach units {1 2 4} {
    set unit_column($units) [device sky130_fd_pr__cap_mim_m3_1 [list w $unit l $unit nx 1 ny $units bconnect 0]]
}
set switches {}
foreach width $switch_widths {
    lappend switches [device sky130_fd_pr__nfet_01v8 [list w $width l 0.15 topc 0]]
}

# slices for P1, P2, P3
for {set node 1} {$node <= 3} {incr node} {
    set left [expr {($node - 1) * $slice_width}]

    # unit columns hang from the node bus
    foreach column $columns {
        lassign $column group units x
        set x [expr {$left + $x}]
        set y [expr {$top - $units * $cap_pitch / 2.0}]
        place $unit_column($units) $x $y

        # join the bottom plates of the column
        for {set i 1} {$i < $units} {incr i} {
            set gap [expr {$top - $i * $cap_pitch}]
            rect metal3 [expr {$x - $plate / 2.0}] [expr {$gap - 0.7}] [expr {$x + $plate / 2.0}] [expr {$gap + 0.7}]
        }

        # a lone unit reaches down to the node bus
        if {$units == 1} {
            rect metal4 [expr {$x - 0.99}] [expr {$top - $cap_pitch / 2.0}] [expr {$x - 0.47}] [expr {$top - $cap_pitch}]
        }
    }

    # The node bus crosses the columns between the first and second units, over the joined
    # bottom plates, which shield it from the substrate. Every femtofarad from a ring node
    # to VSS slows band 0.
    set bus [expr {$top - $cap_pitch}]
    rect metal4 [expr {$left + [lindex $columns 0 2] - 0.99}] [expr {$bus - 0.3}] [expr {$left + [lindex $columns end 2] - 0.47}] [expr {$bus + 0.3}]

    for {set group 0} {$group < 4} {incr group} {
        set units [expr {min(1 << $group, 4)}]
        set width [lindex $switch_widths $group]
        set x [expr {$left + [lindex $switch_x $group]}]
        set plate_bottom [expr {$top - $units * $cap_pitch + 0.6}]
        set y [expr {$plate_bottom - 1.1 - 0.875 - $width / 2.0}]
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

# ports in the schematic's order
for {set node 1} {$node <= 3} {incr node} {
    set x [expr {($node - 1) * $slice_width + [lindex $columns 2 2]}]
    port_label P$node metal4 [expr {$x - 0.99}] [expr {$top - 0.5}] [expr {$x - 0.47}] $top $node
}
for {set group 3} {$group >= 0} {incr group -1} {
    set bus [expr {$bus_top - $group * $bus_pitch}]
    port_label BAND$group metal2 -1.0 [expr {$bus - 0.3}] -0.5 [expr {$bus + 0.3}] [expr {7 - $group}]
}
port_label VSS metal2 -1.0 [expr {$vss_rail - 0.3}] -0.5 [expr {$vss_rail + 0.3}] 8

# switch nets
for {set node 1} {$node <= 3} {incr node} {
    for {set group 0} {$group < 4} {incr group} {
        set units [expr {min(1 << $group, 4)}]
        set x [expr {($node - 1) * $slice_width + [lindex $switch_x $group] + 1.3}]
        set y [expr {$top - $units * $cap_pitch + 0.2}]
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

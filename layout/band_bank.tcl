# band_bank: three alike slices of binary MIM units with their switches to VSS

if {[catch {

# geometry (um)
set unit 2.0
set column_pitch 5.06
set slice_gap 1.5
set cap_pitch 3.6
set switch_widths {0.65 1.3 2.6 5.2}
set bottom 0.0
set top [expr {$bottom + 8 * $cap_pitch}]
set switch_top [expr {$bottom - 1.5}]
set bus_top [expr {$switch_top - 7.6}]
set bus_pitch 1.0
set slice_width [expr {4 * $column_pitch + $slice_gap}]
set right [expr {3 * $slice_width - $slice_gap}]

proc um {value} {
    return [format "%.3fum" $value]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# via1 and via2 stacked on one spot, metal pads around both
proc via12 {x y} {
    rect metal1 [expr {$x - 0.28}] [expr {$y - 0.28}] [expr {$x + 0.28}] [expr {$y + 0.28}]
    rect metal2 [expr {$x - 0.28}] [expr {$y - 0.28}] [expr {$x + 0.28}] [expr {$y + 0.28}]
    rect via1 [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
}

proc via23 {x y} {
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
set columns {}
for {set k 0} {$k < 4} {incr k} {
    lappend columns [device sky130_fd_pr__cap_mim_m3_1 [list w $unit l $unit nx 1 ny [expr {1 << $k}]]]
}
set switches {}
foreach width $switch_widths {
    lappend switches [device sky130_fd_pr__nfet_01v8 [list w $width l 0.15 topc 0]]
}

# slices for P1, P2, P3
for {set node 1} {$node <= 3} {incr node} {
    set left [expr {($node - 1) * $slice_width}]

    for {set k 0} {$k < 4} {incr k} {
        set units [expr {1 << $k}]
        set center [expr {$left + ($k + 0.5) * $column_pitch}]
        set width [lindex $switch_widths $k]

        # unit column, bottom-aligned
        place [lindex $columns $k] $center [expr {$bottom + $units * $cap_pitch / 2.0}]

        # top plates up to the node's bus
        rect metal4 [expr {$center - 0.99}] [expr {$bottom + ($units - 0.5) * $cap_pitch}] [expr {$center - 0.47}] [expr {$top + 1.3}]

        # switch under its column
        set x [expr {$center - 0.5}]
        set y [expr {$switch_top - $width / 2.0 - 0.875}]
        place [lindex $switches $k] $x $y

        # drain to the bottom plate
        rect metal1 [expr {$x + 0.105}] [expr {$y - 0.1}] [expr {$x + 1.58}] [expr {$y + 0.1}]
        via12 [expr {$x + 1.3}] $y
        via23 [expr {$x + 1.3}] $y
        rect metal3 [expr {$x + 0.95}] [expr {$y - 0.35}] [expr {$x + 1.65}] [expr {$bottom + 1.0}]

        # source to its guard ring and up to the VSS rail
        rect locali [expr {$x - 0.875}] [expr {$y - 0.085}] [expr {$x - 0.135}] [expr {$y + 0.085}]
        rect metal1 [expr {$x - 0.335}] $y [expr {$x - 0.105}] [expr {$bottom - 0.6}]

        # gate down to its BAND bus
        set bus [expr {$bus_top - $k * $bus_pitch}]
        rect metal1 [expr {$x - 0.145}] [expr {$y - $width / 2.0 - 0.2}] [expr {$x + 0.145}] [expr {$bus - 0.25}]
        rect metal1 [expr {$x - 0.25}] [expr {$bus - 0.25}] [expr {$x + 0.25}] [expr {$bus + 0.25}]
        rect via1 [expr {$x - 0.15}] [expr {$bus - 0.15}] [expr {$x + 0.15}] [expr {$bus + 0.15}]
    }

    # node bus on the top edge
    rect metal4 [expr {$left + 0.5 * $column_pitch - 0.99}] [expr {$top + 0.5}] [expr {$left + 3.5 * $column_pitch - 0.47}] [expr {$top + 1.3}]
}

# VSS rail over the switches, BAND buses under them
rect metal1 -1.0 [expr {$bottom - 1.2}] [expr {$right + 1.0}] [expr {$bottom - 0.6}]
for {set k 0} {$k < 4} {incr k} {
    set bus [expr {$bus_top - $k * $bus_pitch}]
    rect metal2 -1.0 [expr {$bus - 0.25}] [expr {$right + 1.0}] [expr {$bus + 0.25}]
}

# flat top cell
select top cell
flatten band_bank
load band_bank
cellname delete band_bank_parts

# ports in the schematic's order
for {set node 1} {$node <= 3} {incr node} {
    set left [expr {($node - 1) * $slice_width}]
    set x [expr {$left + 2 * $column_pitch - 0.5}]
    port_label P$node metal4 $x [expr {$top + 0.5}] [expr {$x + 1.0}] [expr {$top + 1.3}] $node
}
for {set k 3} {$k >= 0} {incr k -1} {
    set bus [expr {$bus_top - $k * $bus_pitch}]
    port_label BAND$k metal2 -1.0 [expr {$bus - 0.25}] -0.5 [expr {$bus + 0.25}] [expr {7 - $k}]
}
port_label VSS metal1 -1.0 [expr {$bottom - 1.2}] -0.5 [expr {$bottom - 0.6}] 8

# switch nets
for {set node 1} {$node <= 3} {incr node} {
    set left [expr {($node - 1) * $slice_width}]
    for {set k 0} {$k < 4} {incr k} {
        set x [expr {$left + ($k + 0.5) * $column_pitch + 0.8}]
        box [um [expr {$x - 0.2}]] [um [expr {$bottom - 0.4}]] [um [expr {$x + 0.2}]] [um [expr {$bottom}]]
        label S$node$k c metal3
    }
}

select top cell
save band_bank

} message]} {
    puts stderr $message
    exit 1
}
quit -noprompt

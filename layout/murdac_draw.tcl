# Murdac drawing helpers

# device outlines as the kit draws them with topc 0, from the origin
set device(p,pitch) 2.2
set device(p,diff_x) 0.84
set device(p,strip_x) 0.695
set device(p,strip_y) {-0.25 0.61}
set device(p,pad_x) 0.53
set device(p,pad_y) {-0.685 -0.455}
set device(p,poly_y) {-0.735 0.74}
set device(p,bar_y) {-0.72 -0.42}
set device(n,pitch) 2.6
set device(n,diff_x) 1.09
set device(n,strip_x) 0.945
set device(n,strip_y) {-0.345 0.655}
set device(n,pad_x) 0.78
set device(n,pad_y) {-0.735 -0.505}
set device(n,poly_y) {-0.785 0.785}
set device(n,bar_y) {-0.77 -0.49}

# Helpers must not take the name of a Magic command (snap, port), since the
# kit's generators call those.
proc on_grid {value} {
    return [format %.3f [expr {round($value / 0.005) * 0.005}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [on_grid [expr {min($x1, $x2)}]]um [on_grid [expr {min($y1, $y2)}]]um \
        [on_grid [expr {max($x1, $x2)}]]um [on_grid [expr {max($y1, $y2)}]]um
    paint $layer
}

# Vias are centred on the grid, since Magic writes no cut in an area that is
# an odd number of grid steps wide.
proc via1 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    set x [on_grid $x]
    set y [on_grid $y]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# draw an m2 track at height y from x1 to x2
proc track {y x1 x2} {
    rect metal2 [expr {min($x1, $x2) - 0.2}] [expr {$y - 0.15}] [expr {max($x1, $x2) + 0.2}] [expr {$y + 0.15}]
}

# draw an m3 trunk at x from y1 to y2
proc trunk {x y1 y2} {
    rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
}

proc pin {name layer x y} {
    box [on_grid [expr {$x - 0.1}]]um [on_grid [expr {$y - 0.1}]]um [on_grid [expr {$x + 0.1}]]um [on_grid [expr {$y + 0.1}]]um
    label $name center $layer
}

# Generate one kit cell, keep its definition and delete the drawn copy.
proc kit_cell {generator name params} {
    box 0 0 0 0
    magic::gencell $generator $name {*}$params
    set def [instance list celldef $name]
    select cell $name
    delete
    select clear
    return $def
}

proc place {def x y} {
    box [on_grid $x]um [on_grid $y]um [on_grid $x]um [on_grid $y]um
    getcell $def child 0 0 parent [on_grid $x]um [on_grid $y]um
}

# Draw a tap ring on the centre line x1 y1 x2 y2, with m1 over it.
proc tap_ring {x1 y1 x2 y2 tap contact} {
    set half 0.205
    rect $tap [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
    rect $tap [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    rect $tap [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
    rect $tap [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    foreach layer {locali metal1} half {0.125 0.17} {
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y1 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y2 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x1 - $half}] [expr {$y1 - $half}] [expr {$x1 + $half}] [expr {$y2 + $half}]
        rect $layer [expr {$x2 - $half}] [expr {$y1 - $half}] [expr {$x2 + $half}] [expr {$y2 + $half}]
    }
    foreach layer [list $contact mcon] {
        rect $layer [expr {$x1 + 0.5}] [expr {$y1 - 0.085}] [expr {$x2 - 0.5}] [expr {$y1 + 0.085}]
        rect $layer [expr {$x1 + 0.5}] [expr {$y2 - 0.085}] [expr {$x2 - 0.5}] [expr {$y2 + 0.085}]
        rect $layer [expr {$x1 - 0.085}] [expr {$y1 + 0.5}] [expr {$x1 + 0.085}] [expr {$y2 - 0.5}]
        rect $layer [expr {$x2 - 0.085}] [expr {$y1 + 0.5}] [expr {$x2 + 0.085}] [expr {$y2 - 0.5}]
    }
}

# Short a dummy's gate, source and drain on m1.
proc dummy_straps {side x y} {
    global device
    set strip $device($side,strip_x)
    set outer [expr {$strip + 0.16}]
    set top [expr {[lindex $device($side,poly_y) 1] + 0.16}]
    rect metal1 [expr {$x - $outer}] [expr {$y + [lindex $device($side,strip_y) 1] - 0.16}] \
        [expr {$x + $outer}] [expr {$y + $top}]
    rect metal1 [expr {$x - $outer}] [expr {$y + [lindex $device($side,pad_y) 0]}] \
        [expr {$x - $strip + 0.25}] [expr {$y - 0.1}]
}

# Draw a tap band from (x, y1) to (x, y2), joined to the ring by li only.
proc tap_column {x y1 y2 tap contact} {
    rect $tap [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect locali [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
}

# Place a block of rows x columns of one device whose outer sites are shorted
# dummies tied to a tap ring, with a tap column before each column in edges.
# Sites sit at column_x of the calling script and one row pitch apart. Returns
# the ring's left, bottom, right and top.
proc dummy_ring {side def rows columns tap contact edges} {
    global device row_pitch ring_margin
    set strip $device($side,strip_x)
    set x_first [column_x $side 0]
    set x_last [column_x $side [expr {$columns - 1}]]
    set y_last [expr {($rows - 1) * $row_pitch}]
    set left [expr {$x_first - $device($side,diff_x) - $ring_margin}]
    set right [expr {$x_last + $device($side,diff_x) + $ring_margin}]
    set bottom [expr {[lindex $device($side,poly_y) 0] - $ring_margin}]
    set top [expr {$y_last + [lindex $device($side,poly_y) 1] + $ring_margin}]

    # place the devices
    for {set r 0} {$r < $rows} {incr r} {
        for {set c 0} {$c < $columns} {incr c} {
            place $def [column_x $side $c] [expr {$r * $row_pitch}]
        }
    }

    # tie the dummy ring to the tap ring
    tap_ring $left $bottom $right $top $tap $contact
    foreach edge $edges {
        set x [expr {([column_x $side [expr {$edge - 1}]] + [column_x $side $edge]) / 2.0}]
        tap_column $x $bottom $top $tap $contact
    }
    for {set r 0} {$r < $rows} {incr r} {
        set y [expr {$r * $row_pitch}]
        foreach c [list 0 [expr {$columns - 1}]] {
            set x [column_x $side $c]
            dummy_straps $side $x $y
            set edge [expr {$c == 0 ? $left : $right}]
            set inner [expr {$c == 0 ? $x - $strip + 0.16 : $x + $strip - 0.16}]
            rect metal1 $edge [expr {$y - 0.15}] $inner [expr {$y + 0.3}]
        }
    }
    for {set c 1} {$c < $columns - 1} {incr c} {
        set x [column_x $side $c]
        dummy_straps $side $x 0
        rect metal1 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {[lindex $device($side,pad_y) 0] + 0.1}]
        dummy_straps $side $x $y_last
        rect metal1 [expr {$x - 0.2}] [expr {$y_last + 0.5}] [expr {$x + 0.2}] $top
    }
    return [list $left $bottom $right $top]
}

# Generate the unit's devices and resistor strips as kit cells: the P and N
# unit devices and res_high_po strips of the given lengths. Returns the four
# cell definitions.
proc unit_cells {p_length n_length} {
    set params [sky130::sky130_fd_pr__pfet_01v8_defaults]
    dict set params w 0.86
    dict set params l 1.1
    dict set params guard 0
    dict set params topc 0
    set pfet [kit_cell sky130::sky130_fd_pr__pfet_01v8 unit_p $params]
    set params [sky130::sky130_fd_pr__nfet_01v8_defaults]
    dict set params w 1.0
    dict set params l 1.6
    dict set params guard 0
    dict set params topc 0
    set nfet [kit_cell sky130::sky130_fd_pr__nfet_01v8 unit_n $params]
    set params [sky130::sky130_fd_pr__res_high_po_1p41_defaults]
    dict set params l $p_length
    dict set params guard 0
    set pres [kit_cell sky130::sky130_fd_pr__res_high_po_1p41 res_p $params]
    set params [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
    dict set params l $n_length
    dict set params guard 0
    set nres [kit_cell sky130::sky130_fd_pr__res_high_po_0p69 res_n $params]
    return [list $pfet $nfet $pres $nres]
}

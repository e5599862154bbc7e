# Murdac DIFF-DAC element pair

# choose the GDS path
set gds build/layout/murdac_diff_array.gds
if {[info exists env(MURDAC_ARRAY_GDS)] && $env(MURDAC_ARRAY_GDS) ne ""} {
    set gds $env(MURDAC_ARRAY_GDS)
}
if {[string match *.gds [lindex $argv end]]} {
    set gds [lindex $argv end]
}
puts "murdac_diff_array: drawing for $gds"

drc off
load murdac_diff_array
box 0 0 0 0

# Geometry, in um. Each row holds its devices with the gate bar below them and
# one m2 track for each of its nets above them. The 16 x 16 devices of each
# polarity sit inside a ring of dummies, 18 x 18 in all.
set row_pitch 5.6
set track_pitch 0.5
set trunk_pitch 0.8
set size 18
set ring_margin [expr {0.6 + 0.205}]
set tap_gap 1.2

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

# resistor strips, centred on the rows
set resistor(p,width) 1.41
set resistor(p,length) 90
set resistor(p,pitch) 2.41
set resistor(p,head_m1) {44.945 47.05}
set resistor(n,width) 0.69
set resistor(n,length) 93
set resistor(n,pitch) 1.69
set resistor(n,head_m1) {46.445 48.55}
set resistor_y [expr {($size - 1) * $row_pitch / 2.0}]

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

# Which device sits at active row i, column j (0 to 15): element and bit.
# Rows alternate MSB and LSB groups, columns alternate elements, and the lower
# half is the upper half turned by 180 degrees, so every group and bit has its
# centroid at the array's centre. Bit 0 and the dummy take one such pair.
proc slot {i j} {
    if {$i >= 8} {
        lassign [slot [expr {15 - $i}] [expr {15 - $j}]] element bit
        if {$bit eq "0"} {set bit d}
        return [list $element $bit]
    }
    if {$i % 2 == 0} {
        return [list [expr {$j % 2 ? "b" : "a"}] 6]
    }
    if {$j % 2} {
        set element a
        set k [expr {($j - 1) / 2}]
    } else {
        set element b
        set k [expr {7 - $j / 2}]
    }
    set bit [lindex {5 4 5 s 3 5 4 5} $k]
    if {$bit eq "s"} {
        set bit [lindex {x 2 x 1 x 2 x 0} $i]
    }
    return [list $element $bit]
}

# name the drain and source nets of a slot
proc drain_net {side element bit} {
    if {$bit eq "d"} {return outp}
    return $side$element$bit
}

proc source_net {side element bit} {
    return s$side$element[expr {$bit eq "6" ? "6" : "l"}]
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

# Column centres. A tap column splits each array between columns 8 and 9, so
# that no device lies more than 15 um from a tap.
proc column_x {side c} {
    global device origin tap_gap
    set x [expr {$origin($side) + $c * $device($side,pitch)}]
    return [expr {$c >= 9 ? $x + $tap_gap : $x}]
}

# Draw a tap band from (x, y1) to (x, y2), joined to the ring by li only.
proc tap_column {x y1 y2 tap contact} {
    rect $tap [expr {$x - 0.205}] $y1 [expr {$x + 0.205}] $y2
    rect locali [expr {$x - 0.125}] $y1 [expr {$x + 0.125}] $y2
    rect $contact [expr {$x - 0.085}] [expr {$y1 + 0.5}] [expr {$x + 0.085}] [expr {$y2 - 0.5}]
}

# Draw one array of one polarity with its dummy ring, gate bars and tracks.
# trunks(NET) gives each trunk's x, and the result lists the heights at which
# each trunk takes a via.
proc draw_array {side def tap contact} {
    global device size row_pitch track_pitch ring_margin trunks ring
    set strip $device($side,strip_x)
    set x_first [column_x $side 0]
    set x_last [column_x $side [expr {$size - 1}]]
    set y_last [expr {($size - 1) * $row_pitch}]
    set left [expr {$x_first - $device($side,diff_x) - $ring_margin}]
    set right [expr {$x_last + $device($side,diff_x) + $ring_margin}]
    set bottom [expr {[lindex $device($side,poly_y) 0] - $ring_margin}]
    set top [expr {$y_last + [lindex $device($side,poly_y) 1] + $ring_margin}]
    set ring($side) [list $left $bottom $right $top]

    # place the devices
    for {set r 0} {$r < $size} {incr r} {
        for {set c 0} {$c < $size} {incr c} {
            place $def [column_x $side $c] [expr {$r * $row_pitch}]
        }
    }
    puts "murdac_diff_array: placed [expr {$size * $size}] $side devices"

    # tie the dummy ring to the tap ring
    tap_ring $left $bottom $right $top $tap $contact
    tap_column [expr {([column_x $side 8] + [column_x $side 9]) / 2.0}] $bottom $top $tap $contact
    for {set r 0} {$r < $size} {incr r} {
        set y [expr {$r * $row_pitch}]
        foreach c [list 0 [expr {$size - 1}]] {
            set x [column_x $side $c]
            dummy_straps $side $x $y
            set edge [expr {$c == 0 ? $left : $right}]
            set inner [expr {$c == 0 ? $x - $strip + 0.16 : $x + $strip - 0.16}]
            rect metal1 $edge [expr {$y - 0.15}] $inner [expr {$y + 0.3}]
        }
    }
    for {set c 1} {$c < $size - 1} {incr c} {
        set x [column_x $side $c]
        dummy_straps $side $x 0
        rect metal1 [expr {$x - 0.2}] $bottom [expr {$x + 0.2}] [expr {[lindex $device($side,pad_y) 0] + 0.1}]
        dummy_straps $side $x $y_last
        rect metal1 [expr {$x - 0.2}] [expr {$y_last + 0.5}] [expr {$x + 0.2}] $top
    }

    # wire the active rows
    set gate [expr {$side eq "p" ? "vbp" : "vbn"}]
    foreach net [array names trunks] {
        set reach($net) {}
    }
    for {set i 0} {$i < 16} {incr i} {
        set r [expr {$i + 1}]
        set y [expr {$r * $row_pitch}]

        # draw the gate bar and feed it from both ends
        lassign $device($side,bar_y) bar_low bar_high
        set bar_y [expr {$y + ($bar_low + $bar_high) / 2.0}]
        rect metal1 [expr {[column_x $side 1] - $device($side,pad_x)}] [expr {$y + $bar_low}] \
            [expr {[column_x $side 16] + $device($side,pad_x)}] [expr {$y + $bar_high}]
        foreach c {1 15} end [list ${gate}_left ${gate}_right] {
            set x [expr {([column_x $side $c] + [column_x $side [expr {$c + 1}]]) / 2.0}]
            via1 $x $bar_y
            track $bar_y $x $trunks($end)
            via2 $trunks($end) $bar_y
            lappend reach($end) $bar_y
        }

        # give each net of the row one track
        set nets {}
        set drains {}
        for {set j 0} {$j < 16} {incr j} {
            lassign [slot $i $j] element bit
            set source($j) [source_net $side $element $bit]
            set drain($j) [drain_net $side $element $bit]
            if {$source($j) ni $nets} {lappend nets $source($j)}
            if {$drain($j) ni $drains} {lappend drains $drain($j)}
        }
        set nets [concat [lsort $nets] $drains]
        for {set j 0} {$j < 16} {incr j} {
            set x [column_x $side [expr {$j + 1}]]
            foreach net [list $source($j) $drain($j)] x_strip [list [expr {$x - $strip}] [expr {$x + $strip}]] {
                set k [lsearch $nets $net]
                set track_y [expr {$y + $k * $track_pitch}]
                rect metal1 [expr {$x_strip - 0.16}] [expr {$y + [lindex $device($side,strip_y) 0]}] \
                    [expr {$x_strip + 0.16}] [expr {max($track_y + 0.16, $y + [lindex $device($side,strip_y) 1])}]
                via1 $x_strip $track_y
                lappend span($net) $x_strip
            }
        }
        foreach net $nets {
            set track_y [expr {$y + [lsearch $nets $net] * $track_pitch}]
            track $track_y [tcl::mathfunc::min {*}$span($net) $trunks($net)] [tcl::mathfunc::max {*}$span($net) $trunks($net)]
            via2 $trunks($net) $track_y
            lappend reach($net) $track_y
            unset span($net)
        }
    }
    puts "murdac_diff_array: wired the $side rows"
    return [array get reach]
}

# Draw a resistor bank in the order given, with dummies at both ends. Each
# upper head goes to the supply bus, each lower head to its source trunk, and
# the dummies are shorted on m1.
proc draw_resistors {side def x_first order supply_x} {
    global resistor resistor_y trunks reach
    set pitch $resistor($side,pitch)
    lassign $resistor($side,head_m1) head_low head_high
    set supply_y [expr {$resistor_y + ($head_low + $head_high) / 2.0}]
    set stub 0
    set xs {}
    foreach net [concat dummy $order dummy] {
        set x [expr {$x_first + [llength $xs] * $pitch}]
        lappend xs $x
        place $def $x $resistor_y
        via1 $x $supply_y
        if {$net eq "dummy"} {
            set half [expr {$resistor($side,width) / 2.0 - 0.05}]
            rect metal1 [expr {$x - $half}] [expr {$resistor_y - $head_high}] [expr {$x + $half}] [expr {$resistor_y + $head_high}]
            continue
        }
        set y [expr {$resistor_y - $head_high + 0.3 + $stub * 0.5}]
        incr stub
        via1 $x $y
        track $y $x $trunks($net)
        via2 $trunks($net) $y
        lappend reach($net) $y
    }
    rect metal2 [expr {min([tcl::mathfunc::min {*}$xs], $supply_x) - 0.3}] [expr {$supply_y - 0.3}] \
        [expr {max([tcl::mathfunc::max {*}$xs], $supply_x) + 0.3}] [expr {$supply_y + 0.3}]
    via1 $supply_x $supply_y
    puts "murdac_diff_array: placed the $side resistors"
}

# generate one cell of each kit device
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
dict set params l $resistor(p,length)
dict set params guard 0
set pres [kit_cell sky130::sky130_fd_pr__res_high_po_1p41 res_p $params]
set params [sky130::sky130_fd_pr__res_high_po_0p69_defaults]
dict set params l $resistor(n,length)
dict set params guard 0
set nres [kit_cell sky130::sky130_fd_pr__res_high_po_0p69 res_n $params]
puts "murdac_diff_array: generated $pfet $nfet $pres $nres"

# Floorplan, left to right: P resistors, P source trunks, P array, P drain
# trunks, outp, N drain trunks, N array, N source trunks, N resistors.
set origin(p) 0.0
set p_ring_left [expr {$origin(p) - $device(p,diff_x) - $ring_margin}]
set p_ring_right [expr {[column_x p [expr {$size - 1}]] + $device(p,diff_x) + $ring_margin}]
set trunks(vbp_left) [expr {$p_ring_left - 1.0}]
set p_sources {spb6 spbl spal spa6}
foreach net $p_sources {
    set trunks($net) [expr {$trunks(vbp_left) - (1 + [lsearch $p_sources $net]) * $trunk_pitch}]
}
set trunks(vbp_right) [expr {$p_ring_right + 1.0}]
set p_drains {pa6 pa5 pa4 pa3 pa2 pa1 pa0 pb6 pb5 pb4 pb3 pb2 pb1 pb0}
foreach net $p_drains {
    set trunks($net) [expr {$trunks(vbp_right) + (1 + [lsearch $p_drains $net]) * $trunk_pitch}]
}
set trunks(outp) [expr {$trunks(vbp_right) + 15 * $trunk_pitch}]
set n_drains {nb0 nb1 nb2 nb3 nb4 nb5 nb6 na0 na1 na2 na3 na4 na5 na6}
foreach net $n_drains {
    set trunks($net) [expr {$trunks(outp) + (1 + [lsearch $n_drains $net]) * $trunk_pitch}]
}
set trunks(vbn_left) [expr {$trunks(outp) + 15 * $trunk_pitch}]
set n_ring_left [expr {$trunks(vbn_left) + 1.0}]
set origin(n) [expr {$n_ring_left + $device(n,diff_x) + $ring_margin}]
set n_ring_right [expr {[column_x n [expr {$size - 1}]] + $device(n,diff_x) + $ring_margin}]
set trunks(vbn_right) [expr {$n_ring_right + 1.0}]
set n_sources {sna6 snal snbl snb6}
foreach net $n_sources {
    set trunks($net) [expr {$trunks(vbn_right) + (1 + [lsearch $n_sources $net]) * $trunk_pitch}]
}

# draw both arrays
array set reach [draw_array p $pfet nsubdiff nsubdiffcont]
foreach {net ys} [draw_array n $nfet psubdiff psubdiffcont] {
    lappend reach($net) {*}$ys
}

# draw both resistor banks
set p_first [expr {$trunks(spa6) - 2.5 - 5 * $resistor(p,pitch)}]
draw_resistors p $pres $p_first {spa6 spal spbl spb6} $p_ring_left
draw_resistors n $nres [expr {$trunks(snb6) + 2.5}] {snb6 snbl snal sna6} $n_ring_right

# cover the P array and its ring with nwell
lassign $ring(p) left bottom right top
rect nwell [expr {$left - 0.455}] [expr {$bottom - 0.455}] [expr {$right + 0.455}] [expr {$top + 0.455}]

# Run each trunk from its lowest to its highest via. Port trunks reach past
# the rings' top, where their labels sit in one row.
set pin_y [expr {[lindex $ring(p) 3] + 2.0}]
foreach net [array names trunks] {
    set ys $reach($net)
    if {[string match s* $net]} {
        trunk $trunks($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    } else {
        trunk $trunks($net) [tcl::mathfunc::min {*}$ys] $pin_y
    }
}
foreach net [concat $p_drains outp $n_drains] {
    pin $net metal3 $trunks($net) $pin_y
}
pin vbp metal3 $trunks(vbp_left) $pin_y
pin vbn metal3 $trunks(vbn_right) $pin_y
pin vdda metal1 [column_x p 4] [lindex $ring(p) 3]
pin vssa metal1 [column_x n 13] [lindex $ring(n) 3]
puts "murdac_diff_array: labelled the ports"

# write the GDS
select top cell
set unit [cif scale out]
puts [format "murdac_diff_array: %.2f x %.2f um" [expr {[box width] * $unit}] [expr {[box height] * $unit}]]
file mkdir [file dirname $gds]
gds write $gds
puts "murdac_diff_array: wrote $gds"
quit -noprompt

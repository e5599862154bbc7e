# Murdac main current-source array

# choose the GDS path
set gds build/layout/murdac_unit_array.gds
if {[info exists env(MURDAC_UNIT_ARRAY_GDS)] && $env(MURDAC_UNIT_ARRAY_GDS) ne ""} {
    set gds $env(MURDAC_UNIT_ARRAY_GDS)
}
if {[string match *.gds [lindex $argv end]]} {
    set gds [lindex $argv end]
}
puts "murdac_unit_array: drawing for $gds"

drc off
load murdac_unit_array
box 0 0 0 0

# load the shared drawing helpers and device outlines
source [file join [file dirname [info script]] murdac_draw.tcl]

# Geometry, in um. Each polarity is 32 x 64 active devices inside a ring of
# dummies, 34 x 66 sites. Every row carries 16 m2 tracks (8 sources and 8
# drains), so its pitch leaves room for the top track above the devices.
set row_pitch 8.6
set track_pitch 0.5
set rows 34
set columns 66
set ring_margin [expr {0.6 + 0.205}]
set tap_gap 1.2
set tap_edges {11 22 33 44 55}
set bank_gap 4.0
set bus_width 15.0

# met3 sheet resistance of the kit's Magic extraction, ohm/sq
set sheet(metal3) 0.047

# resistor strips, two trunk pitches apart
set resistor(p,width) 1.41
set resistor(p,length) 90
set resistor(n,width) 0.69
set resistor(n,length) 93

# Rows of a quadrant by distance from the centre, in four groups of equal sums
# of distance and sums of its square within 1.3 %. Row group b holds units
# 8 b to 8 b + 7.
set row_groups {{0 7 11 12} {1 6 10 13} {2 5 9 14} {3 4 8 15}}

# Each unit takes the columns c, 15 - c, 16 + c and 31 - c of a quadrant row.
# Over its four rows a unit of the first half takes every c of {0 7 3 4} and
# one of the second half every c of {1 6 2 5}: c and 7 - c pair up, so both
# sets have sums of squared distance within 0.3 %.
set column_sets {{0 7 3 4} {1 6 2 5}}

# Which unit sits at quadrant row i (0 to 15) and column j (0 to 31).
proc unit_at {i j} {
    global row_groups column_sets
    set b 0
    foreach group $row_groups {
        set k [lsearch -exact $group $i]
        if {$k >= 0} {break}
        incr b
    }
    if {$j < 8} {
        set c $j
    } elseif {$j < 16} {
        set c [expr {15 - $j}]
    } elseif {$j < 24} {
        set c [expr {$j - 16}]
    } else {
        set c [expr {31 - $j}]
    }
    set half 0
    foreach members $column_sets {
        set n [lsearch -exact $members $c]
        if {$n >= 0} {break}
        incr half
    }
    return [expr {8 * $b + 4 * $half + ($n - $k) % 4}]
}

# fold a site index onto its distance from the centre
proc distance {index count} {
    set half [expr {$count / 2}]
    return [expr {$index >= $half ? $index - $half : $half - 1 - $index}]
}

proc bitrev5 {value} {
    set result 0
    for {set bit 0} {$bit < 5} {incr bit} {
        set result [expr {($result << 1) | (($value >> $bit) & 1)}]
    }
    return $result
}

# Column centres. Tap columns sit in the gaps before the listed columns, so
# that the columns stay symmetric about the centre.
proc column_x {side s} {
    global device origin tap_gap tap_edges
    set x [expr {$origin($side) + $s * $device($side,pitch)}]
    foreach edge $tap_edges {
        if {$s >= $edge} {set x [expr {$x + $tap_gap}]}
    }
    return $x
}

# Trunk t of 64 lies over the active columns, one device pitch apart. Even
# trunks carry the sources and odd ones the drains, in the resistor bank's order.
proc trunk_x {side t} {
    global device columns
    set centre [expr {([column_x $side 0] + [column_x $side [expr {$columns - 1}]]) / 2.0}]
    return [expr {$centre + ($t - 31.5) * $device($side,pitch)}]
}

# Print how far each unit's centroid lies from the centre and how far its mean
# squared distance from the centre lies from the array's.
proc placement_report {side moments} {
    set offset 0.0
    set total 0.0
    set count 0
    foreach {unit values} $moments {
        set sum(x) 0.0
        set sum(y) 0.0
        set sum(r) 0.0
        foreach {dx dy r} $values {
            set sum(x) [expr {$sum(x) + $dx}]
            set sum(y) [expr {$sum(y) + $dy}]
            set sum(r) [expr {$sum(r) + $r}]
        }
        set devices [expr {[llength $values] / 3}]
        set offset [expr {max($offset, abs($sum(x) / $devices), abs($sum(y) / $devices))}]
        set square($unit) [expr {$sum(r) / $devices}]
        set total [expr {$total + $sum(r)}]
        incr count $devices
    }
    set mean [expr {$total / $count}]
    set spread 0.0
    foreach unit [array names square] {
        set spread [expr {max($spread, abs($square($unit) / $mean - 1))}]
    }
    puts [format "murdac_unit_array: %s units %d x %d devices, centroids within %.1e um of the centre, mean squared distance within %.2f %%" \
        $side [array size square] [expr {$count / [array size square]}] $offset [expr {100 * $spread}]]
}

# Draw one array of one polarity with its dummy ring, gate bars and tracks,
# and return the heights at which each trunk takes a via.
proc draw_array {side def tap contact} {
    global device rows columns row_pitch track_pitch ring_margin trunks ring tap_edges
    set strip $device($side,strip_x)
    set x_first [column_x $side 0]
    set x_last [column_x $side [expr {$columns - 1}]]
    set y_last [expr {($rows - 1) * $row_pitch}]
    set ring($side) [dummy_ring $side $def $rows $columns $tap $contact $tap_edges]
    puts "murdac_unit_array: placed [expr {$rows * $columns}] $side devices"

    # wire the active rows
    set gate [expr {$side eq "p" ? "vbp" : "vbn"}]
    set last_active [expr {$columns - 2}]
    set x_centre [expr {($x_first + $x_last) / 2.0}]
    set y_centre [expr {$y_last / 2.0}]
    for {set r 1} {$r < $rows - 1} {incr r} {
        set y [expr {$r * $row_pitch}]
        set i [distance [expr {$r - 1}] [expr {$rows - 2}]]

        # draw the gate bar and feed it from both ends
        lassign $device($side,bar_y) bar_low bar_high
        set bar_y [expr {$y + ($bar_low + $bar_high) / 2.0}]
        rect metal1 [expr {[column_x $side 1] - $device($side,pad_x)}] [expr {$y + $bar_low}] \
            [expr {[column_x $side $last_active] + $device($side,pad_x)}] [expr {$y + $bar_high}]
        foreach s [list 1 [expr {$last_active - 1}]] end [list ${gate}_left ${gate}_right] {
            set x [expr {([column_x $side $s] + [column_x $side [expr {$s + 1}]]) / 2.0}]
            via1 $x $bar_y
            track $bar_y $x $trunks($end)
            via2 $trunks($end) $bar_y
            lappend reach($end) $bar_y
        }

        # give each net of the row one track, sources below drains
        set units {}
        for {set s 1} {$s <= $last_active} {incr s} {
            set unit($s) [unit_at $i [distance [expr {$s - 1}] [expr {$columns - 2}]]]
            if {$unit($s) ni $units} {lappend units $unit($s)}
            set dx [expr {[column_x $side $s] - $x_centre}]
            set dy [expr {$y - $y_centre}]
            lappend moments($unit($s)) $dx $dy [expr {$dx * $dx + $dy * $dy}]
        }
        set units [lsort -integer $units]
        set nets {}
        foreach u $units {lappend nets s$side$u}
        foreach u $units {lappend nets $side$u}
        for {set s 1} {$s <= $last_active} {incr s} {
            set x [column_x $side $s]
            foreach net [list s$side$unit($s) $side$unit($s)] x_strip [list [expr {$x - $strip}] [expr {$x + $strip}]] {
                set track_y [expr {$y + [lsearch $nets $net] * $track_pitch}]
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
    puts "murdac_unit_array: wired the $side rows"
    placement_report $side [array get moments]
    return [array get reach]
}

# Draw a resistor bank under the supply line, with a dummy at both ends.
# Position p holds unit bitrev5(p), straight above its source trunk. Each
# lower head ends that trunk, each upper head takes a via stack to the bus,
# and the dummies are shorted on m1 and tie the tap ring to the supply. The
# kit centres a head 0.9975 um beyond the body, so the upper heads of strips
# of any length meet the supply line.
proc draw_resistors {side def length supply_line} {
    global trunks reach ring resistor
    set half [expr {$resistor($side,width) / 2.0 - 0.05}]
    set xs {}
    for {set p -1} {$p <= 32} {incr p} {
        set x [trunk_x $side [expr {2 * $p}]]
        lappend xs $x

        # hang the strip from the supply line
        set cell $def
        set size $length
        set centre [expr {$supply_line - $size / 2.0 - 0.9975}]
        set low_head [expr {$supply_line - $size - 1.995}]
        place $cell $x $centre
        rect metal2 [expr {$x - 0.25}] [expr {$supply_line - 0.25}] [expr {$x + 0.25}] [expr {$supply_line + 0.25}]
        via1 $x $supply_line
        via2 $x $supply_line
        if {$p < 0 || $p > 31} {
            rect metal1 [expr {$x - $half}] [expr {$low_head - 1.05}] [expr {$x + $half}] [expr {$supply_line + 1.05}]
            rect metal1 [expr {$x - 0.5}] [lindex $ring($side) 3] [expr {$x + 0.5}] $low_head
            continue
        }
        set net s$side[bitrev5 $p]
        rect metal2 [expr {$x - 0.25}] [expr {$low_head - 0.25}] [expr {$x + 0.25}] [expr {$low_head + 0.25}]
        via1 $x $low_head
        via2 $x $low_head
        lappend reach($net) $low_head
    }
    puts "murdac_unit_array: placed the $side resistors"
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]]
}

# Draw a supply bus on met3 over the upper heads, fed from its middle, and
# print its resistance from the middle to either end.
proc draw_bus {name x1 x2 supply_line} {
    global bus_width sheet
    set x1 [expr {$x1 - 1.5}]
    set x2 [expr {$x2 + 1.5}]
    rect metal3 $x1 [expr {$supply_line - 0.5}] $x2 [expr {$supply_line - 0.5 + $bus_width}]
    set middle [expr {($x1 + $x2) / 2.0}]
    pin $name metal3 $middle [expr {$supply_line - 0.5 + $bus_width / 2.0}]
    set half [expr {($x2 - $x1) / 2.0}]
    set ohms [expr {$sheet(metal3) * $half / $bus_width}]
    set drop [expr {256e-6 * $ohms * 1e3}]
    puts [format "murdac_unit_array: %s strap met3 %.1f x %.2f um from its middle to each end, %.4f ohm" \
        $name $bus_width $half $ohms]
    puts [format "murdac_unit_array: %s worst drop at 256 uA through one half, at most %.4f mV" $name $drop]
}

# generate one cell of each kit device
lassign [unit_cells $resistor(p,length) $resistor(n,length)] pfet nfet pres nres
puts "murdac_unit_array: generated $pfet $nfet $pres $nres"

# Floorplan, left to right: vbp trunk, P array, vbp trunk, vbn trunk, N array,
# vbn trunk. Each array carries its 64 trunks over its columns and its
# resistor bank above it.
set origin(p) 0.0
set p_ring_right [expr {[column_x p [expr {$columns - 1}]] + $device(p,diff_x) + $ring_margin}]
set trunks(vbp_left) [expr {-$device(p,diff_x) - $ring_margin - 1.0}]
set trunks(vbp_right) [expr {$p_ring_right + 1.0}]
set trunks(vbn_left) [expr {$p_ring_right + 4.0}]
set origin(n) [expr {$p_ring_right + 5.0 + $device(n,diff_x) + $ring_margin}]
set n_ring_right [expr {[column_x n [expr {$columns - 1}]] + $device(n,diff_x) + $ring_margin}]
set trunks(vbn_right) [expr {$n_ring_right + 1.0}]
foreach side {p n} {
    for {set p 0} {$p < 32} {incr p} {
        set unit [bitrev5 $p]
        set trunks(s$side$unit) [trunk_x $side [expr {2 * $p}]]
        set trunks($side$unit) [trunk_x $side [expr {2 * $p + 1}]]
    }
}

# draw both arrays
array set reach [draw_array p $pfet nsubdiff nsubdiffcont]
foreach {net ys} [draw_array n $nfet psubdiff psubdiffcont] {
    lappend reach($net) {*}$ys
}

# draw both resistor banks under one supply line
set ring_top [expr {max([lindex $ring(p) 3], [lindex $ring(n) 3])}]
set supply_line [expr {$ring_top + $bank_gap + max($resistor(p,length), $resistor(n,length)) + 1.995}]
lassign [draw_resistors p $pres $resistor(p,length) $supply_line] p_bank_left p_bank_right
lassign [draw_resistors n $nres $resistor(n,length) $supply_line] n_bank_left n_bank_right

# draw the supply buses
draw_bus vdda $p_bank_left $p_bank_right $supply_line
draw_bus vssa $n_bank_left $n_bank_right $supply_line

# cover the P array and its ring with nwell
lassign $ring(p) left bottom right top
rect nwell [expr {$left - 0.455}] [expr {$bottom - 0.455}] [expr {$right + 0.455}] [expr {$top + 0.455}]

# Run each trunk between its vias. Source trunks end at their resistors, and
# the others reach below the rings, where their labels sit in one row.
set pin_y [expr {min([lindex $ring(p) 1], [lindex $ring(n) 1]) - 2.0}]
foreach net [array names trunks] {
    set ys $reach($net)
    if {[string match s* $net]} {
        trunk $trunks($net) [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$ys]
    } else {
        trunk $trunks($net) $pin_y [tcl::mathfunc::max {*}$ys]
    }
}
for {set unit 0} {$unit < 32} {incr unit} {
    pin p$unit metal3 $trunks(p$unit) $pin_y
    pin n$unit metal3 $trunks(n$unit) $pin_y
}
pin vbp metal3 $trunks(vbp_left) $pin_y
pin vbn metal3 $trunks(vbn_right) $pin_y
puts "murdac_unit_array: labelled the ports"

# write the GDS
select top cell
set unit [cif scale out]
puts [format "murdac_unit_array: %.2f x %.2f um" [expr {[box width] * $unit}] [expr {[box height] * $unit}]]
file mkdir [file dirname $gds]
gds write $gds
puts "murdac_unit_array: wrote $gds"
quit -noprompt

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

# load the shared drawing helpers and device outlines
source [file join [file dirname [info script]] murdac_draw.tcl]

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

# Column centres. A tap column splits each array between columns 8 and 9, so
# that no device lies more than 15 um from a tap.
proc column_x {side c} {
    global device origin tap_gap
    set x [expr {$origin($side) + $c * $device($side,pitch)}]
    return [expr {$c >= 9 ? $x + $tap_gap : $x}]
}

# Draw one array of one polarity with its dummy ring, gate bars and tracks.
# trunks(NET) gives each trunk's x, and the result lists the heights at which
# each trunk takes a via.
proc draw_array {side def tap contact} {
    global device size row_pitch track_pitch ring_margin trunks ring
    set strip $device($side,strip_x)
    set ring($side) [dummy_ring $side $def $size $size $tap $contact {9}]
    puts "murdac_diff_array: placed [expr {$size * $size}] $side devices"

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
lassign [unit_cells $resistor(p,length) $resistor(n,length)] pfet nfet pres nres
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

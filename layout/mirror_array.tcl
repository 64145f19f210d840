# ══════════════════════════════════════════════════════════════════════════
# mirror_array.tcl
# Common-centroid mirror array drawn in Magic
# ══════════════════════════════════════════════════════════════════════════

# ─── Pitches ───────────────────────────────────────────────────────────────
# Lengths in um, every edge on the 5 nm grid
set pitch_x  43.5   ;# unit of 42.76, then diffusion and metal space
set pitch_y  17.0   ;# 6.6 of tracks, 8 of gate, 2.4 of straps and tap
set diff_y   7.2    ;# unit diffusion above the bottom of its row
set columns  10     ;# 8 units and a dummy at each end
set rows     22     ;# 20 units and a dummy row at each end
set tracks   10     ;# nets in the busiest row of the table
set side     29.0   ;# vss spine, edge gates, signal spine, 15 trunks
set gate_x   4.5    ;# edge gate from the side of the block
set width    [expr {2 * $side + $columns * $pitch_x}]
set ports {vdd vss in out seli[4] seli[3] seli[2] seli[1] seli[0]
    seli_n[4] seli_n[3] seli_n[2] seli_n[1] seli_n[0]
    selo[6] selo[5] selo[4] selo[3] selo[2] selo[1] selo[0]
    selo_n[6] selo_n[5] selo_n[4] selo_n[3] selo_n[2] selo_n[1] selo_n[0]
    vcas casi[4] casi[3] casi[2] casi[1] casi[0]
    caso[6] caso[5] caso[4] caso[3] caso[2] caso[1] caso[0]}
source [file join [file dirname [info script]] placement.tcl]

# ─── Trunks ────────────────────────────────────────────────────────────────
# vcas serves both always-on units from the input side
set trunk_nets(left)  {vcas casi[0] casi[1] casi[2] casi[3] casi[4]
                       igd ig0 ig1 ig2 ig3 ig4}
set trunk_nets(right) {caso[0] caso[1] caso[2] caso[3] caso[4] caso[5]
                       caso[6] ogd og0 og1 og2 og3 og4 og5 og6}
foreach edge {left right} {
    set index 0
    foreach net $trunk_nets($edge) {
        set trunk($net) [list $edge [expr {13.2 + $index}]]
        incr index
    }
}

# ─── Drawing primitives ────────────────────────────────────────────────────
# Shapes are given from an origin; with mirror set, x counts from the right
# side of the block, so that one routine draws both edges
units microns
snap internal
drc off
load mirror_array -silent
set origin_x 0
set origin_y 0
set mirror   0

proc set_box {x1 y1 x2 y2} {
    global origin_x origin_y mirror width
    set x1 [expr {$origin_x + $x1}]
    set x2 [expr {$origin_x + $x2}]
    if {$mirror} {
        lassign [list [expr {$width - $x2}] [expr {$width - $x1}]] x1 x2
    }
    set corners [list $x1 [expr {$origin_y + $y1}] $x2 [expr {$origin_y + $y2}]]
    box values {*}[lmap value $corners {format %.3fum $value}]
}
proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc tag {name layer x1 y1 x2 y2} {
    global ports
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# ─── Unit ──────────────────────────────────────────────────────────────────
# Origin at the lower left of the unit's diffusion
proc unit {kind} {
    # two 8/20 pfets in series on one diffusion
    rect pdiff   0.00  0.00 40.89  8.00
    rect poly    0.30 -0.13 20.30  8.49
    rect poly   20.59 -0.13 40.59  8.49
    foreach x {0.07 20.36 40.65} {
        rect pdc $x  0.07 [expr {$x + 0.17}] 7.93
        rect li  $x -0.01 [expr {$x + 0.17}] 8.01
    }
    rect pc      0.50  8.24 20.10  8.41
    rect pc     20.79  8.24 40.39  8.41
    rect li      0.42  8.24 40.47  8.41
    # vdd end and m1 plane over the gates. Magic finds fringe from m2 to a
    # gate up to 8 um away: without the plane the tracks put 80 fF of cas
    # and group lines on in
    rect mcon    0.07  0.07  0.24  7.79
    rect m1      0.02 -1.00 41.00  7.85
    via1         0.17  7.50
    # switch, 1/1
    rect pdiff  41.16  0.00 42.76  1.00
    rect poly   41.46 -0.455 42.46 1.13
    rect pdc    41.23  0.10 41.40  0.90
    rect li     41.23  0.02 41.40  0.98
    rect pdc    42.52  0.10 42.69  0.90
    rect li     42.52  0.02 42.69  0.98
    rect li     40.65  0.02 41.40  0.50
    rect pc     41.54 -0.405 42.38 -0.235
    rect li     41.46 -0.405 42.46 -0.235
    if {$kind eq "unit"} {
        rect mcon    0.50  8.24 20.10  8.41
        rect mcon   20.79  8.24 40.39  8.41
        rect mcon   41.60 -0.405 41.77 -0.235
        rect mcon   42.52  0.10 42.69  0.90
        rect m1     41.57 -0.465 41.80 -0.175
        rect m1     42.49  0.04 42.72  0.96
    } else {
        # A dummy has no mcon on its gates, since the in strap crosses the
        # side dummies; local interconnect ties every terminal to its vdd end
        rect li      0.07  7.95  0.60  8.41
        rect li     20.36  7.95 20.53  8.41
        rect li     40.30  7.95 40.82  8.41
        rect li     41.23  0.90 41.40  1.45
        rect li     42.52 -0.405 42.69 1.45
        rect li     41.23  1.20 42.69  1.45
        rect li     42.40 -0.405 42.69 -0.235
    }
}

# ─── Edge gate ─────────────────────────────────────────────────────────────
# A group's series transmission gate, drawn as on the left edge. Its node
# side faces outward and reaches the trunk in m2, its other side joins the
# in or out spine in m1
proc edge_gate {p_width node n_gate p_gate} {
    global gate_x trunk
    set vss_spine -2.0
    set vdd_spine  6.5
    # p tap
    rect psd     0.30  0.00  4.30  0.41
    rect psc     0.42  0.12  4.18  0.29
    rect li      0.34  0.12  4.26  0.29
    rect mcon    0.42  0.12  4.18  0.29
    rect m1     -2.50  0.06  4.40  0.35
    # nfet, 0.42/4
    rect poly    0.30  0.62  4.30  1.65
    rect pc      0.50  0.70  4.10  0.87
    rect li      0.42  0.70  4.18  0.87
    rect ndiff   0.00  1.10  4.60  1.52
    # pfet, p_width/4, own well
    rect nwell  -0.25  1.90  4.85  4.15
    rect pdiff   0.00  2.10  4.60 [expr {2.10 + $p_width}]
    rect poly    0.30  1.97  4.30  3.19
    rect pc      0.50  2.94  4.10  3.11
    rect li      0.42  2.94  4.18  3.11
    # n tap to the vdd spine
    rect nsd     0.30  3.45  4.30  3.95
    rect nsc     0.42  3.615 4.18  3.785
    rect li      0.34  3.615 4.26  3.785
    rect mcon    0.42  3.615 3.70  3.785
    rect m1      0.30  3.54  4.40  3.86
    via1         4.03  3.70
    rect m2      3.85  3.55  7.50  3.85
    via2   $vdd_spine  3.70
    # diffusion ends
    set middle [expr {2.10 + $p_width / 2.0}]
    foreach x {0.07 4.36} {
        set right [expr {$x + 0.17}]
        rect ndc  $x 1.225 $right 1.395
        rect pdc  $x [expr {$middle - 0.085}] $right [expr {$middle + 0.085}]
        rect li   $x 1.145 $right 2.80
        rect mcon $x 1.225 $right 1.395
        rect mcon $x [expr {$middle - 0.085}] $right [expr {$middle + 0.085}]
    }
    rect m1      0.00  1.10  0.32  2.80
    rect m1      4.28  1.10  4.60  2.80
    rect m1      4.28  1.60  7.00  2.00
    # node to its trunk
    set trunk_at [expr {[lindex $trunk($node) 1] - $gate_x}]
    via1         0.16  1.83
    rect m2      0.00  1.68 [expr {$trunk_at + 0.2}] 1.98
    via2    $trunk_at  1.83
    # gates to their ports or fixed levels
    foreach {y net} [list 0.70 $n_gate 2.94 $p_gate] {
        set centre [expr {$y + 0.085}]
        set bottom [expr {$centre - 0.15}]
        set top    [expr {$centre + 0.15}]
        rect mcon 2.215 $y 2.385 [expr {$y + 0.17}]
        rect m1   1.90 [expr {$y - 0.06}] 2.70 [expr {$y + 0.23}]
        via1      2.54 $centre
        switch -- $net {
            vdd {
                rect m2 2.35 $bottom 7.50 $top
                via2 $vdd_spine $centre
            }
            vss {
                rect m2 -2.50 $bottom 2.75 $top
                via1 $vss_spine $centre
            }
            default {
                rect m2 [expr {-$gate_x}] $bottom 2.75 $top
                tag $net m2 [expr {-$gate_x}] $bottom [expr {0.5 - $gate_x}] $top
            }
        }
    }
}

# ─── Units ─────────────────────────────────────────────────────────────────
# Each unit notes its switch's two stubs for the tracks and its gate centre
# for the centroids
proc row_y {row}       { global pitch_y diff_y; expr {$row * $pitch_y + $diff_y} }
proc column_x {column} { global pitch_x side;   expr {$side + $column * $pitch_x} }
array set stubs  {}
array set centre {}
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        set origin_x [column_x $column]
        set origin_y [row_y $row]
        if {$row == 0 || $row == $rows - 1 || $column == 0 || $column == $columns - 1} {
            unit dummy
            continue
        }
        unit unit
        set group [lindex $placement [expr {$rows - 2 - $row}] [expr {$column - 1}]]
        lassign [dict get $groups $group] node cas
        lappend stubs($row) [list $cas  [expr {$origin_x + 41.685}] [expr {$origin_y - 0.175}]]
        lappend stubs($row) [list $node [expr {$origin_x + 42.605}] [expr {$origin_y + 0.96}]]
        lappend centre($group) [expr {$origin_x + 20.445}] [expr {$origin_y + 4.0}]
    }
}
set origin_x 0
set origin_y 0

# ─── Rows ──────────────────────────────────────────────────────────────────
# The vdd m2 strap lies over the in strap as its shield
set x_first [column_x 0]
set x_last  [column_x [expr {$columns - 1}]]
for {set row 0} {$row < $rows} {incr row} {
    set y [row_y $row]
    set tap_left  [expr {$x_first - 0.3}]
    set tap_right [expr {$x_last + 43.0}]
    rect nsd  $tap_left [expr {$y + 8.80}] $tap_right [expr {$y + 9.30}]
    rect nsc  [expr {$tap_left + 0.2}] [expr {$y + 8.965}] [expr {$tap_right - 0.2}] [expr {$y + 9.135}]
    rect li   [expr {$tap_left + 0.12}] [expr {$y + 8.965}] [expr {$tap_right - 0.12}] [expr {$y + 9.135}]
    rect mcon [expr {$tap_left + 0.2}] [expr {$y + 8.965}] [expr {$tap_right - 0.2}] [expr {$y + 9.135}]
    rect m1   $tap_left [expr {$y + 8.90}] $tap_right [expr {$y + 9.20}]
    for {set x [expr {$x_first + 1.0}]} {$x < $tap_right} {set x [expr {$x + 10.0}]} {
        via1 $x [expr {$y + 9.05}]
    }
    rect m2   10.0 [expr {$y + 7.30}] [expr {$width - 10.0}] [expr {$y + 9.45}]
    rect via2 10.1 [expr {$y + 7.70}] 11.9 [expr {$y + 9.35}]
    rect via2 [expr {$width - 11.9}] [expr {$y + 7.70}] [expr {$width - 10.1}] [expr {$y + 9.35}]
    if {$row == 0 || $row == $rows - 1} continue
    rect m1 10.5 [expr {$y + 8.16}] [expr {$x_last + 40.9}] [expr {$y + 8.56}]

    # a track for each net, from its trunk to its farthest stub
    set nets [lsort -unique [lmap stub $stubs($row) {lindex $stub 0}]]
    if {[llength $nets] > $tracks} {
        error "row $row needs [llength $nets] tracks"
    }
    set index 0
    foreach net $nets {
        set track_y [expr {$y - $diff_y + 0.45 + 0.6 * $index}]
        lassign $trunk($net) edge trunk_at
        if {$edge eq "right"} { set trunk_at [expr {$width - $trunk_at}] }
        set ends [list $trunk_at]
        foreach stub $stubs($row) {
            lassign $stub stub_net x top
            if {$stub_net ne $net} continue
            lappend ends $x
            rect m1 [expr {$x - 0.15}] [expr {$track_y - 0.16}] [expr {$x + 0.15}] $top
            via1 $x $track_y
        }
        rect m2 [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {$track_y - 0.15}] \
                [expr {[tcl::mathfunc::max {*}$ends] + 0.2}] [expr {$track_y + 0.15}]
        via2 $trunk_at $track_y
        incr index
    }
}

# ─── Array well and substrate ring ─────────────────────────────────────────
# The ring's sides are local interconnect only, so that the in straps cross
# them; its bottom side in m1 joins both vss spines
set well_left   [expr {$x_first - 0.6}]
set well_right  [expr {$x_last + 43.4}]
set well_top    [expr {[row_y [expr {$rows - 1}]] + 9.55}]
rect nwell $well_left [expr {[row_y 0] - 0.6}] $well_right $well_top
set ring_left   [expr {$well_left - 0.9}]
set ring_right  [expr {$well_right + 0.9}]
set ring_top    [expr {$well_top + 0.9}]
foreach {x1 y1 x2 y2} [list \
        $ring_left 1.2 [expr {$ring_left + 0.41}] $ring_top \
        [expr {$ring_right - 0.41}] 1.2 $ring_right $ring_top \
        $ring_left [expr {$ring_top - 0.41}] $ring_right $ring_top \
        $ring_left 1.2 $ring_right 1.61] {
    rect psd $x1 $y1 $x2 $y2
    rect psc [expr {$x1 + 0.12}] [expr {$y1 + 0.12}] [expr {$x2 - 0.12}] [expr {$y2 - 0.12}]
    rect li  [expr {$x1 + 0.04}] [expr {$y1 + 0.12}] [expr {$x2 - 0.04}] [expr {$y2 - 0.12}]
}
rect mcon [expr {$ring_left + 0.6}] 1.32 [expr {$ring_right - 0.6}] 1.49
rect m1   2.0 1.26 [expr {$width - 2.0}] 1.55

# ─── Edges ─────────────────────────────────────────────────────────────────
# in on the left edge, out on the right; each signal spine lies under a vdd
# m3 spine that shields it from the trunks beside it
set spine_low  [expr {[row_y 1] + 8.16}]
set spine_high [expr {[row_y [expr {$rows - 2}]] + 8.56}]
set trunk_top  [expr {$pitch_y * ($rows - 1)}]
foreach {edge signal} {left in right out} {
    set mirror [expr {$edge eq "right"}]
    set gate_top 0
    foreach {group row} $gate_rows {
        lassign [dict get $groups $group] node cas group_edge n_gate p_gate p_width
        if {$group_edge ne $edge} continue
        set origin_x $gate_x
        set origin_y [expr {[row_y $row] + 1.0}]
        edge_gate $p_width $node $n_gate $p_gate
        set gate_top [expr {max($gate_top, $origin_y + 0.35)}]
    }
    set origin_x 0
    set origin_y 0
    rect m1 2.0 1.0 3.0 $gate_top
    rect m1 10.5 $spine_low 11.5 $spine_high
    rect m3 10.0 [expr {[row_y 0] + 7.6}] 12.0 [expr {[row_y [expr {$rows - 1}]] + 9.45}]
    tag $signal m1 10.5 $spine_low 11.5 [expr {$spine_low + 1.0}]
    foreach net $trunk_nets($edge) {
        set trunk_at [lindex $trunk($net) 1]
        rect m3 [expr {$trunk_at - 0.2}] $pitch_y [expr {$trunk_at + 0.2}] $trunk_top
        if {$net in $ports} {
            tag $net m3 [expr {$trunk_at - 0.2}] [expr {$trunk_top - 1.0}] \
                        [expr {$trunk_at + 0.2}] $trunk_top
        }
    }
}
set mirror 0
tag vss m1 2.0 1.0 3.0 2.0
tag vdd m3 10.0 [expr {[row_y 0] + 7.6}] 12.0 [expr {[row_y 0] + 9.45}]

# ─── Centroids ─────────────────────────────────────────────────────────────
# A slip in the table moves a centroid by less than half a pitch, so group
# sizes and point images are checked as well. The four single units sit
# half a pitch off in x and in y by design
set failed 0
set last_row    [expr {[llength $placement] - 1}]
set last_column [expr {[llength [lindex $placement 0]] - 1}]
for {set row 0} {$row <= $last_row} {incr row} {
    for {set column 0} {$column <= $last_column} {incr column} {
        set group [lindex $placement $row $column]
        set image [lindex $placement [expr {$last_row - $row}] [expr {$last_column - $column}]]
        if {[lindex [dict get $groups $group] 6] > 1 && $image ne $group} {
            puts "place $row $column holds $group, its point image $image"
            set failed 1
        }
    }
}
set centre_x [expr {([column_x 1] + [column_x [expr {$columns - 2}]]) / 2.0 + 20.445}]
set centre_y [expr {([row_y 1] + [row_y [expr {$rows - 2}]]) / 2.0 + 4.0}]
foreach group [dict keys $groups] {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    foreach {x y} $centre($group) {
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $y}]
        incr count
    }
    set dx [expr {round(($sum_x / $count - $centre_x) * 1000) / 1000.0}]
    set dy [expr {round(($sum_y / $count - $centre_y) * 1000) / 1000.0}]
    set inside [expr {abs($dx) <= $pitch_x / 2 && abs($dy) <= $pitch_y / 2}]
    if {!$inside || $count != [lindex [dict get $groups $group] 6]} { set failed 1 }
    puts [format "centroid %-3s units %3d  dx %8.3f um  dy %8.3f um  %s" $group $count \
        $dx $dy [expr {$inside ? "within half a pitch" : "OFF CENTRE"}]]
}

# ─── Output ────────────────────────────────────────────────────────────────
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "array %.2f x %.2f um, %.4f mm2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]]
if {$failed} {
    puts "the placement table breaks a group's size, symmetry or centroid"
    exit 1
}
file mkdir build/layout
gds write build/layout/mirror_array.gds
quit -noprompt

# ══════════════════════════════════════════════════════════════════════════
# ramp_cap.tcl
# MIM ramp capacitor array drawn in Magic
# ══════════════════════════════════════════════════════════════════════════

# ─── Pitches ───────────────────────────────────────────────────────────────
# Lengths in um from the lower left of the first unit's bottom plate. The
# kit's unit is 1.86 x 0.40 um more m3 than its capm, its bottom contact
# strip on the right. The extraction adds about 55 fF between the plates of
# each unit to the model's own, so the units are drawn 24.45 um square to
# give the 10.15 pF that the model alone gives eight 25 um units
set unit     24.45                      ;# capm side, as cap_mim_m3_1 W and L
set pitch_x  [expr {$unit + 3.5}]       ;# 2.0 from the bottom contact to the next capm
set pitch_y  [expr {$unit + 4.0}]       ;# 2.0 top bus between the rows, clear of the strips
set bus_low  [expr {$unit + 1.0}]
set bus_high [expr {$unit + 3.0}]
set margin    2.0   ;# top pad on the left, vss spine on the right
set ports    {top bot}

# ─── Places ────────────────────────────────────────────────────────────────
# Top row first. Every place holds one unit, whose top plate faces the bus
# between the rows
set placement {
    {C C C C}
    {C C C C}
}
set rows    [llength $placement]
set columns [llength [lindex $placement 0]]

# ─── Drawing primitives ────────────────────────────────────────────────────
units microns
snap internal
drc off
load ramp_cap -silent

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}
proc tag {name layer x1 y1 x2 y2} {
    global ports
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# ─── Units ─────────────────────────────────────────────────────────────────
# The kit's generator draws each unit with its lower left at the box
set count 0
for {set row 0} {$row < $rows} {incr row} {
    for {set column 0} {$column < $columns} {incr column} {
        if {[lindex $placement [expr {$rows - 1 - $row}] $column] ne "C"} continue
        set x [expr {$column * $pitch_x}]
        set y [expr {$row * $pitch_y}]
        box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
        magic::gencell sky130::sky130_fd_pr__cap_mim_m3_1 unit_${row}_$column \
            w $unit l $unit nx 1 ny 1
        # top plate to the bus
        set tab_low  [expr {$row == 0 ? $y + $unit - 1.0 : $bus_high - 0.5}]
        set tab_high [expr {$row == 0 ? $bus_low + 0.5 : $y + 1.0}]
        rect m4 [expr {$x + 2.0}] $tab_low [expr {$x + $unit - 1.6}] $tab_high
        incr count
    }
}
set width  [expr {($columns - 1) * $pitch_x + $unit + 1.86}]
set height [expr {($rows - 1) * $pitch_y + $unit + 0.40}]

# ─── Plates ────────────────────────────────────────────────────────────────
# Each row's bottom plates join in m3 along the row, and the rows join in a
# spine on the right, so that bot is vss and the bottom plate's capacitance
# to the substrate lands on ground and not on the ramp. No m3 lies under the
# top bus, whose overlap would add to the ramp
for {set row 0} {$row < $rows} {incr row} {
    set y [expr {$row * $pitch_y}]
    rect m3 0 $y $width [expr {$y + $unit + 0.40}]
}
rect m3 $width 0 [expr {$width + $margin}] $height
rect m4 [expr {-$margin}] $bus_low [expr {($columns - 1) * $pitch_x + $unit - 1.6}] $bus_high

# ─── Ports ─────────────────────────────────────────────────────────────────
tag top m4 [expr {-$margin}] $bus_low [expr {1.0 - $margin}] $bus_high
tag bot m3 [expr {$width + $margin - 1.0}] 0.0 [expr {$width + $margin}] 2.0

# ─── Output ────────────────────────────────────────────────────────────────
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "block ramp_cap %d units, %.2f x %.2f um, %.4f mm2" $count \
    [expr {$x2 - $x1}] [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1) / 1e6}]]
file mkdir build/layout
gds write build/layout/ramp_cap.gds
quit -noprompt

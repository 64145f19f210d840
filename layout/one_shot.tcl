# ══════════════════════════════════════════════════════════════════════════
# one_shot.tcl
# One-shot drawn in Magic from its placement table
# ══════════════════════════════════════════════════════════════════════════

# ─── Pitches ───────────────────────────────────────────────────────────────
# Lengths in um, every edge on the 5 nm grid
set cell_name    one_shot
set column_gap   0.40   ;# between the m1 ends of neighbouring devices
set end_reach    0.745  ;# diffusion end to its via, past the gate edge
set gate_reach   0.45   ;# gate contact to its via, toward the channel
set track_pitch  0.60   ;# 0.3 of m1 and 0.3 of space
set tap_gap      0.40   ;# tap strip to the nearest device
set stack_reach  4.00   ;# capacitor's via stack, left of its bottom plate
set edge         1.00   ;# port stubs left of the first device
set edge_ports   1      ;# port tracks run on to the left edge
set ports {vdd vss trig pbias rst pulse}
source [file join [file dirname [info script]] ${cell_name}_placement.tcl]

# ─── Devices ───────────────────────────────────────────────────────────────
# Each size is drawn once by the kit's generator, with no guard ring, a gate
# contact at both ends and a via on every contact; rows and taps are drawn
# here. Units must be internal while the generator draws
drc off
units internal
set generators {p sky130_fd_pr__pfet_01v8 n sky130_fd_pr__nfet_01v8}
proc entries {table} {
    lmap line [split [string trim $table] \n] { regexp -all -inline {\S+} $line }
}
array set device_cell    {}
array set capacitor_cell {}
foreach {row_name kind} {p_row p n_row n} {
    foreach fields [entries [set $row_name]] {
        lassign $fields entry name w l
        set key ${kind}_${w}_$l
        if {$entry eq "device" && ![info exists device_cell($key)]} {
            set device_cell($key) [magic::gencell_makecell \
                sky130::[dict get $generators $kind] w $w l $l nf 1 m 1 guard 0]
        } elseif {$entry eq "capacitor"} {
            set capacitor_cell($name) [magic::gencell_makecell \
                sky130::sky130_fd_pr__cap_mim_m3_1 w $w l $l]
        }
    }
}

# Half height of each drawn device, about its diffusion centre
units microns
snap internal
foreach key [array names device_cell] {
    load $device_cell($key) -silent
    select top cell
    lassign [box values] x1 y1 x2 y2
    set half_height($key) [expr {max(-$y1, $y2)}]
}
# The generator centres a capacitor's whole drawing, contact strip
# included, so its plate lies left of the cell's origin
foreach name [array names capacitor_cell] {
    load $capacitor_cell($name) -silent
    select top cell
    set plate_left($name) [lindex [box values] 0]
}
load $cell_name -silent

# ─── Drawing primitives ────────────────────────────────────────────────────
proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    paint $layer
}
# 0.32 of metal around each via1 gives the 0.085 end enclosure both ways
proc via1 {x y} {
    rect m1   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect m2   [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}
proc via3 {x y} {
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}
proc tag {name layer x1 y1 x2 y2} {
    global ports
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}
proc place {cell instance x y} {
    box values [format %.3fum $x] [format %.3fum $y] [format %.3fum $x] [format %.3fum $y]
    getcell $cell child 0 0
    identify $instance
}

# ─── Columns ───────────────────────────────────────────────────────────────
# A device's column spans its two m1 diffusion ends
proc column_half {l} {
    global end_reach
    expr {$l / 2.0 + $end_reach + 0.15}
}
set capacitors {}
foreach {row_name kind} {p_row p n_row n} {
    set x 0.0
    set tallest($kind) 0.0
    set columns($kind) {}
    foreach fields [entries [set $row_name]] {
        lassign $fields entry name w l left gate right
        switch -- $entry {
            gap {
                set x [expr {$x + $name}]
            }
            capacitor {
                lappend capacitors [list $name $w $l $left [expr {$x + $stack_reach + 0.2 + $w / 2.0}]]
                set x [expr {$x + $stack_reach + $w + 1.86 + $column_gap}]
            }
            device {
                set half [column_half $l]
                set centre [expr {$x + $half}]
                lappend columns($kind) [list $name $w $l $left $gate $right $centre]
                set x [expr {$centre + $half + $column_gap}]
                set tallest($kind) [expr {max($tallest($kind), $half_height(${kind}_${w}_$l))}]
            }
            default { error "unknown entry $entry in $row_name" }
        }
    }
    set row_end($kind) [expr {$x - $column_gap}]
}

# ─── Heights ───────────────────────────────────────────────────────────────
# vss rail and p tap at the bottom, then the n row, the channel, the p row,
# and the n tap with the vdd rail at the top
set track_count [llength $tracks]
set n_centre    [expr {1.0 + $tap_gap + $tallest(n)}]
set n_reach     [expr {$n_centre + $tallest(n) + $gate_reach}]
set track_top   [expr {$n_reach + 0.6 + ($track_count - 1) * $track_pitch}]
set p_centre    [expr {$track_top + 0.6 + $gate_reach + $tallest(p)}]
set tap_bottom  [expr {$p_centre + $tallest(p) + $tap_gap}]
set height      [expr {$tap_bottom + 1.0}]
set index 0
foreach track $tracks {
    foreach net $track {
        set track_y($net) [expr {$track_top - $index * $track_pitch}]
    }
    incr index
}

# ─── Device terminals ──────────────────────────────────────────────────────
# Diffusion ends on a rail reach it in m1; every other terminal gets a via
# and an m2 stub to its track
set stubs {}
proc terminal {kind net x y} {
    global track_y stubs height
    if {$net eq "vdd" || $net eq "vss"} {
        if {($net eq "vdd") != ($kind eq "p")} {
            error "a $kind device end on $net has no rail on its side"
        }
        set rail [expr {$net eq "vdd" ? $height - 0.5 : 0.5}]
        rect m1 [expr {$x - 0.15}] [expr {min($y, $rail) - 0.15}] \
                [expr {$x + 0.15}] [expr {max($y, $rail) + 0.15}]
        return
    }
    if {![info exists track_y($net)]} { error "net $net has no track" }
    via1 $x $y
    via1 $x $track_y($net)
    lappend stubs [list $net $x [expr {min($y, $track_y($net))}] [expr {max($y, $track_y($net))}]]
}
foreach kind {p n} {
    set centre_y [set ${kind}_centre]
    set toward   [expr {$kind eq "p" ? -1 : 1}]
    foreach column $columns($kind) {
        lassign $column name w l left gate right x
        place $device_cell(${kind}_${w}_$l) $name $x $centre_y
        foreach side {-1 1} net [list $left $right] {
            set inner [expr {$x + $side * ($l / 2.0 + 0.03)}]
            set outer [expr {$x + $side * ($l / 2.0 + $end_reach + 0.15)}]
            rect m1 [expr {min($inner, $outer)}] [expr {$centre_y - 0.15}] \
                    [expr {max($inner, $outer)}] [expr {$centre_y + 0.15}]
            terminal $kind $net [expr {$x + $side * ($l / 2.0 + $end_reach)}] $centre_y
        }
        # Both gate pads are widened outward to the m1 area rule; the one
        # toward the channel runs on to its via
        set pad_offset [expr {$half_height(${kind}_${w}_$l) - 0.165}]
        foreach side {-1 1} {
            set inner [expr {$centre_y + $side * ($pad_offset - 0.11)}]
            set outer [expr {$centre_y + $side * ($pad_offset + 0.25)}]
            rect m1 [expr {$x - 0.15}] [expr {min($inner, $outer)}] \
                    [expr {$x + 0.15}] [expr {max($inner, $outer)}]
        }
        set via_y [expr {$centre_y + $toward * ($pad_offset + $gate_reach)}]
        rect m1 [expr {$x - 0.15}] [expr {min($centre_y + $toward * $pad_offset, $via_y)}] \
                [expr {$x + 0.15}] [expr {max($centre_y + $toward * $pad_offset, $via_y)}]
        terminal $kind $gate $x $via_y
    }
}

# ─── Capacitors ────────────────────────────────────────────────────────────
# Each stands in its column on its own track. The top plate leaves in m4
# over the left edge of the bottom plate and steps down to the track 1.2 um
# clear of the bottom plate; the bottom plate drops in m3 to the vss rail
foreach capacitor $capacitors {
    lassign $capacitor name w l top x
    set half_w [expr {$w / 2.0}]
    set y $track_y($top)
    place $capacitor_cell($name) $name [expr {$x - $plate_left($name) - 0.2 - $half_w}] $y
    rect m4 [expr {$x - $half_w - 2.4}] [expr {$y - 0.2}] [expr {$x - $half_w + 0.5}] [expr {$y + 0.2}]
    via3 [expr {$x - $half_w - 2.2}] $y
    rect m3 [expr {$x - $half_w - 3.0}] [expr {$y - 0.2}] [expr {$x - $half_w - 2.0}] [expr {$y + 0.2}]
    via2 [expr {$x - $half_w - 2.8}] $y
    rect m2 [expr {$x - $half_w - 3.6}] [expr {$y - 0.15}] [expr {$x - $half_w - 2.6}] [expr {$y + 0.15}]
    via1 [expr {$x - $half_w - 3.4}] $y
    lappend stubs [list $top [expr {$x - $half_w - 3.4}] $y $y]
    lappend stubs [list $top [expr {$x - $half_w - 2.8}] $y $y]
    set drop_x [expr {$x + $half_w + 0.4}]
    rect m3 [expr {$drop_x - 0.3}] 0.2 [expr {$drop_x + 0.3}] [expr {$y - $l / 2.0}]
    via2 $drop_x 0.5
    rect m2 [expr {$drop_x - 0.2}] 0.3 [expr {$drop_x + 0.7}] 0.7
    via1 [expr {$drop_x + 0.5}] 0.5
}

# ─── Tracks ────────────────────────────────────────────────────────────────
# Each track runs between its farthest stubs, a port's on to the left edge
# where so set, and a port is labelled at its track's left end
foreach track $tracks {
    set spans {}
    foreach net $track {
        set ends {}
        foreach stub $stubs {
            if {[lindex $stub 0] eq $net} { lappend ends [lindex $stub 1] }
        }
        if {[llength $ends] == 0} { error "track $net has no stub" }
        set low  [expr {[tcl::mathfunc::min {*}$ends] - 0.2}]
        set high [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]
        if {$edge_ports && $net in $ports} { set low [expr {-$edge}] }
        foreach span $spans {
            if {$low < [lindex $span 1] + 0.3 && $high > [lindex $span 0] - 0.3} {
                error "nets on the track of $net overlap"
            }
        }
        lappend spans [list $low $high]
        set y $track_y($net)
        rect m1 $low [expr {$y - 0.15}] $high [expr {$y + 0.15}]
        if {$net in $ports} {
            tag $net m1 $low [expr {$y - 0.15}] [expr {$low + 0.5}] [expr {$y + 0.15}]
        }
    }
}

# ─── Stubs ─────────────────────────────────────────────────────────────────
# Stubs of different nets must keep the m2 space between their via pads
foreach stub $stubs {
    lassign $stub net x y1 y2
    rect m2 [expr {$x - 0.15}] [expr {$y1 - 0.15}] [expr {$x + 0.15}] [expr {$y2 + 0.15}]
}
set clashes 0
foreach a $stubs {
    foreach b $stubs {
        lassign $a net_a x_a low_a high_a
        lassign $b net_b x_b low_b high_b
        if {[string compare $net_a $net_b] >= 0} continue
        if {abs($x_a - $x_b) < 0.46 && $low_a < $high_b + 0.46 && $low_b < $high_a + 0.46} {
            puts [format "stubs of %s and %s meet at x %.2f" $net_a $net_b $x_a]
            incr clashes
        }
    }
}

# ─── Wells, taps and rails ─────────────────────────────────────────────────
set left  [expr {-$edge}]
set right [expr {max($row_end(p), $row_end(n)) + $edge}]
proc tap_strip {diffusion contact y} {
    global left right
    rect $diffusion [expr {$left + 0.3}] [expr {$y - 0.25}] [expr {$right - 0.3}] [expr {$y + 0.25}]
    rect $contact   [expr {$left + 0.5}] [expr {$y - 0.085}] [expr {$right - 0.5}] [expr {$y + 0.085}]
    rect li         [expr {$left + 0.42}] [expr {$y - 0.085}] [expr {$right - 0.42}] [expr {$y + 0.085}]
    rect mcon       [expr {$left + 0.5}] [expr {$y - 0.085}] [expr {$right - 0.5}] [expr {$y + 0.085}]
}
tap_strip psd psc 0.5
tap_strip nsd nsc [expr {$height - 0.5}]
rect m1 $left 0.0 $right 1.0
rect m1 $left [expr {$height - 1.0}] $right $height
rect nwell $left [expr {$p_centre - $tallest(p) - 0.2}] $right [expr {$height + 0.2}]
tag vss m1 $left 0.0 [expr {$left + 0.5}] 1.0
tag vdd m1 $left [expr {$height - 1.0}] [expr {$left + 0.5}] $height

# ─── Output ────────────────────────────────────────────────────────────────
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "block %s %.2f x %.2f um, %.1f um2" $cell_name [expr {$x2 - $x1}] \
    [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
if {$clashes} {
    puts "the placement table puts stubs of different nets together"
    exit 1
}
file mkdir build/layout
gds write build/layout/$cell_name.gds
quit -noprompt

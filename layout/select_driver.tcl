# ══════════════════════════════════════════════════════════════════════════
# select_driver.tcl
# Select driver drawn in Magic from its placement table
# ══════════════════════════════════════════════════════════════════════════

# ─── Pitches ───────────────────────────────────────────────────────────────
# Lengths in um, every edge on the 5 nm grid
set cell_name    select_driver
set column_gap   0.40   ;# between the m1 ends of neighbouring devices
set end_reach    0.745  ;# diffusion end to its via, past the gate edge
set gate_reach   0.45   ;# gate contact to its via, toward the channel
set track_pitch  0.60   ;# 0.3 of m1 and 0.3 of space
set tap_gap      0.40   ;# tap strip to the nearest device
set edge         1.00   ;# port stubs left of the first device
set edge_ports   0      ;# each port is labelled on its own slice
set ports {vdd vss seli[4] seli[3] seli[2] seli[1] seli[0]
    selo[6] selo[5] selo[4] selo[3] selo[2] selo[1] selo[0] tm
    seli_out[4] seli_out[3] seli_out[2] seli_out[1] seli_out[0]
    seli_out_n[4] seli_out_n[3] seli_out_n[2] seli_out_n[1] seli_out_n[0]
    selo_out[6] selo_out[5] selo_out[4] selo_out[3] selo_out[2] selo_out[1] selo_out[0]
    selo_out_n[6] selo_out_n[5] selo_out_n[4] selo_out_n[3] selo_out_n[2] selo_out_n[1]
    selo_out_n[0] tm_out tm_out_n vcas casi_out[4] casi_out[3] casi_out[2] casi_out[1]
    casi_out[0] caso_out[6] caso_out[5] caso_out[4] caso_out[3] caso_out[2] caso_out[1]
    caso_out[0]}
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
array set device_cell {}
foreach {row_name kind} {p_row p n_row n} {
    foreach fields [entries [set $row_name]] {
        lassign $fields entry name w l
        set key ${kind}_${w}_$l
        if {$entry eq "device" && ![info exists device_cell($key)]} {
            set device_cell($key) [magic::gencell_makecell \
                sky130::[dict get $generators $kind] w $w l $l nf 1 m 1 guard 0]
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

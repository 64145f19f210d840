# ══════════════════════════════════════════════════════════════════════════
# reset_switch.tcl
# Ramp reset switch and leakage balance drawn in Magic
# ══════════════════════════════════════════════════════════════════════════

# ─── Places ────────────────────────────────────────────────────────────────
# Device centres in um. The balance pfet's well ends 1.0 from the reset
# nfet's substrate ring
#          name      kind  w    l    x     y
set devices {
    MBALANCE  pfet  1.0  0.5  0.00  0.00
    MRESET    nfet  2.0  1.0  3.71  0.00
}
set ports {vdd vss ramp rst}

# ─── Drawing primitives ────────────────────────────────────────────────────
units microns
snap internal
drc off
load reset_switch -silent

proc set_box {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}
proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}
proc cut {layer x y half} {
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}
proc tag {name layer x1 y1 x2 y2} {
    global ports
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# ─── Devices ───────────────────────────────────────────────────────────────
# The kit's mos generator draws a device about its centre, inside a tap
# ring whose local interconnect runs on the device's boundary. Each device
# notes its terminal places from that centre: the diffusion columns at
# l/2 + 0.145 each side, the gate contacts' m1 above and below, and the ring
proc device {name kind w l x y} {
    global place
    set_box $x $y $x $y
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf 1 m 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move to [format %.3fum [expr {$x - ($x2 - $x1) / 2.0}]] \
            [format %.3fum [expr {$y - ($y2 - $y1) / 2.0}]]
    set gate_gap [expr {$kind eq "pfet" ? 0.32 : 0.275}]
    set ring_gap [expr {$kind eq "pfet" ? 0.83 : 0.785}]
    dict set place($name) left   [expr {$x - $l / 2.0 - 0.145}]
    dict set place($name) right  [expr {$x + $l / 2.0 + 0.145}]
    dict set place($name) bottom [expr {$y - $w / 2.0}]
    dict set place($name) top    [expr {$y + $w / 2.0}]
    dict set place($name) gate_x [expr {$l / 2.0 - 0.02}]
    dict set place($name) gate_y [expr {$w / 2.0 + $gate_gap}]
    dict set place($name) ring_x [expr {$l / 2.0 + 0.715}]
    dict set place($name) ring_y [expr {$w / 2.0 + $ring_gap}]
    dict set place($name) x $x
    dict set place($name) y $y
}
foreach {name kind w l x y} $devices {
    device $name $kind $w $l $x $y
}
proc at {name key} {
    global place
    dict get $place($name) $key
}

# ─── Ramp ──────────────────────────────────────────────────────────────────
# One m2 strap takes the reset drain and both diffusions of the balance
# pfet, which are tied so that its p+ junctions only leak into the ramp.
# Each via gets an m1 pad, since the kit's 0.23 column is narrower than it
set strap_y 0.0
foreach {name side} {MBALANCE left MBALANCE right MRESET left} {
    set x [at $name $side]
    rect m1 [expr {$x - 0.13}] [expr {$strap_y - 0.3}] [expr {$x + 0.13}] [expr {$strap_y + 0.3}]
    cut via1 $x $strap_y 0.13
}
rect m2 -2.0 [expr {$strap_y - 0.15}] [expr {[at MRESET left] + 0.2}] [expr {$strap_y + 0.15}]
tag ramp m2 -2.0 [expr {$strap_y - 0.15}] -1.5 [expr {$strap_y + 0.15}]

# ─── Reset gate ────────────────────────────────────────────────────────────
set gate_x  [at MRESET x]
set gate_lo [expr {[at MRESET y] - [at MRESET gate_y]}]
set pad_y   [expr {[at MRESET y] - [at MRESET ring_y] - 1.0}]
rect m1 [expr {$gate_x - [at MRESET gate_x]}] [expr {$pad_y - 0.5}] \
        [expr {$gate_x + [at MRESET gate_x]}] [expr {$gate_lo + 0.115}]
tag rst m1 [expr {$gate_x - 0.25}] [expr {$pad_y - 0.5}] [expr {$gate_x + 0.25}] $pad_y

# ─── Ground ────────────────────────────────────────────────────────────────
# Reset source to the right side of its substrate ring
set ring_right [expr {[at MRESET x] + [at MRESET ring_x]}]
set vss_right  [expr {$ring_right + 1.0}]
rect m1 [expr {[at MRESET right] - 0.115}] -0.15 $vss_right 0.15
cut mcon $ring_right 0.0 0.085
tag vss m1 [expr {$vss_right - 0.5}] -0.15 $vss_right 0.15

# ─── Supply ────────────────────────────────────────────────────────────────
# Balance gate to the top side of its well ring, held off
set gate_x  [at MBALANCE x]
set gate_hi [expr {[at MBALANCE y] + [at MBALANCE gate_y]}]
set ring_hi [expr {[at MBALANCE y] + [at MBALANCE ring_y]}]
set pad_y   [expr {$ring_hi + 1.0}]
rect m1 [expr {$gate_x - [at MBALANCE gate_x]}] [expr {$gate_hi - 0.115}] \
        [expr {$gate_x + [at MBALANCE gate_x]}] [expr {$pad_y + 0.5}]
cut mcon $gate_x $ring_hi 0.085
tag vdd m1 [expr {$gate_x - 0.2}] $pad_y [expr {$gate_x + 0.2}] [expr {$pad_y + 0.5}]

# ─── Output ────────────────────────────────────────────────────────────────
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "block reset_switch %.2f x %.2f um, %.1f um2" [expr {$x2 - $x1}] \
    [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
file mkdir build/layout
gds write build/layout/reset_switch.gds
quit -noprompt

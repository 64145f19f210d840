# ══════════════════════════════════════════════════════════════════════════
# bias.tcl
# Bias diode and cascode level drawn in Magic
# ══════════════════════════════════════════════════════════════════════════

# ─── Places ────────────────────────────────────────────────────────────────
# Device centres in um, gate length along x. The bias diode, the cascode
# diode and its copy share one vertical axis with the same orientation,
# and the nfet mirror is a mirror-image pair about that axis. Each device
# stays whole, so no pair shares a centroid: the kit's pfet model is binned
# by width, and two 1 um halves of the 2/8 diode put pbias 44 mV above the
# whole device's level at tt and 5 nA in a scratch run, a change that LVS
# passes once it merges the halves
#          name      kind  w     l     x      y      left   right  gate
set devices {
    MNDIODE   nfet   1.0   8.0  -5.47   0.00  nbias  vss    nbias
    MNSINK    nfet   1.0   8.0   5.47   0.00  vss    vcas   nbias
    MCOPY     pfet   1.0  20.0   0.00   3.50  vdd    nbias  pbias
    MVCAS     pfet   1.0  20.0   0.00   6.50  vdd    vcas   vcas
    MDIODE    pfet   2.0   8.0   0.00  10.00  vdd    ibias  ibias
    MFILTER   pfet   5.0   5.0   0.00  15.00  vdd    vdd    pbias
    MVDECAP   pfet  20.0  20.0   0.00  29.50  vdd    vdd    vcas
}
# metal strap, ends at 0.6425 below and above its centre
set strap {RJOIN 6.50 9.70 ibias pbias}
set pairs {MDIODE MVCAS  MCOPY MVCAS  MNDIODE MNSINK}

# ─── Tracks ────────────────────────────────────────────────────────────────
# m3 trunk of each net right of the devices. The well tap runs up both
# sides and across the top, so that no p diffusion lies 15 um or more from
# it, and its m1 spines take the pfet sources. A substrate tap strip lies
# under the nfets
array set trunk {nbias 12.0  vcas 12.8  pbias 13.6  ibias 14.4}
array set spine {left -12.0  right 11.3}
set tap_y      -1.695
set top_y      40.5
set well_left  -12.6
set well_right  11.7
set well_low     2.0   ;# 1.5 above the nfet diffusion
set well_high   40.9
set ports {vdd vss ibias pbias vcas}

# ─── Drawing primitives ────────────────────────────────────────────────────
units microns
snap internal
drc off
load bias -silent

proc set_box {x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
}
proc rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}
proc tag {name layer x1 y1 x2 y2} {
    global ports
    set_box $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}
# A tap's contacts keep clear of its ends by clear, where another tap joins
proc tap {diffusion contact x1 y1 x2 y2 {clear 0}} {
    rect $diffusion $x1 $y1 $x2 $y2
    set a [expr {$x1 + 0.12}]
    set b [expr {$y1 + 0.12}]
    set c [expr {$x2 - 0.12}]
    set d [expr {$y2 - 0.12}]
    if {$x2 - $x1 < $y2 - $y1} {
        rect li [expr {$a - 0.04}] $b [expr {$c + 0.04}] $d
        set b [expr {$b + $clear}]
        set d [expr {$d - $clear}]
    } else {
        rect li $a [expr {$b - 0.04}] $c [expr {$d + 0.04}]
        set a [expr {$a + $clear}]
        set c [expr {$c - $clear}]
    }
    rect $contact $a $b $c $d
    rect mcon $a $b $c $d
    rect m1 [expr {$x1 + 0.055}] [expr {$y1 + 0.055}] [expr {$x2 - 0.055}] [expr {$y2 - 0.055}]
}
proc via1 {x y} {
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}
proc via2 {x y} {
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# A via on a kit column or gate contact gets an m1 pad, since the kit's
# 0.23 metal is narrower than the via, and an m2 pad of 0.085 around its cut
proc column_via {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.3}] [expr {$x + 0.13}] [expr {$y + 0.3}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
}
proc gate_via {x y} {
    rect m1 [expr {$x - 0.3}] [expr {$y - 0.13}] [expr {$x + 0.3}] [expr {$y + 0.13}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    via1 $x $y
}

# m2 stub from a via to its net's trunk
array set stubs {}
proc stub {net x y} {
    global trunk stubs
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$trunk($net) + 0.2}] [expr {$y + 0.16}]
    via2 $trunk($net) $y
    lappend stubs($net) $y
}

# ─── Devices ───────────────────────────────────────────────────────────────
# The kit's generator draws a device about its own origin, which is placed
# on the table's centre. Without a guard ring its diffusion columns lie at
# l/2 + 0.145 each side and its gate contacts' m1 at w/2 + 0.32 (pfet) or
# w/2 + 0.275 (nfet) above and below
proc device {name kind w l x y} {
    box values 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__${kind}_01v8 $name w $w l $l nf 1 m 1 guard 0
    set cell [instance list celldef $name]
    select cell $name
    delete
    select cell [getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
    identify $name
    lassign [box values] x1 y1 x2 y2
    if {abs(($x1 + $x2) / 2.0 - $x) > 0.001 || abs(($y1 + $y2) / 2.0 - $y) > 0.001} {
        puts "$name is drawn off its place"
        exit 1
    }
}
foreach {name kind w l x y left right gate} $devices {
    device $name $kind $w $l $x $y
    set column [expr {$l / 2.0 + 0.145}]
    set gate_y [expr {$y + $w / 2.0 + ($kind eq "pfet" ? 0.32 : 0.275)}]
    set gate_x [expr {$x + $l / 2.0 - 0.6}]
    foreach side {left right} net [list $left $right] sign {-1 1} {
        set column_x [expr {$x + $sign * $column}]
        if {$net eq $gate} {
            # diode: column to the end of the upper gate contact
            set inner [expr {$x + $sign * ($l / 2.0 - 0.3)}]
            set outer [expr {$x + $sign * ($column + 0.115)}]
            rect m1 [expr {min($inner, $outer)}] [expr {$y + $w / 2.0 - 0.3}] \
                    [expr {max($inner, $outer)}] [expr {$gate_y + 0.115}]
        } elseif {$net eq "vdd"} {
            set spine_x $spine($side)
            rect m1 [expr {min($spine_x, $column_x) - 0.115}] [expr {$y - 0.15}] \
                    [expr {max($spine_x, $column_x) + 0.115}] [expr {$y + 0.15}]
        } elseif {$net eq "vss"} {
            column_via $column_x $y
            rect m2 [expr {$column_x - 0.16}] [expr {$tap_y - 0.16}] [expr {$column_x + 0.16}] [expr {$y + 0.16}]
            via1 $column_x $tap_y
        } else {
            column_via $column_x $y
            stub $net $column_x $y
        }
    }
    gate_via $gate_x $gate_y
    stub $gate $gate_x $gate_y
    set centre($name) [list $x $y]
}

# ─── Strap ─────────────────────────────────────────────────────────────────
lassign $strap name x y low high
box values 0 0 0 0
magic::gencell sky130::sky130_fd_pr__res_generic_m1 $name w 1 l 1
set cell [instance list celldef $name]
select cell $name
delete
select cell [getcell $cell child 0 0 parent [format %.3fum $x] [format %.3fum $y]]
identify $name
foreach net [list $low $high] end {-0.6425 0.6425} {
    via1 $x [expr {$y + $end}]
    stub $net $x [expr {$y + $end}]
}

# ─── Trunks ────────────────────────────────────────────────────────────────
foreach net [array names trunk] {
    set low  [expr {[tcl::mathfunc::min {*}$stubs($net)] - 0.3}]
    set high [expr {[tcl::mathfunc::max {*}$stubs($net)] + 0.3}]
    set x $trunk($net)
    rect m3 [expr {$x - 0.2}] $low [expr {$x + 0.2}] $high
    if {$net in $ports} {
        tag $net m3 [expr {$x - 0.2}] [expr {$high - 1.0}] [expr {$x + 0.2}] $high
    }
}

# ─── Well and taps ─────────────────────────────────────────────────────────
rect nwell $well_left $well_low $well_right $well_high
set spine_low [expr {$well_low + 0.6}]
foreach side {left right} {
    set x $spine($side)
    tap nsd nsc [expr {$x - 0.205}] $spine_low [expr {$x + 0.205}] [expr {$top_y + 0.205}] 0.5
}
tap nsd nsc $spine(left) [expr {$top_y - 0.205}] $spine(right) [expr {$top_y + 0.205}] 0.5
tag vdd m1 [expr {$spine(left) - 0.15}] [expr {$top_y - 1.5}] [expr {$spine(left) + 0.15}] [expr {$top_y - 0.5}]

tap psd psc -10.5 [expr {$tap_y - 0.205}] 10.5 [expr {$tap_y + 0.205}]
tag vss m1 -10.4 [expr {$tap_y - 0.15}] -9.4 [expr {$tap_y + 0.15}]

# ─── Centroids ─────────────────────────────────────────────────────────────
foreach {name kind w l x y left right gate} $devices {
    puts [format "centroid %-8s x %8.3f um  y %8.3f um" $name $x $y]
}
foreach {first second} $pairs {
    lassign $centre($first) x1 y1
    lassign $centre($second) x2 y2
    puts [format "centroid %s against %s  dx %7.3f um  dy %7.3f um" $second $first \
        [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}

# ─── Output ────────────────────────────────────────────────────────────────
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "block bias %.2f x %.2f um, %.1f um2" [expr {$x2 - $x1}] \
    [expr {$y2 - $y1}] [expr {($x2 - $x1) * ($y2 - $y1)}]]
file mkdir build/layout
gds write build/layout/bias.gds
quit -noprompt

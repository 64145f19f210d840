# ══════════════════════════════════════════════════════════════════════════
# comparator.tcl
# Two-stage comparator drawn in Magic
# ══════════════════════════════════════════════════════════════════════════

# ─── Device kinds ──────────────────────────────────────────────────────────
# One generator call each; the fingers of a kind share their diffusion
#           generator                 w     l     fingers
set kinds {
    tail    {sky130_fd_pr__pfet_01v8  2.00  8.00  4}
    half    {sky130_fd_pr__pfet_01v8  2.00  2.00  1}
    sink    {sky130_fd_pr__nfet_01v8  0.42  0.50  12}
    sense_n {sky130_fd_pr__nfet_01v8  0.42  0.50  2}
    source  {sky130_fd_pr__pfet_01v8  2.00  8.00  2}
    bias    {sky130_fd_pr__pfet_01v8  2.00  8.00  2}
    pull_n  {sky130_fd_pr__nfet_01v8  0.42  0.50  1}
    pull_p  {sky130_fd_pr__pfet_01v8  0.42  0.50  1}
    out_n   {sky130_fd_pr__nfet_01v8  0.42  0.15  1}
    out_p   {sky130_fd_pr__pfet_01v8  0.84  0.15  1}
}

# ─── Placement ─────────────────────────────────────────────────────────────
# Rows from the bottom, each with the net of its well and its devices. A
# device is its name, kind, the side of its gate contacts, its left
# diffusion edge, the gate net of each finger and the net of each contact
# from the left.
#
# The sink strip holds MLEFT 0 and 1, MMIRROR 0 and 1, MLEFT 2 and 3,
# MMIRROR 2, MLOAD and MGAIN 0 to 3, so each pair of fingers that shares a
# drain belongs to one node. A femtofarad on second costs the delay about
# 0.4 us and one on sense about 0.15 us. So MSOURCE's drain stands right
# above a drain of MGAIN, MSENSEN turns its gates up to meet them, and
# second, out and most of sense each run on one track between the two
# middle rows.
#
# The input pair reads dummy, P, N, N, P, dummy, so both sides share one
# centroid. Every dummy terminal sits on tail, the pair's well, so netgen
# drops the dummies as shorted.
set rows {
    tail {vdd {
        {MTAIL    tail    down  -4.30  {pbias pbias pbias pbias}
                                       {vdd tail vdd tail vdd}}
    }}
    pair {tail {
        {dummy    half    down  -4.00  {tail}  {tail tail}}
        {MINP     half    down  -0.92  {inp}   {left tail}}
        {MINN     half    down   2.16  {inn}   {first tail}}
        {MINN     half    down   5.24  {inn}   {first tail}}
        {MINP     half    down   8.32  {inp}   {left tail}}
        {dummy    half    down  11.40  {tail}  {tail tail}}
    }}
    sink {{} {
        {sink     sink    down  -0.40  {left left left left left left left
                                        first first first first first}
                                       {vss left vss first vss left vss
                                        first vss second vss second vss}}
        {MSENSEN  sense_n up     9.65  {second second}  {vss sense vss}}
        {MBUFN    pull_n  up    17.37  {sense}   {buffer vss}}
        {MOUTN    out_n   down  36.32  {buffer}  {out vss}}
    }}
    source {vdd {
        {MSOURCE  source  up     0.00  {pbias pbias}  {vdd second vdd}}
        {MBUFP    pull_p  down  17.37  {sense}   {buffer vdd}}
        {MSENSEP  bias    up    18.95  {pbias pbias}  {vdd sense vdd}}
        {MOUTP    out_p   up    36.32  {buffer}  {out vdd}}
    }}
}

# ─── Rails ─────────────────────────────────────────────────────────────────
# A tap at the far side of the tracks that a row sends one way
#           row     way   net   tap
set rails {
            tail    up    vdd   n
            pair    down  tail  n
            sink    down  vss   p
            source  up    vdd   n
}

# ─── Straps ────────────────────────────────────────────────────────────────
# An m3 strap joins a net's levels across rows. Nets take their places in
# this order, sensitive nodes first. Sense's strap stands just past
# second's track so that the two share one line; supplies, bias and tail
# keep to the edges and to the pair's dummy end
set strap_order {sense buffer first left vss tail pbias vdd}
set strap_fixed {sense 12.20  vss -0.50  tail -3.70  pbias -4.80  vdd 38.50}
set ports {vdd vss inp inn pbias out}

# ─── Pitches ───────────────────────────────────────────────────────────────
# Lengths in um, every edge on the 5 nm grid
set track_pitch  0.46   ;# m2 track of 0.30 and its space
set track_end    0.60   ;# between two tracks in one line
set strap_pitch  1.00   ;# m3 strap of 0.40, its space and a margin
set row_space    0.45   ;# device edge to the nearest track centre
set rail_space   0.70   ;# rail centre to the nearest track centre
set group_space  0.90   ;# between two rows' tracks in one channel
set well_space   1.00   ;# more where a well edge lies between, n tap to p tap
set wells_space  2.20   ;# more between two wells, for the 1.27 rule

# ─── Drawing primitives ────────────────────────────────────────────────────
drc off
snap internal
units microns

proc rect {layer x1 y1 x2 y2} {
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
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
    box values {*}[lmap value [list $x1 $y1 $x2 $y2] {format %.3fum $value}]
    label $name c $layer
    port make [expr {[lsearch -exact $ports $name] + 1}]
}

# ─── Device cells ──────────────────────────────────────────────────────────
# The kit's generator draws each kind once for each gate side, centred on
# its own origin, in a cell of its own. It reads the box in internal units
array set shape {}
foreach {row spec} $rows {
    foreach device [lindex $spec 1] {
        lassign $device name kind side
        set cell comparator_${kind}_$side
        if {[info exists shape($cell)]} continue
        lassign [dict get $kinds $kind] generator w l fingers
        load $cell -silent
        units internal
        sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] \
            [list w $w l $l nf $fingers guard 0 \
                  topc [expr {$side eq "up"}] botc [expr {$side eq "down"}]]]
        units microns
        box values -40um -40um 40um 40um
        select area pdiff,pdc,pfet,ndiff,ndc,nfet
        set diff [select bbox]
        box values -40um -40um 40um 40um
        select area pc
        set contact [select bbox]
        select clear
        set shape($cell) [list {*}$diff {*}$contact $l]
    }
}
load comparator -silent

# ─── Stubs ─────────────────────────────────────────────────────────────────
# Each terminal leaves its device as a stub: net, x, row, way, and the
# height where it leaves, from the row's diffusion bottom
set stubs   {}
set centres {}
set row_names {}
foreach {row spec} $rows {
    lappend row_names $row
    set low  0.0
    set high 0.0
    set cells($row) {}
    foreach device [lindex $spec 1] {
        lassign $device name kind side left gates contacts
        set cell comparator_${kind}_$side
        lassign $shape($cell) x1 y1 x2 y2 gx1 gy1 gx2 gy2 l
        lappend cells($row) [list $cell [expr {$left - $x1}] $y1]
        set finger [expr {$l + 0.29}]
        set index 0
        foreach net $contacts {
            set x [expr {$left + 0.145 + $index * $finger}]
            if {$side eq "up"} { lappend stubs [list $net $x $row down 0.0] } \
            else               { lappend stubs [list $net $x $row up [expr {$y2 - $y1}]] }
            incr index
        }
        set index 0
        foreach net $gates {
            set x [expr {$left + 0.145 + ($index + 0.5) * $finger}]
            if {$side eq "up"} { set from [expr {$gy2 + 0.03 - $y1}] } \
            else               { set from [expr {$gy1 - 0.03 - $y1}] }
            lappend stubs [list $net $x $row $side $from]
            if {$name in {MINP MINN}} {
                lappend centres $name $x [expr {($y2 - $y1) / 2.0}]
            }
            set low  [expr {min($low, $from)}]
            set high [expr {max($high, $from)}]
            incr index
        }
        set high [expr {max($high, $y2 - $y1)}]
    }
    set reach_low($row)  $low
    set reach_high($row) $high
}

# ─── Levels ────────────────────────────────────────────────────────────────
# Channel c lies under row c. Its lower group holds what the row below
# sends up, its upper group what the row above sends down, each with its
# rail farthest out. In a channel without rails a net that both rows send
# there takes one shared track, nearest the row below. A level is a
# channel and a part: shared, lower, rail below, rail above, upper
set index 0
foreach row $row_names {
    set channel($row,down) $index
    set channel($row,up)   [expr {$index + 1}]
    incr index
}
set channels [expr {[llength $row_names] + 1}]
array set rail_of {}
foreach {row way net tap} $rails {
    set part [expr {$way eq "up" ? "rail_low" : "rail_high"}]
    set rail_of($channel($row,$way),$part) [list $net $tap]
    set has_rail($channel($row,$way)) 1
}
array set sends {}
foreach stub $stubs {
    lassign $stub net x row way
    set c $channel($row,$way)
    set part [expr {$way eq "up" ? "lower" : "upper"}]
    set sends($net,$c,$part) 1
}
proc level_of {net row way} {
    global channel rail_of sends has_rail
    set c $channel($row,$way)
    set part [expr {$way eq "up" ? "lower" : "upper"}]
    set rail [expr {$way eq "up" ? "rail_low" : "rail_high"}]
    if {[info exists rail_of($c,$rail)] && [lindex $rail_of($c,$rail) 0] eq $net} {
        return [list $c $rail]
    }
    if {![info exists has_rail($c)] && [info exists sends($net,$c,lower)]
                                    && [info exists sends($net,$c,upper)]} {
        return [list $c shared]
    }
    return [list $c $part]
}
set part_order {shared lower rail_low rail_high upper}
proc order_of {level} {
    global part_order
    lassign $level c part
    expr {$c * 5 + [lsearch -exact $part_order $part]}
}
array set net_levels {}
array set net_x {}
array set reach {}
foreach stub $stubs {
    lassign $stub net x row way
    set level [level_of $net $row $way]
    lappend net_levels($net) $level
    lappend net_x($net) $x
    if {![string match rail* [lindex $level 1]]} { lappend reach($net,[join $level ,]) $x }
}

# ─── Strap places ──────────────────────────────────────────────────────────
# A net on more than one level gets one strap, at its fixed place or at
# the middle of its stubs, moved clear of every strap across the same levels
array set strap {}
foreach net [concat $strap_order [lsort [array names net_levels]]] {
    if {[info exists strap($net)]} continue
    set spread [lsort -unique $net_levels($net)]
    if {[llength $spread] < 2} continue
    set orders [lmap level $spread {order_of $level}]
    set low  [tcl::mathfunc::min {*}$orders]
    set high [tcl::mathfunc::max {*}$orders]
    if {[dict exists $strap_fixed $net]} {
        set want [dict get $strap_fixed $net]
    } else {
        set sorted [lsort -real $net_x($net)]
        set want [lindex $sorted [expr {[llength $sorted] / 2}]]
    }
    set clear 0
    foreach step {0 1 -1 2 -2 3 -3 4 -4 5 -5 6 -6 7 -7 8 -8} {
        set x [expr {round(($want + 0.5 * $step) * 200) / 200.0}]
        set clear 1
        foreach other [array names strap] {
            lassign $strap($other) other_x other_low other_high
            if {$other_high < $low || $other_low > $high} continue
            if {abs($other_x - $x) < $strap_pitch} { set clear 0 }
        }
        if {$clear} break
    }
    if {!$clear} { error "no place for the strap of $net" }
    set strap($net) [list $x $low $high]
}

# ─── Track lines ───────────────────────────────────────────────────────────
# A track spans its stubs and its strap. Tracks that do not overlap share
# a line. Nets of the strap order come first, so that the sensitive ones
# lie nearest their rows; line 0 lies nearest the row that the group serves
array set spans {}
foreach key [array names reach] {
    lassign [split $key ,] net c part
    set ends $reach($key)
    if {[info exists strap($net)]} { lappend ends [lindex $strap($net) 0] }
    set rank [lsearch -exact $strap_order $net]
    if {$rank < 0} { set rank [llength $strap_order] }
    lappend spans($c,$part) [list $net $rank \
        [expr {[tcl::mathfunc::min {*}$ends] - 0.2}] [expr {[tcl::mathfunc::max {*}$ends] + 0.2}]]
}
array set lines {}
array set line_count {}
foreach key [array names spans] {
    set filled {}
    foreach span [lsort -integer -index 1 [lsort -real -index 2 $spans($key)]] {
        lassign $span net rank x1 x2
        set line 0
        while {$line < [llength $filled]} {
            set free 1
            foreach taken [lindex $filled $line] {
                lassign $taken t1 t2
                if {$x1 < $t2 + $track_end && $x2 > $t1 - $track_end} { set free 0 }
            }
            if {$free} break
            incr line
        }
        if {$line == [llength $filled]} { lappend filled {} }
        lset filled $line [concat [lindex $filled $line] [list [list $x1 $x2]]]
        lappend lines($key) [list $net $line $x1 $x2]
    }
    set line_count($key) [llength $filled]
}
proc count {c part} {
    global line_count
    expr {[info exists line_count($c,$part)] ? $line_count($c,$part) : 0}
}

# ─── Heights ───────────────────────────────────────────────────────────────
# Each channel from the bottom, then the row above it on one diffusion
# bottom. Between the two groups of a channel with rails the space grows
# where a well edge lies between them
proc row_well {index} {
    global rows row_names
    if {$index < 0 || $index >= [llength $row_names]} { return none }
    lindex [dict get $rows [lindex $row_names $index]] 0
}
array set line_y {}
array set rail_y {}
set y 0.0
for {set c 0} {$c < $channels} {incr c} {
    set below [row_well [expr {$c - 1}]]
    set above [row_well $c]
    set y [expr {$y + $row_space}]
    set start $y

    # shared lines nearest the row below, then the lower group and its rail
    set last {}
    foreach part {shared lower} {
        for {set line 0} {$line < [count $c $part]} {incr line} {
            set line_y($c,$part,$line) $y
            set last $y
            set y [expr {$y + $track_pitch}]
        }
    }
    if {[info exists rail_of($c,rail_low)]} {
        set y [expr {$last eq {} ? $y : $last + $rail_space}]
        set rail_y($c,rail_low) $y
        set last $y
        set y [expr {$y + $rail_space}]
    }

    # the space between the two groups, and the well edge in it
    set lower_end [expr {$last eq {} ? $start : $last}]
    if {[info exists has_rail($c)] && $below ne "none" && $above ne "none"} {
        if {$below eq $above} {
            set extra 0
        } elseif {$below ne {} && $above ne {}} {
            set extra $wells_space
        } else {
            set extra $well_space
        }
        set y [expr {$lower_end + $group_space + $extra}]
        set low_top($c)     [expr {$lower_end + 0.45}]
        set high_bottom($c) [expr {$y - 0.45}]
    } else {
        if {$below ne "none" && $above ne "none" && $below ne {} && $above ne {}
            && $below ne $above} {
            error "channel $c joins two wells without the space between them"
        }
        # stubs ending on lines either side keep the m1 space
        set y [expr {$y + max(0.0, 0.54 - $track_pitch)}]
        set low_top($c)     [expr {$y - 0.3}]
        set high_bottom($c) [expr {$y - 0.3}]
    }

    # upper group, its rail first, then its lines from the farthest
    if {[info exists rail_of($c,rail_high)]} {
        set rail_y($c,rail_high) $y
        set last $y
        set y [expr {$y + $rail_space}]
    }
    for {set line [expr {[count $c upper] - 1}]} {$line >= 0} {incr line -1} {
        set line_y($c,upper,$line) $y
        set last $y
        set y [expr {$y + $track_pitch}]
    }
    set channel_top($c) [expr {$last eq {} ? $start : $last}]
    set y $channel_top($c)

    # the row above
    if {$c == [llength $row_names]} break
    set row [lindex $row_names $c]
    set bottom [expr {$y + $row_space - $reach_low($row)}]
    set diff_bottom($row) $bottom
    foreach item $cells($row) {
        lassign $item cell origin_x y1
        box values 0 0 0 0
        getcell $cell child 0 0 parent ${origin_x}um [format %.3fum [expr {$bottom - $y1}]]
    }
    set y [expr {$bottom + $reach_high($row)}]
}
set block_top [expr {$channel_top([expr {$channels - 1}]) + 0.6}]

# ─── Block edges ───────────────────────────────────────────────────────────
set xs {}
foreach stub $stubs { lappend xs [lindex $stub 1] }
foreach net [array names strap] { lappend xs [lindex $strap($net) 0] }
set x_left  [expr {[tcl::mathfunc::min {*}$xs] - 0.8}]
set x_right [expr {[tcl::mathfunc::max {*}$xs] + 0.8}]

# ─── Wells ─────────────────────────────────────────────────────────────────
# A row's well runs from its edge in the channel below to its edge in the
# channel above
set index 0
foreach row $row_names {
    set well [row_well $index]
    set low  [expr {$index == 0 ? 0.0 : $high_bottom($index)}]
    incr index
    set high [expr {$index == [llength $row_names] ? $block_top : $low_top($index)}]
    if {$well eq {}} continue
    rect nwell [expr {$x_left - 0.3}] $low [expr {$x_right + 0.3}] $high
}

# ─── Rails ─────────────────────────────────────────────────────────────────
array set level_y {}
foreach key [array names rail_y] {
    lassign [split $key ,] c part
    lassign $rail_of($key) net tap
    set y $rail_y($key)
    if {$tap eq "n"} { lassign {nsd nsc} diffusion contact } \
    else             { lassign {psd psc} diffusion contact }
    rect $diffusion $x_left [expr {$y - 0.25}] $x_right [expr {$y + 0.25}]
    rect $contact   [expr {$x_left + 0.2}] [expr {$y - 0.085}] [expr {$x_right - 0.2}] [expr {$y + 0.085}]
    rect li         [expr {$x_left + 0.12}] [expr {$y - 0.085}] [expr {$x_right - 0.12}] [expr {$y + 0.085}]
    rect mcon       [expr {$x_left + 0.2}] [expr {$y - 0.085}] [expr {$x_right - 0.2}] [expr {$y + 0.085}]
    rect m1         $x_left [expr {$y - 0.15}] $x_right [expr {$y + 0.15}]
    set level_y($net,$c,$part) $y
    set extent($net,$c,$part) [list $x_left $x_right]
}

# ─── Tracks ────────────────────────────────────────────────────────────────
foreach key [array names lines] {
    lassign [split $key ,] c part
    foreach track $lines($key) {
        lassign $track net line x1 x2
        set y $line_y($c,$part,$line)
        rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
        set level_y($net,$c,$part) $y
        set extent($net,$c,$part) [list $x1 $x2]
    }
}

# ─── Stubs ─────────────────────────────────────────────────────────────────
# m1 from the device to the level of its net, with a via where that level
# is a track
foreach stub $stubs {
    lassign $stub net x row way from
    set level [level_of $net $row $way]
    set start [expr {$diff_bottom($row) + $from}]
    set end   $level_y($net,[join $level ,])
    if {$way eq "down"} {
        rect m1 [expr {$x - 0.13}] [expr {$end - 0.2}] [expr {$x + 0.13}] [expr {$start + 0.1}]
    } else {
        rect m1 [expr {$x - 0.13}] [expr {$start - 0.1}] [expr {$x + 0.13}] [expr {$end + 0.2}]
    }
    if {![string match rail* [lindex $level 1]]} { via1 $x $end }
}

# ─── Stub crossings ────────────────────────────────────────────────────────
# Where stubs from both rows meet in one channel, two nets must not come
# within 0.42 um of each other over a common height
set crossings 0
foreach lower_stub $stubs {
    lassign $lower_stub net_a x_a row_a way_a from_a
    if {$way_a ne "up"} continue
    set level_a [level_of $net_a $row_a $way_a]
    set top_a [expr {$level_y($net_a,[join $level_a ,]) + 0.2}]
    foreach upper_stub $stubs {
        lassign $upper_stub net_b x_b row_b way_b from_b
        if {$way_b ne "down" || $net_b eq $net_a} continue
        set level_b [level_of $net_b $row_b $way_b]
        if {[lindex $level_b 0] != [lindex $level_a 0]} continue
        if {abs($x_a - $x_b) >= 0.42} continue
        if {$level_y($net_b,[join $level_b ,]) - 0.2 < $top_a + 0.14} {
            puts "stubs of $net_a and $net_b cross at x $x_a"
            set crossings 1
        }
    }
}
if {$crossings} { error "the placement crosses stubs" }

# ─── Straps ────────────────────────────────────────────────────────────────
# A rail meets its strap through a via1 set beside the via2
foreach net [array names strap] {
    set x [lindex $strap($net) 0]
    set heights {}
    foreach key [array names level_y -glob "$net,*"] {
        set y $level_y($key)
        lappend heights $y
        via2 $x $y
        if {[string match *rail* $key]} {
            via1 [expr {$x - 0.45}] $y
            rect m2 [expr {$x - 0.65}] [expr {$y - 0.15}] [expr {$x + 0.2}] [expr {$y + 0.15}]
        }
    }
    rect m3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$heights] - 0.2}] \
            [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$heights] + 0.2}]
}

# ─── Ports ─────────────────────────────────────────────────────────────────
# Each port is labelled at the left end of its lowest level
foreach net $ports {
    set keys [lsort -real -index 0 [lmap key [array names level_y -glob "$net,*"] {
        list $level_y($key) $key
    }]]
    lassign [lindex $keys 0] y key
    set x1 [lindex $extent($key) 0]
    set layer [expr {[string match *rail* $key] ? "m1" : "m2"}]
    tag $net $layer $x1 [expr {$y - 0.15}] [expr {$x1 + 0.3}] [expr {$y + 0.15}]
}

# ─── Centroids ─────────────────────────────────────────────────────────────
# The two sides of the input pair must share one centroid to the grid
set failed 0
foreach side {MINP MINN} {
    set count 0
    set sum_x 0.0
    set sum_y 0.0
    foreach {name x y} $centres {
        if {$name ne $side} continue
        set sum_x [expr {$sum_x + $x}]
        set sum_y [expr {$sum_y + $diff_bottom(pair) + $y}]
        incr count
    }
    set centroid($side) [list [expr {$sum_x / $count}] [expr {$sum_y / $count}]]
    puts [format "centroid %s halves %d  x %8.3f um  y %8.3f um" $side $count {*}$centroid($side)]
}
lassign $centroid(MINP) p_x p_y
lassign $centroid(MINN) n_x n_y
if {abs($p_x - $n_x) > 0.0025 || abs($p_y - $n_y) > 0.0025} {
    puts "the input pair's centroids differ"
    set failed 1
}

# ─── Output ────────────────────────────────────────────────────────────────
select top cell
lassign [box values] x1 y1 x2 y2
puts [format "block %.2f x %.2f um, %.1f um2" [expr {$x2 - $x1}] [expr {$y2 - $y1}] \
    [expr {($x2 - $x1) * ($y2 - $y1)}]]
if {$failed} { exit 1 }
file mkdir build/layout
gds write build/layout/comparator.gds
quit -noprompt

# ══════════════════════════════════════════════════════════════════════════
# select_driver_placement.tcl
# Device places and tracks of the select driver
# ══════════════════════════════════════════════════════════════════════════

# ─── Slices ────────────────────────────────────────────────────────────────
# One slice a group: two inverters give the select and its complement, and
# a third drives the group's cas line between vdd and vcas. The test-mode
# slice has the two inverters only. Nets are named in the slice by role
#   select   true         complement     cas
set slices {
    seli[0]  seli_out[0]  seli_out_n[0]  casi_out[0]
    seli[1]  seli_out[1]  seli_out_n[1]  casi_out[1]
    seli[2]  seli_out[2]  seli_out_n[2]  casi_out[2]
    seli[3]  seli_out[3]  seli_out_n[3]  casi_out[3]
    seli[4]  seli_out[4]  seli_out_n[4]  casi_out[4]
    selo[0]  selo_out[0]  selo_out_n[0]  caso_out[0]
    selo[1]  selo_out[1]  selo_out_n[1]  caso_out[1]
    selo[2]  selo_out[2]  selo_out_n[2]  caso_out[2]
    selo[3]  selo_out[3]  selo_out_n[3]  caso_out[3]
    selo[4]  selo_out[4]  selo_out_n[4]  caso_out[4]
    selo[5]  selo_out[5]  selo_out_n[5]  caso_out[5]
    selo[6]  selo_out[6]  selo_out_n[6]  caso_out[6]
    tm       tm_out       tm_out_n       -
}

# ─── Slice rows ────────────────────────────────────────────────────────────
# Each n device stands under the p device of its role. The cas n device is
# 1 um shorter than its p device, and a gap keeps the next slice aligned
#   entry      name      w     l    left     gate         right
set p_slice {
    device     1P        0.42  2    vdd      select       complement
    device     2P        0.42  2    vdd      complement   true
    device     CASP      0.42  2    vdd      true         cas
}
set n_slice {
    device     1N        0.42  2    vss      select       complement
    device     2N        0.42  2    vss      complement   true
    device     CASN      1     1    vcas     true         cas
    gap        1.0
}

# ─── Rows ──────────────────────────────────────────────────────────────────
# Slices side by side, with the roles' nets put in. Schematic names such as
# MSELI1P[0] become the instance names
set p_row ""
set n_row ""
foreach {select true complement cas} $slices {
    regexp {^([a-z]+)(\[\d+\])?$} $select -> stem bit
    set roles [list select $select true $true complement $complement cas $cas]
    foreach {row slice} {p_row p_slice n_row n_slice} {
        foreach fields [lmap line [split [string trim [set $slice]] \n] {regexp -all -inline {\S+} $line}] {
            lassign $fields entry name w l left gate right
            if {$entry eq "gap"} {
                append $row "gap $name\n"
                continue
            }
            if {$cas eq "-" && [string match CAS* $name]} continue
            set nets [lmap net [list $left $gate $right] {
                expr {[dict exists $roles $net] ? [dict get $roles $net] : $net}
            }]
            append $row "device M[string toupper $stem]$name$bit $w $l [join $nets]\n"
        }
    }
}

# ─── Tracks ────────────────────────────────────────────────────────────────
# Each slice's nets keep to the slice, so one track serves a role in all of
# them; vcas runs the whole row
set tracks [list \
    [lmap {select true complement cas} $slices {if {$cas eq "-"} continue; set cas}] \
    [lmap {select true complement cas} $slices {set true}] \
    [lmap {select true complement cas} $slices {set complement}] \
    [lmap {select true complement cas} $slices {set select}] \
    {vcas}]

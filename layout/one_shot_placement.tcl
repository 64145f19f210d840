# ══════════════════════════════════════════════════════════════════════════
# one_shot_placement.tcl
# Device places and tracks of the one-shot
# ══════════════════════════════════════════════════════════════════════════

# ─── Rows ──────────────────────────────────────────────────────────────────
# Left to right. A device gives its diffusion ends and gate as drawn, left
# end first; a gap leaves space in um; a capacitor takes a column of the
# row and stands on the track of its top plate, bottom plate on vss
#   entry      name              w     l     left               gate         right
set p_row {
    device     MPSETA            0.84  0.5   vdd                trig         armed_stack
    device     MPSETB            0.84  0.5   armed_stack        fire         armed
    device     MPRESETB          0.84  0.5   fire               armed        fire_stack
    device     MPRESETA          0.84  0.5   fire_stack         done         vdd
    device     MPFIRE            0.84  0.5   vdd                fire         fire_n
    device     MPRST             1.0   0.15  rst                fire_n       vdd
    device     MPPULSE           0.42  0.15  vdd                fire_n       pulse
    device     MSTARVEWIDTH[1]   2     8     vdd                pbias        width_ramp_source
    device     MSTARVEWIDTH[0]   2     8     width_ramp_source  pbias        vdd
    device     MPWIDTH           0.42  0.5   width_ramp_source  fire_n       width_ramp
    device     MPWIDTHDET        0.42  4     width_n            width_ramp   vdd
    capacitor  XCWIDTH           3     3     width_ramp
    device     MPWIDTHBUF        0.84  0.5   vdd                width_n      width_end
    device     MSTARVEGAP        2     8     vdd                pbias        gap_ramp_source
    device     MPGAP             0.42  0.5   gap_ramp_source    width_end    gap_ramp
    device     MPGAPDET          0.42  4     vdd                gap_ramp     done
    capacitor  XCGAP             3     3     gap_ramp
}
set n_row {
    device     MNSETA            0.42  0.5   vss                trig         armed
    device     MNSETB            0.42  0.5   armed              fire         vss
    device     MNRESETB          0.42  0.5   vss                armed        fire
    device     MNRESETA          0.42  0.5   fire               done         vss
    device     MNFIRE            0.42  0.5   vss                fire         fire_n
    device     MNRST             0.5   0.15  rst                fire_n       vss
    device     MNPULSE           0.42  0.15  vss                fire_n       pulse
    gap        20.38
    device     MNWIDTH           0.42  0.5   vss                fire_n       width_ramp
    device     MNWIDTHDET        0.42  4     width_n            width_ramp   vss
    gap        9.26
    device     MNWIDTHBUF        0.42  0.5   vss                width_n      width_end
    gap        10.19
    device     MNGAP             0.42  0.5   vss                width_end    gap_ramp
    device     MNGAPDET          0.42  4     vss                gap_ramp     done
}

# ─── Tracks ────────────────────────────────────────────────────────────────
# Channel tracks from the p row down; nets on one track must not overlap.
# The empty track keeps the ramps away from the switching nets above them
set tracks {
    {pbias}
    {armed_stack fire_stack width_ramp_source gap_ramp_source}
    {armed}
    {fire}
    {done}
    {fire_n}
    {trig width_end}
    {rst width_n}
    {}
    {pulse width_ramp gap_ramp}
}

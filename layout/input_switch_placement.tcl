# ══════════════════════════════════════════════════════════════════════════
# input_switch_placement.tcl
# Device places and tracks of the input switch
# ══════════════════════════════════════════════════════════════════════════

# ─── Rows ──────────────────────────────────────────────────────────────────
# Left to right. A device gives its diffusion ends and gate as drawn, left
# end first; a gap leaves space in um. Every device keeps both diffusions
# of its own, since the leakage of the 0.52 p ends on in, pd and mid
# balances that of the 0.42 n ends only as the schematic counts them
#   entry      name     w     l     left    gate    right
set p_row {
    device     MRT      8     20    vdd     park    rmid
    device     MRB      8     20    rmid    park    park
    device     MPDP     0.52  4     pd      tm      in
    device     MTIP     0.52  4     in      tm_n    mid
    device     MTOP     0.52  4     mid     tm_n    itest
    device     MHOLDP   0.52  4     mid     tm      park
    device     MPARKP   0.52  4     park    tm_n    pd
}
# The n row stands 1.37 um right of the p devices above it, so that its
# stubs fall between theirs
set n_row {
    gap        45.75
    device     MPDN     0.42  4     pd      tm_n    in
    device     MTIN     0.42  4     in      tm      mid
    device     MTON     0.42  4     mid     tm      itest
    device     MHOLDN   0.42  4     mid     tm_n    park
    device     MPARKN   0.42  4     park    tm      pd
}

# ─── Tracks ────────────────────────────────────────────────────────────────
# Channel tracks from the p row down; nets on one track must not overlap
set tracks {
    {rmid}
    {park}
    {tm}
    {tm_n}
    {itest}
    {mid}
    {pd}
    {in}
}

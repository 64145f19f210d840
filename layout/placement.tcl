# ══════════════════════════════════════════════════════════════════════════
# placement.tcl
# Unit places of the mirror array
# ══════════════════════════════════════════════════════════════════════════

# ─── Groups ────────────────────────────────────────────────────────────────
# ID and OD are the always-on units, Ig and Og the input and output groups
#           node  cas      side   n gate     p gate     p width  units
set groups {
    ID  {igd  vcas     left   vdd        vss         0.52    1}
    I0  {ig0  casi[0]  left   seli[0]    seli_n[0]   0.52    1}
    I1  {ig1  casi[1]  left   seli[1]    seli_n[1]   0.52    2}
    I2  {ig2  casi[2]  left   seli[2]    seli_n[2]   0.52    4}
    I3  {ig3  casi[3]  left   seli[3]    seli_n[3]   0.52    8}
    I4  {ig4  casi[4]  left   seli[4]    seli_n[4]   0.52   16}
    OD  {ogd  vcas     right  vdd        vss         0.42    1}
    O0  {og0  caso[0]  right  selo[0]    selo_n[0]   0.60    1}
    O1  {og1  caso[1]  right  selo[1]    selo_n[1]   0.60    2}
    O2  {og2  caso[2]  right  selo[2]    selo_n[2]   0.60    4}
    O3  {og3  caso[3]  right  selo[3]    selo_n[3]   0.60    8}
    O4  {og4  caso[4]  right  selo[4]    selo_n[4]   0.60   16}
    O5  {og5  caso[5]  right  selo[5]    selo_n[5]   0.60   32}
    O6  {og6  caso[6]  right  selo[6]    selo_n[6]   0.60   64}
}

# ─── Places ────────────────────────────────────────────────────────────────
# Top row first, inside the ring of dummies. Each place pairs with its point
# image about the centre, and small groups sit nearest the centre
set placement {
    {O6 O6 O6 O6 O6 O6 O6 O6}
    {O6 O6 O6 O6 O6 O6 O6 O6}
    {O6 O6 O6 O5 O5 O6 O6 O6}
    {O6 O6 O5 O5 O5 O5 O6 O6}
    {O6 O5 O4 I4 I4 O4 O5 O6}
    {O6 O5 I4 O3 O3 I4 O5 O6}
    {O6 O4 I4 I3 I3 I4 O4 O6}
    {O5 O4 O3 I2 O1 O3 O4 O5}
    {O5 O4 I3 I1 I2 I3 O4 O5}
    {O5 I4 O2 ID O0 O2 I4 O5}
    {O5 I4 O2 I0 OD O2 I4 O5}
    {O5 O4 I3 I2 I1 I3 O4 O5}
    {O5 O4 O3 O1 I2 O3 O4 O5}
    {O6 O4 I4 I3 I3 I4 O4 O6}
    {O6 O5 I4 O3 O3 I4 O5 O6}
    {O6 O5 O4 I4 I4 O4 O5 O6}
    {O6 O6 O5 O5 O5 O5 O6 O6}
    {O6 O6 O6 O5 O5 O6 O6 O6}
    {O6 O6 O6 O6 O6 O6 O6 O6}
    {O6 O6 O6 O6 O6 O6 O6 O6}
}

# ─── Edge gates ────────────────────────────────────────────────────────────
# Row of each group's series gate, counted from the bottom dummy row
set gate_rows {
    ID 8   I0 9   I1 10  I2 11  I3 12  I4 13
    OD 7   O0 8   O1 9   O2 10  O3 11  O4 12  O5 13  O6 14
}

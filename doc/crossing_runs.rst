.. ═════════════════════════════════════════════════════════════════════════
.. crossing_runs.rst
.. Block benches at the corner crossings
.. ═════════════════════════════════════════════════════════════════════════

Corner crossings
================

The sign-off corners pair slow devices with the cold end and the low
supply, and fast devices with the hot end and the high supply. Each block's
shortest bench was also run once, outside CI, at the crossings that the
specification's ranges allow. The corners are defined in
``benches/crossings.toml``, which includes the sign-off configuration and
adds three corners, and ``make crossings`` runs every bench of this
document. mirror_array is simulated from its Magic extraction and every
other cell from the schematic netlists of ``make cells``.

1. Corners
----------

The table below gives the four corners of these runs.

=========  =======  ======  =====  ===========  =============================
Corner     Devices  Supply  Temp   Res and cap  Crossing
=========  =======  ======  =====  ===========  =============================
ss_cold    ss       1.62 V  0 C    high         slow and cold, a sign-off corner
ff_lowv    ff       1.62 V  70 C   low          fast and hot at the low supply
ss_lowrc   ss       1.62 V  0 C    low          slow devices, low passives
ff_highrc  ff       1.98 V  70 C   high         fast devices, high passives
=========  =======  ======  =====  ===========  =============================

2. Results
----------

The runs were ``signoff sim benches/crossings.toml BENCH --corner
ss_cold,ff_lowv,ss_lowrc,ff_highrc``, with ``--samples 0 --at
code=0,7,12`` for the ratio bench and ``--at code=0,12`` for the leakage
bench. The supply bench takes its own supply
points (1.62, 1.8 and 1.98 V) and its row's temperatures (0 and 70 C) at
each corner. The table below gives the block figures.

=============================  =========  =========  =========  =========
Figure                         ss_cold    ff_lowv    ss_lowrc   ff_highrc
=============================  =========  =========  =========  =========
ratio error, k = 0, %          +0.010     +0.005     +0.010     +0.019
ratio error, k = 7, %          +0.009     +0.013     +0.009     +0.021
ratio error, k = 12, %         +0.009     +0.013     +0.009     +0.021
supply gain, worst, %          0.0070     0.0071     0.0070     0.0070
tau at 16 pA, k = 0, ms        230.8      277.3      230.8      277.2
tau at 1.6 nA, k = 7, ms       6.23       6.29       6.23       6.29
leakage into in, k = 0, fA     -0.4       +4.8       -0.2       +1.2
leakage into in, k = 12, fA    +2.8       +14.1      +2.6       +8.6
ramp leakage mean, k = 0, fA   +9         +89        +9         +92
ramp leakage mean, k = 12, fA  -34        +377       -34        +537
testmode error, %              +0.0001    +0.0002    +0.0080    +0.0001
comparator offset, mV          0.225      0.165      0.225      0.155
comparator delay, us           5.28       5.50       5.28       5.58
one-shot pulse, us             2.14       1.70       1.73       2.69
reset time, us                 7.60       7.07       6.82       8.41
reset residue, mV              -0.75      -1.01      -0.94      -1.05
=============================  =========  =========  =========  =========

Every block works at every crossing, and every figure that a row of the
configuration judges stays within that row's limit. The one-shot's pulse
follows the passives, from 1.70 us with low passives to 2.69 us with fast
devices and high passives, inside the 1.5 to 3 us window of the dead-time
budget (ALC architecture plan, section 4). The reset time is longest at
ff_highrc (8.41 us against 10 us), where the widest pulse meets the
comparator's longest delay. No block was mended and no case was added as a
row. The leakage into ``in`` is largest at ff_lowv (14.1 fA at k = 12), above
the 8.6 fA of ff_highrc at the same temperature, and stays within the 40 fA
of the own row. The cause of the difference was not traced.

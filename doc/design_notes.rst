.. ═════════════════════════════════════════════════════════════════════════
.. design_notes.rst
.. Design failures, their causes and fixes
.. ═════════════════════════════════════════════════════════════════════════

Design notes
============

Each note below records a failure found while building the ALC, what it
cost, its cause and its fix. Notes of the block runs are kept beside their
results in the mirror, reset and ranging run documents.

1. Simulator tolerances hid 5 pA at the mirror input
----------------------------------------------------

The first ratio run (``signoff sim signoff/alc.toml ratio --corner tt``,
30 samples a code) gave a mean error of +22.3% at k = 0 and +3.2% at
k = 3, with a sigma below 0.8% everywhere. The error grew as the input
current fell, as if 5 to 8 pA left ``in``. Nothing in the circuit drew it:
ngspice's default gmin of 1e-12 S sits across every junction, and its
default abstol of 1 pA lets a 23 pA branch settle to within 4%. With
``gmin=1e-15 abstol=1e-16`` in the configuration's ``[spice]`` options the
nominal error at k = 0 fell to +2.0%, and ``gmin=1e-18 abstol=1e-17`` moved
it by less than 0.1% more. Every bench runs with the tighter options.

2. Trapezoidal steps across the reset edge left the ramp below ground
---------------------------------------------------------------------

With the tighter tolerances the power bench at tt measured a period of
2376 us at 1.6 nA and k = 6, where 10.15 pF and 0.5 V at 3.2 nA give about
1640 us. The ramp fell to -0.24 V when ``rst`` fell and charged from there.
A 0.1 us step limit or gear integration each removed the step, so the error
was trapezoidal integration of the fast reset edge with steps of up to
2 us. The configuration sets ``method=gear``. The power bench then gave
1637.3 us and 37.19 nW.

3. Unknown band of the logic bridge doubled the clock
-----------------------------------------------------

The first chip run moved k from 7 to 6 after 89 clocks rather than 128,
and kept lowering k. The bridge into d_cosim had separate low and high
thresholds, so each clock edge passed through an unknown state, and the
Verilog saw the rise from 0 to unknown and from unknown to 1 as two rising
edges. Both thresholds now sit at half the supply.

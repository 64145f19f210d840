.. ═════════════════════════════════════════════════════════════════════════
.. reading_runs.rst
.. Reading error at ss_cold, 70 C, 1.98 V: cause and fix
.. ═════════════════════════════════════════════════════════════════════════

Reading error runs
==================

The reading bench trims each of k = 0, 7 and 12 in test mode at 27 C and
1.8 V with 3 nA out, then times one normal-mode ramp at 2 nA and at 4 nA out
at the row's supply and temperature. The figure is the worst of the six
errors. At ss_cold, 70 C and 1.98 V the row missed its 2% limit. The cause
was gate-induced drain leakage (GIDL) of the p gates of the unused output
groups, which sit at vdd over the ramp. The output group p gates were
widened from 0.42 um to 0.6 um, which removed it, and the row now reads
1.50% there.

Unless a section says otherwise, the figures come from
``signoff sim signoff/alc.toml reading --corner ss_cold --samples 0`` on the
schematic netlists of ``make cells``. The scratch operating points of
section 2 are the reading deck's core and fixture with the ramp held by a
voltage source at 0.25 V, run with ``ngspice -b`` on the same model header
and options (gmin 1e-15, abstol 1e-16) but without the ``.spiceinit`` that
``signoff sim`` writes. Section 4 shows that the reset loop is sensitive to
that difference, and the static figures of section 2 are not.

1. Starting point
-----------------

The table gives the six errors (%) of the original cells at ss_cold, 70 C
and 1.98 V, with ``--at vdd=1.98 --at temp=70``.

====  =========  =========
k     2 nA end   4 nA end
====  =========  =========
0     +1.41      +0.96
7     +2.09      +1.14
12    +2.16      +1.22
====  =========  =========

At k = 7 and 12 the error is higher at 2 nA than at 4 nA by about 0.94
points, which points to an extra current into the ramp of a few tens of pA
at the row's conditions that was absent at the trim. At k = 0 the difference
is 0.45 points.

2. Current into the ramp
------------------------

The core was held at k = 7 with the ramp at 0.25 V, and the current that the
holding source takes from the ramp was read at 2 nA and 4 nA out. The ss
model set was used at each condition. The table gives that current (pA),
with the cells as they were and with single devices taken out of a scratch
copy.

==========================  ===========  ===========  ============  ============
Variant                     27 C 1.8 V   27 C 1.98 V  70 C 1.8 V    70 C 1.98 V
==========================  ===========  ===========  ============  ============
as drawn, 2 nA              2005.2       2027.1       2017.1        2040.5
as drawn, 4 nA              4004.2       4027.2       4017.8        4053.8
output group gates out, 2   2001.7       2015.2       2013.7        2028.6
output group gates out, 4   4000.7       4015.3       4014.4        4041.9
==========================  ===========  ===========  ============  ============

The seven output group transmission gates, all off at k = 7 and 12, add the
same current at both ends, 3.4 pA at 1.8 V and 11.9 pA at 1.98 V, at 27 C
and at 70 C alike. Taking out the reset switch's n device or its balance
device moved the 70 C, 1.98 V figure by under 1 pA. Moving the source side
of each output p gate onto ``out`` as well doubled the current (2039.0 pA at
27 C, 1.98 V, 2 nA), so it enters through the gate's drain junction region
and not through its channel. A current that is strongly set by the supply
and hardly by temperature, on a p device whose gate is at vdd and whose
drain is near 0 V, is GIDL.

A single pfet_01v8 of L = 4 um was then held with its n-well at 1.98 V and
both diffusions at 0.25 V, once with its gate at 1.98 V and once with its
gate at 0.25 V, which leaves the junction alone. The table gives the current
into one diffusion (fA). The width of 0.42 um falls in the kit's
narrow-width model bin, whose GIDL is large and largest at ss. At 0.6 um the
gate adds little to the junction.

===================  =======  =======  =======  =======  =======  =======
Device               ss 0 C   ss 70 C  tt 0 C   tt 70 C  ff 0 C   ff 70 C
===================  =======  =======  =======  =======  =======  =======
0.42 um, gate high   1702     1767     323      389      75       141
0.6 um, gate high    6.4      84       9.6      87       13.9     91
0.42 um, junction    1.7      67       1.7      67       1.7      67
0.6 um, junction     1.7      79       1.7      79       1.7      79
===================  =======  =======  =======  =======  =======  =======

At ss, 1.8 V and 27 C the 0.42 um device gives 490 fA, so the seven gates
give 3.4 pA at the trim and 11.9 pA at 1.98 V, 0.60% of 2 nA against 0.11%
of 3 nA. That is most of the excess at the 2 nA end. The leakage bench runs
at ff_hot, where the same gate gives 141 fA, which is why it found under
0.5 pA into ``ramp`` at 0.25 V. At k = 0 every output group is on, so no
output p gate has vdd on its gate, and the k = 0 figures do not move. The
input group p gates (0.52 um) lie in the same bin, but ``in`` never falls
below about 0.6 V. Held at 0.6 V with its gate at 1.98 V, the same device
gave 2.3 fA more than its junction alone at ss and 70 C.

The rest of the static excess, about 27 pA at 2 nA and 41 pA at 4 nA at
70 C and 1.98 V with the output gates taken out, scales with the current
more than the leakage does. About half of it comes with the supply (13 pA
and 15 pA at 27 C, 1.98 V), where the output units' drains are held near
0.94 V by their unit switches while the input drain follows ``in``. The
other half comes with temperature (12 pA and 14 pA at 70 C, 1.8 V).
These were not changed here. The output conductance part is over its 0.2%
share in the accuracy budget of the ALC architecture plan, section 4.

3. Attempt 1: wider output group p gates
----------------------------------------

The seven output group p gates (MO0P to MO6P) were widened from 0.42 um to
0.6 um at L = 4 um. The n gates and the always-on group are unchanged. In
the on state the p gate passes no current worth counting, because the ramp
stays under 0.5 V, so the switch still conducts through its n gate. The
p+ junction into ``out`` grows from 67 fA to 79 fA a gate at 70 C, 84 fA
over the seven gates, well inside the 2 pA net leakage allowed into
``ramp``.

The table gives the errors (%) after the change at the four row conditions
of ss_cold.

===================  ======  ======  ======  ======  ======  ======  =====
Condition            k0 2    k0 4    k7 2    k7 4    k12 2   k12 4   worst
===================  ======  ======  ======  ======  ======  ======  =====
70 C, 1.98 V         +1.41   +0.99   +1.47   +0.87   +1.50   +0.94   1.50
70 C, 1.62 V         +0.03   -0.33   +0.13   -0.08   +0.19   -0.08   0.33
0 C, 1.98 V          +0.68   +0.17   +0.32   -0.12   +0.32   -0.12   0.68
0 C, 1.62 V          -1.10   -1.53   +0.06   -0.09   +0.09   -4.24   4.24
===================  ======  ======  ======  ======  ======  ======  =====

The 70 C, 1.98 V condition now meets the 2% limit with 0.5 points to spare,
and the difference between the two ends at k = 7 and 12 has fallen from
about 0.94 to about 0.57 points. The 0 C, 1.62 V condition is
section 4. At tt, 70 C and 1.98 V (``--corner tt --at vdd=1.98 --at
temp=70``) the worst error is now 1.53% at k = 12 and 2 nA, against 1.70%
from the same command before the change.

4. Extra pulses at ss_cold, 0 C, 1.62 V
---------------------------------------

The 4.24% at 0 C and 1.62 V does not come from the mirror current. The bench takes
the period between the last two pulses of each normal-mode run. In that
run the k = 12, 4 nA period was 1520.9 us against 1457.6 us at k = 7,
although an operating point with the ramp held at 0.05, 0.25 and 0.45 V
gives the same current at k = 7 and 12 (within 0.01%), before and after the
change. Only ``pulse`` is saved, so the cause of the late pulse was not
traced.

The same condition was then run alone with
``signoff sim signoff/alc.toml reading --corner ss_cold --samples 0 --at
vdd=1.62 --at temp=0``, whose deck differs only in writing the temperature
as 0.0. This time k = 12 at 4 nA read -0.13%, but k = 7 at 2 nA read
+157264%. The one-shot fired a second pulse 16 ns after the first ended, so
the last period was 1.85 us. The deck of that run, run by hand with
``ngspice -b`` on the cells from before the change and with the
``.spiceinit`` of ``signoff sim``, gives the same kind of double pulse at
k = 12, 2 nA (+159280%). With the new cells it
repeats the signoff run bit for bit, so the runs are deterministic, and the
double pulse is a property of the comparator and one-shot loop at ss_cold,
0 C and 1.62 V, which falls on one run or another as the time steps move.
Both blocks lie outside this task and were not changed. Without the ``.spiceinit`` the same decks gave no double pulse, with
either set of cells.

The table gives the 0 C, 1.62 V errors (%) of these runs. The first two
columns are the two signoff runs with the new cells, the third is the second
deck run by hand with the cells from before the change.

===========  ===========  ===========  ==================
Point        temp 0       temp 0.0     temp 0.0, old cells
===========  ===========  ===========  ==================
k0, 2 nA     -1.10        -1.13        -1.12
k0, 4 nA     -1.53        -1.50        -1.50
k7, 2 nA     +0.06        +157264      +0.01
k7, 4 nA     -0.09        -0.02        -0.23
k12, 2 nA    +0.09        +0.06        +159280
k12, 4 nA    -4.24        -0.13        -0.23
===========  ===========  ===========  ==================

Apart from the extra pulses, the worst error at 0 C and 1.62 V is the k = 0
supply gain at the 4 nA end, -1.53%.

5. Checks after the change
--------------------------

The rows that the change could disturb were run on the new netlists, each
with ``signoff sim signoff/alc.toml BENCH --corner CORNER``. The table gives
the results.

===========  =======  ==================  =========
Row          Corner   Result              Limit
===========  =======  ==================  =========
ratio_sigma  tt       0.77% (k = 7)       2%
in_leakage   ff_hot   11.0 fA (k = 12)    40 fA
testmode     tt       -0.002%             0.2%
testmode     ff_hot   +0.023%             0.2%
===========  =======  ==================  =========

The leakage bench also prints the net current into ``out``. At ff_hot and
k = 7 to 12 it is now 5.59 pA at 0 V, 0.136 pA at 0.25 V and 0.055 pA at
0.5 V. At 0 V the 0.6 um gates still show some GIDL, because the gate sits
1.98 V above the drain, but the ramp stays near 0 V only for the reset and
the first microseconds of each ramp. At ss_cold
(``--corner ss_cold``) the same figures are 42.7 fA, 9.7 fA and 5.0 fA.

6. Open items
-------------

The reading row at ss_cold now misses only at 0 C and 1.62 V, through the
extra pulses of section 4. At 70 C and 1.98 V it reads 1.50%, so the
1% stretch goal is not met. What remains there is the mirror's own ratio
shift between the trim and the row conditions (section 2), about half from
the output units' drain voltage, which tracks vdd while the input drain does
not, and half from temperature. The output conductance part is over its
0.2% budget and would need the output drains to follow the input drain.
That was not attempted here.

7. Readings with matched cascodes and the drawn array
-----------------------------------------------------

With the unit switches of both sides cascoded from ``vcas`` (mirror run
document, section 10) and ``chgtol=1e-16`` in the configuration, the
reading bench was run on the schematic array at every corner with
``signoff sim signoff/alc.toml reading --corner tt --samples 0`` and the
same with ``--corner ss_cold,ff_hot``. Every one of the 12 points met the
row, with errors of 0.13 to 0.27% (largest at ff_hot, 70 C and 1.98 V), so
the stretch row of 1% was met as well. No pulse was early or doubled.

The CI run of commit fac5c7c simulated the array from its extraction. The
table below gives the reading error of each run that gave a value, in %.

=========  =========  =========  ==========  ==========
Corner     0 C 1.62   0 C 1.98   70 C 1.62   70 C 1.98
=========  =========  =========  ==========  ==========
tt         0.21       none       0.16        0.25
ss_cold    none       none       none        none
ff_hot     0.22       none       0.17        0.29
=========  =========  =========  ==========  ==========

The five mismatch samples at tt gave 0.22 to 0.53% at 0 C and 1.62 V,
0.31 to 0.81% at 70 C and 1.62 V, 0.28 to 0.91% at 70 C and 1.98 V, and
no value at 0 C and 1.98 V.

In the runs marked "none" at tt and ff_hot, and in the five samples at
0 C and 1.98 V, the normal-mode points at k = 7 and 12 had no operating
point. Dynamic gmin stepping, true gmin stepping and source
stepping all failed, and ngspice fell back to a transient operating point.
That point is not a DC solution: it left ``in`` at 1.73 V and ``vcas`` at
1.54 V (against about 1.1 V and 1.0 V), so the unit drains sat within
30 mV of the supply, the mirror gave almost no current, and the ramp gave
one pulse or none. The trim points and the points at k = 0 solved. The
four ss_cold runs failed in another way, which the fourth attempt below
found. The same
deck with the schematic array in place of the extraction, run by hand on a
copy of the CI run's deck at tt, 0 C, 1.98 V and k = 7, solved by dynamic
gmin stepping. No net of the extraction floats or reaches gates only.

Three attempts were made on copies of that deck, run by hand with ngspice:

1. The one-shot's latch preset idle by an ``.ic`` beside the ramp's, as the
   fixture had it before. The operating point still failed, and a
   ``signoff sim`` of the same change at 0 C and 1.98 V gave no value at
   tt, ss_cold and ff_hot. Not kept.
2. Nodesets on ``vcas``, ``pbias`` and ``in`` near their expected values,
   and ``itl1=1000``, ``gminsteps=100`` and ``srcsteps=100``. Each failed
   as before. Not kept.
3. ``gmin=1e-14`` in place of 1e-15 solved the point by dynamic gmin
   stepping. It was not kept, because gmin of that size across the
   junctions on ``in`` is estimated at a few tenths of a picoampere, up to
   about 2% of the 16 pA reading, which is what this bench is meant to
   measure (design notes, note 1). The reading with it was not simulated.

A fourth attempt kept gmin at 1e-15 and added a shunt of 1e15 ohm from
every node to ground (``option rshunt``), which takes about 1 fA from
``in`` at 1.1 V, under 0.01% of the 16 pA reading. Set once at the start
of the deck, it did not help. Set again after every ``reset``, it solved
the point at tt, 0 C and 1.98 V, which then read 0.26%
(``signoff sim signoff/alc.toml reading --corner tt,ss_cold --samples 0
--at vdd=1.98 --at temp=0 --out build/rs3``). At ss_cold the operating
points now solved too, but the 4 nA point at k = 0 held one pulse only.
The ramp there carries the MIM at its high corner and the drawn group
straps, about 12.6 pF, and a record of 1.3 ramps of 10 pF ended just
before the second pulse. The four ss_cold runs of the CI run of fac5c7c
failed in the same way, each with one pulse in that record. Each record
now lasts 1.5 ramps of 10 pF. Both changes are in the bench.

In the CI run of commit 924f415, with both changes, 11 of the 12 corner
points met the row at 0.32% at most, and every point at ss_cold solved.
At ff_hot, 0 C and 1.98 V the points at k = 7 still found no operating
point, and the run gave no value. A fifth attempt, a shunt of 1e14 ohm in
place of 1e15, solved that point (``signoff sim signoff/alc.toml reading
--corner ff_hot --samples 0 --at vdd=1.98 --at temp=0 --out build/rs5``,
run on a scratch edit of the bench), but the reading at k = 0 then moved
from 0.26% to 0.78%. The shunt alone takes about 11 fA from ``in``, 0.07%
of the 16 pA reading, so most of that shift comes from the shunt on other
nodes, which was not traced. It was not kept.
The reading row went back on the open list at that point, with the best
figure of 0.32% at the other eleven.

The point was then cut down to its operating point alone: the k = 7
normal-mode deck of that run, with only a 2 us transient, rerun by hand
with ngspice (15 s a try). With the 1e15 ohm shunt, dynamic gmin stepping
and then true gmin stepping ran out of Newton iterations. Three further
attempts were made on such copies:

6. ``option pivrel = 1e-2`` and ``option sparse`` (a different pivoting
   and the other matrix solver). ``pivrel`` let source stepping solve
   the point; ``sparse`` failed as before. Not kept.
7. ``option gminsteps = 20`` (spice3 gmin stepping in 20 fixed steps) with
   ``itl1 = 500``. It solved the point, and ``signoff sim signoff/alc.toml
   reading --corner ff_hot --samples 0 --at vdd=1.98 --at temp=0 --out
   build/rs6`` met the row at 0.28%. But ``signoff sim signoff/alc.toml
   reading --corner tt --samples 5 --at vdd=1.98 --at temp=0 --out
   build/rs7`` lost three of the five mismatch samples: the fixed steps
   failed at k = 12 (two samples) and k = 0 (one sample), where the
   dynamic stepping had solved them. Not kept.
8. ``option itl1 = 500`` alone (up to 500 Newton iterations a step in
   place of 100), with the dynamic stepping left as it is. On the hand
   copies it solved both k = 7 points at ff_hot (one by true gmin
   stepping after the dynamic stepping failed) and the three mismatch
   points that attempt 7 lost. The k = 7 point at 2 nA came to the
   operating point that the 1e14 ohm shunt gave, within 0.01 mV on
   ``in``, and the mismatch points to the one that the bench without
   ``itl1`` gave. It is in the bench,
   set again after every ``reset`` because ``reset`` restores the
   options. ``signoff sim signoff/alc.toml reading --corner ff_hot
   --samples 0 --at vdd=1.98 --at temp=0 --out build/rs8`` met the row at
   0.28% (0.26% at k = 0, 0.15% at k = 7 and 12), and the same at tt with
   ``--samples 5 --out build/rs9`` gave 0.26% nominal and 0.34 to 0.57%
   over the five samples, with no operating point left to a transient
   fallback in either run. Iterations change how the solver reaches the
   point and not the circuit, so the design and the shunt are as before.

In the CI run of commit 32b151d, with attempt 8 in the bench, all 12
corner points met the row, at 0.20 to 0.32% (0.32% at ff_hot, 70 C and
1.98 V), so the stretch row of 1% was met too, and the five mismatch
samples at tt gave 0.30 to 0.94% (0.94% for sample 3 at 70 C and
1.98 V). The reading row is off the open list.

8. Model sweep against the 1% stretch row
-----------------------------------------

In the CI run of commit c6646ee the model sweep (tester trim at 27 C and
1.8 V, then readings from 16 pA to 128 nA at N = 4 and 32, firmware
formula I = G[k] * N / count) met the 2% rows at every point, with 0.65
to 1.07% at the 12 corner points and 0.61 to 1.32% over the five mismatch
samples at tt. It missed the 1% stretch row at one point, ss_cold, 70 C
and 1.98 V, with -1.071% at 11.6 nA on k = 8, N = 4 and a count of 135.
The worst figure at N = 32 there was 0.585%.

At N = 4 the count carries up to one clock of quantisation, 1/128 to
1/512 of the reading (0.78% at the fast edge of the window), so the rest
of the error must stay under about 0.2% for the stretch row to hold at
N = 4. The N = 32 readings of that point, fitted code by code as
error = a + b / P against the period P in clocks, gave b = -22 to -33 %
clocks with 0.02% of residue. That is the signature of a fixed time in
each ramp, 0.22 to 0.33 clocks (7 to 10 us): the dead time from the
threshold crossing to the start of the next ramp. A word taken at the
trim current holds it right at the trim period only, and the reading runs
low towards the fast edge of the window.

Each attempt below was run on the parameter files that the CI run of
c6646ee extracted at every point, by ``python3 benches/model_sweep.py
--trim TRIM --run RUN --work FOLDER`` on a copy of the tree with the change,
which repeats the trim and the readings on the model (25 s a point). With
no change this gave the CI run's 1.0714% at ss_cold, 70 C and 1.98 V
again.

1. Trim at 3.78 nA out in place of 3 nA, which puts the trim period at
   ss_cold at 51.2 clocks, the harmonic mean of the window's edges, where
   the dead-time error is equal and opposite at the two edges. Worst
   1.029% over the 12 corner points (ss_cold, 70 C, 1.98 V), 1.199% over
   the samples. Every corner point moved down and some samples moved up,
   and the stretch row was still missed: at the fast edge the dead-time
   error falls by only a quarter, from D (1/32 - 1/64.5) to
   D (1/32 - 1/51.2), and it still adds to the quantisation.
2. Trim at 3.375 nA out, which puts the harmonic mean at the typical
   corner, where the trim period at 3 nA is 57.6 clocks. Worst 1.059%
   (ss_cold, 70 C, 1.98 V), 1.231% over the samples. Missed for the same
   reason.
3. A dead-time term in the firmware formula, I = G[k] / (count / N - D)
   with G[k] = I_force[k] * (count[k] / N - D), the trim current back at
   3 nA, and D = 0.2097 clocks, the typical dead time of 6.4 us that the
   model's parameter bench gives at tt, 27 C and 1.8 V (6.31 to 6.68 us
   over the slopes of the window). D is a design constant in the firmware,
   so the procedure still derives 13 gain words. Worst 0.777% over the 12
   corner points (ss_cold, 70 C, 1.98 V at N = 4), and 0.244% at N = 32;
   1.099% over the samples (sample 5 at 70 C and 1.98 V), which the
   stretch row does not take. The readings and the trim counts of the
   model do not depend on the formula, so the same figures follow from the
   CI run's own records. Met, and adopted.

The transistor reading bench now takes the same dead time off each
period. On the records of the CI run of c6646ee (``post.py reading`` on
each point's folder) its worst error falls from 0.322% to 0.202% at the
12 corner points (ff_hot, 70 C, 1.98 V) and from 0.944% to 0.832% over
the five samples (sample 3 at 70 C and 1.98 V).

The CI run of commit 0e3851c, with the dead-time term in the tester
procedure, the model sweep and the reading bench, printed the same
figures: 0.7767% for the model at ss_cold, 70 C and 1.98 V, 1.0986% over
the samples, and 0.2019% and 0.8316% on transistors. Both stretch rows of
the reading error were met.

.. ═════════════════════════════════════════════════════════════════════════
.. mirror_runs.rst
.. Ratio, leakage and slow-ramp runs of the mirror
.. ═════════════════════════════════════════════════════════════════════════

Mirror array runs
=================

The mirror array holds 160 units on the common gate ``in``, 32 on the input
side and 128 on the output side. A unit is two stacked 8/20 pfet_01v8
devices and a 1/1 pfet unit switch. In sections 1 to 9 the switch gate of a
selected unit sat at 0 V. Section 10 gives the present unit, whose switch
gate sits at the cascode level ``vcas``. Each group of units reaches ``in`` or ``out`` through its own
transmission gate (4 um long), off whenever the group is unused. The input
switch joins ``pd`` to ``in`` in normal mode and blocks the test pin with two
gates in series. Every figure below comes from the schematic netlists of
``make cells``, through ``signoff sim`` unless a section says otherwise.

1. Copy-ratio spread
--------------------

The ratio bench holds the output at 0.25 V and feeds the input with the
current that gives 3 nA out at the selected code. The runs were
``signoff sim signoff/alc.toml ratio --corner tt`` and the same at
``--corner ss_cold``, 30 mismatch samples a code with seeds 1 to 30. The
table gives the mean and the sample standard deviation of ``error_pct``
over the 30 run logs of each code.

====  =========  ==========  =========  ==========
k     tt mean %  tt sigma %  ss mean %  ss sigma %
====  =========  ==========  =========  ==========
0     +1.87      0.76        +0.36      0.76
1     +1.58      0.70        +0.10      0.69
2     +1.35      0.65        -0.04      0.63
3     +1.05      0.60        -0.11      0.59
4     +0.73      0.58        -0.14      0.59
5     +0.36      0.53        -0.19      0.54
6     +0.01      0.63        -0.24      0.66
7     -0.13      0.77        -0.18      0.82
8     -0.09      0.71        -0.14      0.76
9     -0.12      0.67        -0.17      0.71
10    -0.06      0.61        -0.11      0.66
11    -0.08      0.58        -0.13      0.62
12    -0.06      0.61        -0.12      0.65
====  =========  ==========  =========  ==========

The largest sigma is 0.77% at tt and 0.82% at ss_cold, both at k = 7,
where one input unit faces one output unit. The ratio_sigma row allows 2%.
At k = 0, 6 and 8 the sigma lies between 0.63% and 0.76%. The 320 um2 unit
therefore holds the sigma well under the 1.5% set in the ALC architecture
plan, section 4.

2. Systematic gain at low codes
-------------------------------

The mean error of about +2% at k = 0 (tt) is a drain-voltage difference
between the two sides of the mirror. The unit switch of a selected output
unit has its gate at 0 V, so it cascodes the unit and holds the unit's
drain about a threshold above ground, whatever the ramp does. The input
units are diode connected, so their drains sit at ``v(in)``. At k = 0 the
input carries 23 pA and ``v(in)`` is highest, so the output units see
0.36 V more drain-source voltage than the input unit at tt. The ratio bench
prints the output units' drain voltage (``drain_out``) and repeats the
point with the output held at ``v(in)`` (``error_matched_pct``). The table
below is from ``signoff sim signoff/alc.toml ratio --corner
tt,ss_cold,ff_hot --samples 0 --at code=0,6,7,8,12`` and shows k = 0.

=======  ========  ===========  =========  ==================
Corner   v(in) V   drain_out V  error %    error, matched %
=======  ========  ===========  =========  ==================
tt       1.118     0.753        +2.00      +0.007
ss_cold  0.868     0.788        +0.49      -0.008
ff_hot   1.402     0.689        +3.37      -0.015
=======  ========  ===========  =========  ==================

With the drains matched, the error falls below 0.05% at every code and
corner of that run. The gain is about 5% for each volt of drain
difference. A trim at 27 C and 1.8 V removes it at that point only,
because ``v(in)`` follows the supply while the output drains do not. The
table below is from ``signoff sim signoff/alc.toml ratio --corner tt
--samples 0 --at code=0,6,7,12 --at vdd=1.62,1.8,1.98``.

====  ==============  =============  ==============
k     1.62 V error %  1.8 V error %  1.98 V error %
====  ==============  =============  ==============
0     +1.18           +2.00          +2.82
6     +0.01           +0.26          +1.06
7     +0.01           +0.07          +0.70
12    +0.01           +0.08          +0.74
====  ==============  =============  ==============

At k = 0 the error moves by 0.82% between 1.8 V and either end of the
supply range, against the 0.20% that the accuracy budget (ALC
architecture plan, section 4) allows for output conductance over the
supply. This is open (section 6.6).

3. Leakage into ``in`` and ``ramp``
-----------------------------------

The leakage bench takes an operating point of select_driver, input_switch
and mirror_array, wired as in the core, in normal mode with the test pin
tied to vss through 100 ohm. A first point finds the diode voltage with
the photocurrent at the bottom of the range (16 pA at k = 0, doubling with
each code). The photocurrent is then set to zero and ``in`` is held at that
voltage, with the output held at 0 V, 0.25 V and 0.5 V in turn. The mirror
current leaves each side through the transmission gates of the selected
groups, so the bench subtracts their channel currents from the current of
the holding source. What remains is the current that reaches the node by
any other path (``in_fa``, ``out_fa_000``, ``out_fa_025`` and
``out_fa_050``, in fA, positive into the node). Junction leakage inside a
selected unit and at its own switch is matched on both sides and is left
in the unit.

The table below is from ``signoff sim signoff/alc.toml leakage --corner
ff_hot --at code=0,1,2,3,4,5,6,7,8,9,10,11,12`` on the final netlists. The
budgets are 40 fA net into ``in`` at 16 pA (k = 0) and 2 pA into ``ramp``
at any k.

====  ========  =========  ============  ============  ============
k     v(in) V   in fA      out fA 0 V    out fA 0.25   out fA 0.5
====  ========  =========  ============  ============  ============
0     1.418     +2.1       +541          -31           -36
1     1.389     +3.4       +1674         +42           -28
2     1.359     +3.7       +2807         +114          -20
3     1.329     +4.3       +3938         +187          -12
4     1.296     +4.8       +5062         +260          -4
5     1.261     +5.8       +6024         +333          +4
6     1.224     +6.0       +6963         +405          +12
7     1.183     +7.6       +7884         +478          +19
8     1.183     +7.1       +7884         +478          +19
9     1.183     +7.1       +7884         +478          +19
10    1.183     +7.6       +7884         +478          +19
11    1.183     +9.2       +7884         +478          +19
12    1.183     +11.2      +7884         +478          +19
====  ========  =========  ============  ============  ============

The ``in`` budget is met at every code. The ``ramp`` budget is met at
0.25 V and 0.5 V, but not just after a reset: with the ramp at 0 V each
unused output group adds about 1.1 pA, and at k = 7 to 12 the seven unused
groups give 7.9 pA. The same bench at tt and ss_cold (same command with
``--corner tt`` and ``--corner ss_cold``) gives 3.9 pA and 5.7 pA at 0 V
for k = 7 to 12, so this leakage does not come from junctions. Section 6.5
gives its cause. A hand run of the leakage deck at ff_hot and k = 12, with
the output at 0, 0.05, 0.1, 0.25 and 0.5 V, gives 7.9, 3.3, 1.7, 0.48 and
0.02 pA. The trapezoid mean over a ramp from 0 to 0.5 V is 1.3 pA, which
is 0.06% of 2 nA.

4. Period at 16 pA and the timeout
----------------------------------

The period16 bench runs the whole core at k = 0 with 16 pA from the
photodiode, presets the ramp to 0.45 V, and measures two whole periods
after the first pulse from the rising edges of ``pulse``. The table below
is from ``signoff sim signoff/alc.toml period16 --corner ss_cold --samples
30``. The configuration accepted ``--samples 30`` for this bench.

==============  =======  =======  =======  =======
Figure          Least    Mean     Most     Sigma
==============  =======  =======  =======  =======
period, us      2677     2883     3052     88
period, clocks  87.7     94.5     100.0    2.9
==============  =======  =======  =======  =======

The slowest sample takes 100.0 clocks, so the 128-clock timeout keeps a
margin of 28%. The two periods of each sample agree within 0.04%. The
typical corner without mismatch (``--corner tt --samples 0``) gives
2525 us, or 82.7 clocks. The slow corner without mismatch
(``--corner ss_cold --samples 0``) gives no third pulse and fails, as
section 6.7 records.

5. Diffusions on ``in`` and ``ramp``
------------------------------------

The counts below are taken from the cell netlists of ``make cells`` and
from ``alc_core.spice``. Every device is 4 um long unless the table says
otherwise. In normal mode ``pd`` is joined to ``in``, so its diffusions
count with ``in``. The table lists each node with its p+ diffusions (in
an n-well at vdd, leaking into the node) and its n+ diffusions (in the
substrate, leaking out of it).

=========  ===============================  ================================
Node       p+ (W in um)                     n+ (W in um)
=========  ===============================  ================================
``in``     8 x 0.52: six group gates and    8 x 0.42: the matching n gates
           two input-switch gates
``pd``     2 x 0.52: photodiode and park    2 x 0.42: the matching n gates
           gates
``ramp``   1 x 0.42 and 7 x 0.6: output     8 x 0.42: output group gates.
           group gates (the seven widened
           against GIDL, see the reading
           run document).
           2 x 1.0: the balance device of   1 x 2.0: the reset switch
           the reset switch (L = 0.5)       (L = 1)
=========  ===============================  ================================

A selected input group also joins its group node to ``in``. That node holds
one p+ diffusion of 1 um for each unit switch in the group, and the group
gate's own 0.52 p+ and 0.42 n+ diffusions. The unit-switch diffusions are
matched by the same diffusions on the output side. The comparator input
and the MIM capacitor add no diffusion to ``ramp``. The device currents of a
hand run of the leakage deck at ff_hot and k = 0, with ``in`` at 1.42 V,
give 72.6 fA out of ``in`` for each 0.42 n+ diffusion, 72.8 fA into it for
each 0.52 p+ diffusion and 66.2 fA for a 0.42 p+ diffusion.

6. Design notes
---------------

The attempts in notes 6.1 and 6.2 were run by hand with the final leakage
deck at ff_hot, on copies of the cell netlists with each change applied.

6.1 The grounded test pin drew 0.7 pA from ``in``
  The netlists as first drawn gave -761 fA into ``in`` at k = 0, against
  40 fA. The n gate of the outer test-pin switch has 0 V on its
  gate and its source (the test pin, tied to vss) and about 1.4 V across
  it, and leaked 674 fA. Its inner node was held at ``pd`` in normal mode,
  so that current was drawn from ``in``. Lengthening both outer gates to
  20 um, the kit's longest, gave -263 fA. The inner node is now held on the
  replica unit, which supplies the leakage and settles about 0.2 V above
  ``in`` at ff_hot, where it keeps both inner gates off. That gave -63 fA.

6.2 Equal-width transmission gates left 6 fA a gate
  After note 6.1 the remaining -63 fA came from the gates on ``in`` and
  ``pd``. At ff and 70 C a 0.42 n+ diffusion at 1.4 V leaks 72.6 fA and a
  0.42 p+ diffusion only 66.2 fA. The p gates on ``in`` and ``pd`` (six in
  the mirror, three in the input switch) are now 0.52 wide, which leak
  72.8 fA. That gave +2.1 fA at k = 0 and +11.2 fA at k = 12 (section 3).
  The ratio runs of section 1 gave the same means and sigmas, within
  0.01%, before and after this change.

6.3 A flat 16 pA at every code gives no diode voltage
  With 16 pA at k = 12 the first point put ``in`` at 1.94 V at ff_hot,
  because the junction leakage inside the 32 selected input units, about
  1.1 pA each, exceeds 16 pA. The bench now uses the bottom of each range,
  16 pA times 2 to the power k, so that the output carries 2 nA at every
  code.

6.4 One unit's current times the unit count was not the mirror current
  The first bench subtracted the default unit's current times the number of
  selected units. Above k = 8 the group gates carry up to 32 nA and their
  drops move the drains of the grouped units, which gave -20.7 pA at
  k = 12. The bench now subtracts the channel currents of the selected group
  gates.

6.5 Unused output groups leak into the ramp near 0 V (open)
  At k = 7 and ss_cold each unused output p gate, with vdd on its gate and
  the ramp at 0 V on its diffusion, carries 0.82 pA of gate-induced leakage
  into the ramp (from the device currents of the leakage deck, run by hand).
  At ff_hot the n gates of the unused groups add subthreshold leakage from
  their floating group nodes. Two changes were tried by hand on copies of
  the netlist. Output n gates 20 um long gave 4.6 pA at 0 V and k = 12
  (7.9 pA before). Output gates without their p device gave 4.3 pA at 0 V,
  and -570 fA at 0.25 V from the unpaired n+ diffusions. Neither was kept.
  The mean over a ramp is about 1.2 pA (section 3).

6.6 The k = 0 gain follows the supply (open)
  Section 2 shows a spread of 1.6% at k = 0 between 1.62 V and 1.98 V at
  tt. The cause is the fixed drain voltage of the cascoded output units
  against ``v(in)``, which follows the supply. Matching the drains, for
  example by biasing the output unit-switch gates from a replica of the
  input unit, would remove it. No change has been made.

6.7 The one-shot stalled at the slow corner without mismatch (open)
  In ``signoff sim signoff/alc.toml period16 --corner ss_cold --samples 0``
  the second pulse ends with ``fire`` and ``armed`` of the one-shot both at
  0.66 V, ``rst`` at 0.41 V and ``pulse`` at 0.04 V. The reset switch stays
  half on, the ramp creeps to 0.19 V in 6 ms, and no third pulse comes.
  The bench therefore fails, as it must. All 30 mismatch samples of
  section 4 ran normally. The same deck run by hand in ngspice without the
  hsa compatibility mode that signoff selects gave three pulses, so the
  stall depends on the solver's steps. The one-shot is not part of this
  work.

7. Test mode against normal mode at k = 0
-----------------------------------------

In test mode the input switch joins ``itest`` and its inner node ``mid``
to ``in``, and parks ``pd`` on the replica unit. A hand operating point of
select_driver, input_switch and mirror_array, wired as in the leakage bench
with the output held at 0.25 V, was taken at k = 0 with 23.4 pA from the
photodiode, then in test mode with 23.4 pA also forced at the test pin. The
currents of every gate on ``in``, ``pd``, ``park`` and ``mid`` were printed.
The table below gives the output current of both modes, with the bench
fixture's tie on the test pin (1 TOhm in test mode) and with the pin open.

=======  ==========  =======  ===========  =========  ============
Corner   Test pin    Switch   Normal nA    Test nA    Difference %
=======  ==========  =======  ===========  =========  ============
tt       1 TOhm      before   3.0553       3.2006     +4.75
tt       open        before   3.0553       3.0555     +0.005
ff_hot   1 TOhm      before   3.0961       3.2833     +6.05
ff_hot   open        before   3.0961       3.0986     +0.082
ff_hot   open        after    3.0961       3.0960     -0.002
=======  ==========  =======  ===========  =========  ============

The tie draws ``v(itest)`` / 1 TOhm, which is 1.116 pA at tt and 1.399 pA
at ff_hot. The mirror input supplies it on top of the forced 23.4 pA, so
the output rises by 4.8% at tt. In normal mode the input unit carries
23.404 pA at tt, so no switch current reaches ``in`` by another path. The
k = 0 difference therefore comes from the load on the test pin and not from
the switch. A tester whose force path leaks in the same way sets a k = 0
gain word that is off by the same amount, and the k = 0 readings come out
low. The leakage at the test pin must stay below 23 fA
(0.1% of 23.4 pA), that is above 50 TOhm at 1.1 V. The pad of the test pin
is not part of the benches.

With the pin open, a residue of +0.082% remained at ff_hot. In test mode
``mid`` and ``itest`` belong to ``in``. Together they hold four 0.42 n+
diffusions but only one 0.52 and three 0.42 p+ diffusions, because the
outer p gate of the test pin and the p gate of the hold switch were 0.42
wide. With the diffusion currents of section 5 that drains 19 fA from
``in`` at ff_hot, 0.08% of 23.4 pA. Both gates are now 0.52 wide, like the
other p gates on ``in`` and ``pd``.

The table below gives the periods of a copy of the testmode deck at k = 0
with 23.4 pA from each source, run by hand in ngspice on the cell netlists
and measured by ``post.py testmode``.

=======  ==========  =======  ==========  ==========  =======
Corner   Test pin    Switch   Normal us   Forced us   Error %
=======  ==========  =======  ==========  ==========  =======
tt       1 TOhm      before   1731.16     1652.25     -4.558
tt       open        before   1731.16     1731.24     +0.004
tt       open        after    1731.16     1731.24     +0.004
ff_hot   1 TOhm      before   1518.51     1431.51     -5.729
ff_hot   open        before   1518.51     1516.45     -0.136
ff_hot   open        after    1518.68     1518.67     -0.001
=======  ==========  =======  ==========  ==========  =======

The wider gates do not change the 1 TOhm rows, so the testmode and reading
benches keep their k = 0 error for as long as the fixture keeps that tie
(section 9).

The leakage bench now also prints ``in_test_fa``, the current into ``in`` in
test mode with the test pin open and the output at 0.25 V. The table below
is from ``signoff sim signoff/alc.toml leakage --corner ff_hot --at
code=0,1,2,3,4,5,6,7,8,9,10,11,12`` after the change. The output columns
are those of section 3, and ``in_fa`` moved by at most 0.5 fA.

====  ========  =======  ============
k     v(in) V   in fA    in fA, test
====  ========  =======  ============
0     1.418     +1.9     +2.6
1     1.389     +3.2     +4.3
2     1.359     +4.0     +5.3
3     1.329     +4.3     +5.0
4     1.296     +4.8     +5.7
5     1.261     +5.7     +7.1
6     1.224     +6.3     +7.4
7     1.183     +7.4     +9.0
8     1.183     +7.3     +8.7
9     1.183     +6.6     +9.1
10    1.183     +7.2     +9.4
11    1.183     +9.2     +10.1
12    1.183     +10.9    +13.0
====  ========  =======  ============

The 40 fA budget is met in both modes. The same deck on a copy with the
old input switch gives -17.2 fA in test mode at k = 0 (hand run). At tt
and ss_cold (``--corner tt,ss_cold --at code=0,7,12``) both figures lie
between -7.0 fA and +3.7 fA.

8. Supply dependence of the k = 0 gain
--------------------------------------

Section 2 traces the supply dependence at k = 0 to the output drains, which
the unit switches hold about 0.75 V above ground while ``v(in)`` follows
the supply. The input drain cannot be brought down to that level, because
it sits at or above ``v(in)`` in a diode-connected input. One attempt moved
the output drains with ``v(in)`` instead. Every output unit switch became a
pfet_01v8_lvt of the same 1/1 size with its gate on ``in`` rather than at
0 V, so that the output drains sit one switch drop above ``v(in)``. Each
output group got its own gate line, joined to ``in`` by a transmission gate
(0.52/4 p, 0.42/4 n) while the group is selected and pulled to vdd by a
0.42/4 p device while it is not. The default output unit has its switch
gate on ``in``.

The attempt ran on copies of the decks of ``signoff sim signoff/alc.toml
ratio --corner tt,ss_cold,ff_hot --samples 0 --at code=0,6,7,12 --at
vdd=1.62,1.8,1.98`` with the edited mirror netlist. The table below gives
the error at k = 0.

=======  =====================  =====================
Corner   Present, % at          Gate lines, % at
         1.62 / 1.8 / 1.98 V    1.62 / 1.8 / 1.98 V
=======  =====================  =====================
tt       +1.18 / +2.00 / +2.82  -0.88 / -0.85 / -0.82
ss_cold  +0.49 / +1.38 / +2.26  -1.85 / -1.83 / -1.80
ff_hot   +1.94 / +2.66 / +3.37  -2.59 / -2.56 / -2.53
=======  =====================  =====================

At k = 0 the spread over the supply range fell from 1.4 to 1.8% to 0.06%
or less at every corner. An earlier hand run with every output switch gate
tied straight to ``in``, valid at k = 0 only, gave a spread of 0.04% or
less, and -0.55% at ff_hot and 1.8 V. The gate lines were not kept, for three reasons.

* The pull-up devices add seven unpaired 0.42 p+ diffusions to ``in`` at
  k = 0. A hand operating point at ff_hot gives 66 fA from each, which is
  the 2% between the two ff_hot figures and about 12 times the 40 fA
  budget.
* At k = 6, 7 and 12 the error moved. At tt and k = 7 it was -0.86, -1.61
  and -1.77% at 1.62, 1.8 and 1.98 V, against +0.01, +0.07 and +0.70%
  before. The cause was not isolated.
* A gate line swings from vdd to ``v(in)`` when its group is selected and
  puts its charge onto ``in``. For the 64-unit group that is an estimate of
  0.35 pC (64 um2 of gate at about 8 fF/um2, swung by 0.7 V), against the
  23 to 66 fC of the code step in the design review of the ALC plan,
  section 8. This was not simulated.

The supply dependence at k = 0 therefore stays open (note 6.6).

9. Checks after the change
--------------------------

The ratio bench does not contain the input switch. The run ``signoff sim
signoff/alc.toml ratio --corner tt`` gives the means and sigmas of
section 1 again, with the largest sigma 0.77% at k = 7. The testmode row
(k = 6, 1.6 nA) gives -0.108% with ``signoff sim signoff/alc.toml testmode
--corner tt``, and -0.017% at ss_cold and -0.056% at ff_hot with
``--corner ss_cold,ff_hot``, all within its 0.2%.

The table below gives the reading errors from ``signoff sim
signoff/alc.toml reading --corner tt --samples 0`` after the change, in %,
at 2 nA and 4 nA out for each code.

=========  ===============  ===============  ===============  =======
Row point  k = 0            k = 7            k = 12           Worst
=========  ===============  ===============  ===============  =======
0 C 1.62   -5.56 / -5.98    +0.05 / -0.16    +0.05 / -0.16    5.98
0 C 1.98   -3.84 / -4.37    +0.50 / -0.02    +0.54 / -0.02    4.37
70 C 1.62  -4.51 / -4.85    +0.15 / -0.23    +0.19 / -0.21    4.85
70 C 1.98  -3.18 / -3.59    +1.65 / +0.95    +1.69 / +1.01    3.59
=========  ===============  ===============  ===============  =======

The reading row (2%) is missed at all four points. The k = 0 trim in test
mode carries the 1.1 pA of the test-pin tie (section 7). The same four
decks, copied with the tie open in test mode and run by hand, give the
table below.

=========  ===============  ===============  ===============  =======
Row point  k = 0            k = 7            k = 12           Worst
=========  ===============  ===============  ===============  =======
0 C 1.62   -1.09 / -1.56    +0.05 / -0.16    +0.07 / -0.14    1.56
0 C 1.98   +0.69 / +0.14    +0.50 / -0.01    +0.56 / +0.00    0.69
70 C 1.62  -0.01 / -0.37    +0.15 / -0.23    +0.21 / -0.19    0.37
70 C 1.98  +1.39 / +0.96    +1.65 / +0.95    +1.71 / +1.03    1.71
=========  ===============  ===============  ===============  =======

With the pin open every point meets the 2% row, and the 1% stretch row is
missed at three points. The k = 0 errors then follow the supply by about
0.7 to 0.9% each way, which is the dependence of section 8.

10. Matched cascodes from ``vcas``
----------------------------------

The unit switch of every selected unit, on both sides, now has its gate at
``vcas`` rather than at 0 V. The bias cell makes ``vcas`` from a copy of its
diode (1/20 pfet_01v8 carrying about 2 nA) in a branch of its own, so that
``vcas`` sits at the level of ``pbias``, about one diode drop below vdd.
select_driver drives each group's switch-gate line between vdd and
``vcas`` through an inverter whose n device has its source on ``vcas``.
Both the input and the output unit drains then sit one switch drop above
``vcas``, and the input switch works as the cascode of a low-voltage
cascoded diode. The drains match by construction and follow vdd, so the
unit's drain-source voltage no longer depends on the supply.

Before the change a sweep of ``vcas`` was run by hand on copies of the
ratio deck, with ``vcas`` from an ideal source at vdd less 0.6 to 1.2 V,
at tt, ss and ff and at 0, 27 and 70 C. The ratio at k = 0 held its value
within 0.015% over 1.62 to 1.98 V wherever the input cascode and the unit
kept at least 0.1 V across them, and that window lay between 0.9 and
1.0 V below vdd at every corner. A copy of the bias diode gives 0.80 V at
ff, 70 C and 0.97 V at ss, 0 C, inside the window, and was kept. A 2 um
switch in place of the 1 um one failed to converge at three points and was
not kept. The first copy branch, 1/8 devices, drew 5 nA rather than the
2.5 nA expected from the 2/8 diode, and raised the analog power from 64 nW
to 84 nW at tt. The 1/20 devices draw about 2 nA, and
``signoff sim signoff/alc.toml power --corner tt`` gives 72.9 nW.

The table below is from ``signoff sim signoff/alc.toml ratio --corner
tt,ss_cold,ff_hot --samples 0 --at code=0,6,7,8,12``. Headroom is given
for the unit (vdd less the drain) and for the input cascode (the input
drain less ``v(in)``).

=======  ====  ========  ==========  ============  ===============  =======
Corner   k     v(in) V   vcas V      Unit V        Input cascode V  Error %
=======  ====  ========  ==========  ============  ===============  =======
tt       0     1.117     0.895       0.301         0.382            +0.023
tt       7     0.880     0.895       0.139         0.781            +0.013
ss_cold  0     0.867     0.650       0.290         0.463            +0.010
ss_cold  7     0.633     0.650       0.130         0.857            +0.009
ff_hot   0     1.401     1.170       0.317         0.262            +0.005
ff_hot   7     1.157     1.170       0.148         0.675            +0.021
=======  ====  ========  ==========  ============  ===============  =======

The systematic error of section 2 (+2.0% at k = 0, tt) is gone at every
code. The new own row ``supply_gain`` holds the change of the ratio
between 1.8 V and either end of the supply range to 0.2%, the line of the
accuracy budget (ALC architecture plan, section 4). Its bench sets the
supply by ``alterparam`` within one run, so each corner is judged over the
whole range. ``signoff sim signoff/alc.toml supply --corner
tt,ss_cold,ff_hot --at code=0,12 --at temp=0,70`` gives 0.0071% at most,
at ff_hot, k = 0 and 0 C, against 0.82% before the change (section 2).

The mismatch run ``signoff sim signoff/alc.toml ratio --corner tt``
(30 samples a code) gives a sigma of 0.55% to 0.98% over the 13 codes,
largest at k = 0, against 0.53% to 0.77% before. The switch now sets the
drain of a unit that has only 0.13 to 0.32 V across it, so the switch's
own threshold mismatch adds a little to the unit's. The ratio_sigma row
allows 2%.

11. Leakage into the ramp over a whole ramp
-------------------------------------------

The leakage bench now sweeps the held output from 0 V to 0.5 V in steps of
10 mV, in normal mode at the run's code, with ``in`` held at the diode
voltage as in section 3. At each step it subtracts the channel currents of
the selected output groups. It prints the trapezoid mean over the sweep
(``out_mean_fa``), which is the mean over one ramp because the ramp rises
linearly in time, and the largest magnitude (``out_peak_fa``). The figures
at 0 V, 0.25 V and 0.5 V keep their names and are read from the same
sweep. ``in_fa`` and ``in_test_fa`` keep their meaning. All figures of this
section come from the schematic netlists of ``make cells`` with the
cascoded unit switches of section 10, from runs made before the drawn
array entered the configuration (``--schematic`` repeats them now).

The table below is from ``signoff sim signoff/alc.toml leakage --corner
ff_hot --at code=0,1,2,3,4,5,6,7,8,9,10,11,12``, in fA, positive into the
node.

====  =======  ========  =========  ========  ========  ========
k     in       out 0 V   out 0.25   out 0.5   mean      peak
====  =======  ========  =========  ========  ========  ========
0     +3.0     +624      +52        +47       +95       624
1     +3.1     +1426     +64        +48       +162      1426
2     +4.2     +2228     +76        +50       +229      2228
3     +4.6     +3028     +88        +51       +296      3028
4     +4.7     +3822     +100       +52       +363      3822
5     +6.4     +4452     +112       +53       +426      4452
6     +7.3     +5054     +124       +54       +484      5054
7     +7.6     +5594     +136       +55       +540      5594
8     +7.7     +5594     +136       +55       +540      5594
9     +7.6     +5594     +136       +55       +540      5594
10    +7.8     +5593     +136       +55       +540      5593
11    +8.1     +5593     +136       +55       +540      5593
12    +11.2    +5593     +136       +55       +540      5593
====  =======  ========  =========  ========  ========  ========

The mean over a ramp is at most 0.54 pA, at k = 7 to 12, which is 27% of
the 2 pA that the accuracy budget allows for net leakage into ``ramp``
(ALC architecture plan, section 4). The own row ``ramp_leakage`` now holds
it between -2 pA and +2 pA at ff_hot and every code, beside ``in_leakage``.
The peak of 5.6 pA just after a reset stays above 2 pA, but it lasts only
for the first tens of millivolts of each ramp, and the model takes the mean
(ALC architecture plan, section 7). The ``in`` figures lie within 11.2 fA
of zero, against 40 fA.

The same bench at the other corners (``signoff sim signoff/alc.toml
leakage --corner tt,ss_cold --at code=0,7,12``) gives the figures below, in
fA. Codes 7 and 12 agree within 0.01 fA on the output.

=======  ====  ========  ========  ========
Corner   k     out 0 V   mean      peak
=======  ====  ========  ========  ========
tt       0     +20       +11       20
tt       7     +325      +45       325
ss_cold  0     +13       +9        13
ss_cold  7     +43       +12       43
=======  ====  ========  ========  ========

Before the switches were cascoded, section 3 gave 3.9 pA at tt and 5.7 pA
at ss_cold with the ramp at 0 V. The cause of that drop was not traced.

The peak comes from the seven unused output groups. Their group nodes float
at 1.90 to 1.98 V, held up by the p+ diffusions of their off unit switches.
With the ramp at 0 V each off n gate has 0 V on its gate and on its ramp
side and about 1.9 V across it, and carries 0.47 to 0.73 pA of subthreshold
current into the ramp, 4.5 pA in all. The eight p+ diffusions on the ramp
add 0.64 pA and the gate-induced leakage of the seven off p gates adds
0.49 pA. The n gate current falls by a factor of about 4.7 for each 50 mV
that the ramp rises, because its gate then lies below its source. At 0.5 V
the p+ diffusions (0.63 pA in) and the n+ diffusions (0.57 pA out) nearly
cancel. These device currents come from a hand run of a copy of the
leakage deck at ff_hot and k = 7, with operating points at 0, 0.05, 0.1,
0.25 and 0.5 V. No circuit change was tried, because the mean meets the
budget.

The sweep makes the leakage bench slower. One run takes about 40 s on one
core, against about 2 s before, because every step of the DC sweep ends in
a gmin stepping. The 13 codes at ff_hot took 3 min 12 s of wall time on
three cores, 8 min 47 s of CPU time. Three failures were met on the way.

11.1 Steps of 5 mV took 70 s a run
  The first version of the sweep used steps of 5 mV and took 5 min 54 s of
  wall time for the 13 codes on three cores. An iteration limit of 200 for
  the DC sweep (``itl2``) did not remove the gmin stepping at each step. A
  hand run of the deck at ff_hot and k = 7 gave a mean of 538.1 fA with
  5 mV steps, 539.9 fA with 10 mV steps (34 s) and 552.1 fA with 25 mV
  steps (17 s). The bench uses 10 mV.

11.2 Hand runs without the compatibility mode of signoff disagree
  signoff runs ngspice with the compatibility mode ``hsa``. A hand run of
  the same deck at ff_hot and k = 7 without it gave 7.80 fA into ``in``
  and 185.7 fA and 140.8 fA into the output at 0.25 V and 0.5 V, against
  7.62, 135.6 and 55.4 fA with it. Hand runs of the decks therefore use a
  ``.spiceinit`` holding ``set ngbehavior=hsa``, as did those above.

11.3 The extracted array renumbers its devices
  Once the drawn array entered the configuration, signoff simulated its
  extraction and every run of the plain deck failed with ``no such device
  or model name m.xmirror.xmidp.msky130_fd_pr__pfet_01v8``, because the
  extraction renumbers its devices (X0, X1, ...) and keeps only the net
  names. The leakage bench is now a command bench, ``python3
  benches/leakage.py``, with the same name and rows. It reads the netlist
  that signoff hands it, finds in ``mirror_array`` the p and n devices
  whose drain and source join a group net (``igd``, ``ig0`` to ``ig4``,
  ``ogd``, ``og0`` to ``og6``) to ``in`` or ``out``, and fails if any of
  the 14 nets lacks either. It fills the marked lines of
  ``benches/leakage.sp`` with the channel-current probes of those devices,
  summed over fingers, runs ngspice and passes the figures on. Any ngspice
  error in the log voids the run, since a failed ``let`` keeps its old
  value. Both netlists give one p and one n device for each group net.

  The table below is from ``signoff sim -j 3 signoff/alc.toml leakage
  --corner ff_hot --at code=0,6,12`` on the extraction and the same command
  with ``--schematic``, in fA.

  ====  ==========  =======  =======  ========  =========  ========  ========
  k     Netlist     in       in test  out 0 V   out 0.25   out 0.5   mean
  ====  ==========  =======  =======  ========  =========  ========  ========
  0     extracted   +1.2     +2.3     +635      +48        +43       +92
  0     schematic   +3.0     +3.0     +624      +52        +47       +95
  6     extracted   +5.0     +7.0     +5066     +120       +51       +482
  6     schematic   +7.3     +8.6     +5054     +124       +54       +484
  12    extracted   +8.6     +10.6    +5606     +132       +52       +537
  12    schematic   +11.2    +13.2    +5593     +136       +55       +540
  ====  ==========  =======  =======  ========  =========  ========  ========

  The schematic figures equal those of the first table of this section at
  k = 0, 6 and 12, so the probes found by net read the same devices that
  the deck named before. On the extraction ``in`` takes 1.8 to 2.6 fA
  less, the ramp mean is 0.5% to 2.8% lower and ``v(in)`` agrees within
  1 mV. The extraction carries the drawn junction areas and perimeters;
  whether they explain the difference was not checked. The three codes
  took 97 s of wall time on three cores with the extraction (206 s of CPU
  time, Magic included) and 50 s on the schematic, so the 10 mV steps are
  kept.

  The full rows, ``signoff sim -j 4 signoff/alc.toml leakage --corner
  ff_hot --at code=0,1,2,3,4,5,6,7,8,9,10,11,12`` on the extraction, took
  3 min 41 s of wall time on four cores, 12 min 18 s of CPU time. Both rows
  are met: ``in_leakage`` lies between +1.2 fA (k = 0) and +8.6 fA
  (k = 12), and ``ramp_leakage`` between +92 fA (k = 0) and +537 fA
  (k = 7 to 12). The figures, in fA:

  ====  =======  =======  ========  =========  ========  ========
  k     in       in test  out 0 V   out 0.25   out 0.5   mean
  ====  =======  =======  ========  =========  ========  ========
  0     +1.2     +2.3     +635      +48        +43       +92
  1     +2.4     +3.1     +1437     +60        +45       +159
  2     +2.6     +3.5     +2238     +72        +46       +226
  3     +3.9     +4.8     +3038     +84        +47       +293
  4     +3.9     +5.0     +3833     +96        +48       +360
  5     +4.2     +5.5     +4463     +108       +49       +423
  6     +5.0     +7.0     +5066     +120       +51       +482
  7     +5.8     +7.4     +5606     +132       +52       +537
  8     +5.6     +7.4     +5606     +132       +52       +537
  9     +6.5     +7.6     +5606     +132       +52       +537
  10    +5.9     +7.8     +5606     +132       +52       +537
  11    +7.1     +8.6     +5606     +132       +52       +537
  12    +8.6     +10.6    +5606     +132       +52       +537
  ====  =======  =======  ========  =========  ========  ========

.. ═════════════════════════════════════════════════════════════════════════
.. layout_runs.rst
.. Drawn leaf cells: checks, centroids and failures
.. ═════════════════════════════════════════════════════════════════════════

Layout runs
===========

The mirror array is drawn by ``layout/mirror_array.tcl`` from the table in
``layout/placement.tcl``, as the ALC architecture plan, section 6, asks.
The placement, the straps and the reasons for the pitches are in those two
files. The seven other leaf cells are drawn the same way, each by its own
script under ``layout/``, as section 10 of the plan asks, and each has a
sign-off configuration of its own with one row on the block alone
(sections 5 and 6). The figures below come from the commands of section 1.

1. Commands
-----------

::

    make layout                                               # 0.9 s
    signoff extract signoff/mirror_array.toml mirror_array    # 15 to 18 s
    signoff run signoff/mirror_array.toml                     # 40 to 50 s
    $PYTHON_EXE layout/plot.py mirror_array                   # 0.4 s
    signoff run signoff/CELL.toml                             # 7 to 10 s

``make layout`` draws all eight cells in about 6 s. For the seven small
cells ``signoff run`` takes 7 to 10 s of wall time each.

``make layout`` writes ``build/layout/mirror_array.gds`` and prints the
centroids and the size. Within ``signoff run``, partly in parallel, DRC
takes 25 to 40 s, LVS and extraction about 18 s each, the row at three
corners about 20 s and the planted fault 15 to 19 s.

2. Results
----------

``signoff run signoff/mirror_array.toml`` ends in ``SIGNOFF PASS``.

- DRC: zero errors in the kit's KLayout deck and in Magic's full rules.
- LVS: 508 devices and 41 ports match. The 60 dummies (180 devices, all
  terminals on vdd) are dropped as shorted.
- Size: 493.00 x 373.65 um, 0.184 mm2 (the area figure, 184,270 um2,
  counts the implant around the substrate ring).
- Row ``ratio_k0``, copy-ratio error at k = 0 with 23.4 pA in, on the
  extraction: +0.0235% at tt, +0.0100% at ss_cold, +0.0224% at ff_hot,
  against the limit of 2%. The schematic gives +0.0234%, +0.0100% and
  +0.0086%. No mismatch is simulated.
- Planted fault ``edge_gate_row`` (the edge gate of input group 3 given
  the row of group 2): caught by LVS, with seli[2] and seli[3] and their
  complements shorted.

The centroids, printed by ``make layout``, in um from the centre of the
160 units:

=====  =====  ========  ========
Group  Units  dx        dy
=====  =====  ========  ========
ID     1      -21.750   +8.500
I0     1      -21.750   -8.500
OD     1      +21.750   -8.500
O0     1      +21.750   +8.500
I1-I4  2-16   0.000     0.000
O1-O6  2-64   0.000     0.000
=====  =====  ========  ========

The four single units take the four centre places, so each lies half a
pitch (43.5 by 17.0 um) off in x and in y, the limit of the plan's rule.

Capacitance from ``in`` in the extraction: 6.75 pF of wiring to vdd, and
23.5 fF in all to the cas lines, group nodes and selects, at most 2.2 fF
to any one net (caso[6]).

3. Failures, causes and fixes
-----------------------------

1. The first run stopped in Tcl with "can't use non-numeric string as
   operand": reading a group's row of the table into ``side`` overwrote the
   width of the block's edge. The column is now read into ``group_edge``.
   Magic exits with status 0 after a script error, so the make rule removes
   the GDS first and fails when none is written.
2. The centroid rule alone let a slip in the table through: an O6 place
   typed O5 gave groups of 33 and 63 units with centroids 4.6 and 2.4 um
   off centre, both within half a pitch. The script now also checks each
   group's size and that every place of a group of two or more has its
   point image in the same group, and writes no GDS when either fails.
3. The first cut put about 95 fF of cas lines and group nodes on ``in``,
   31 fF from og6 alone. Magic takes fringe from an m2 edge to poly up to
   8 um away, and the top tracks of each row ran 1 um below the gates.
   Widening the vdd m1 strip between tracks and gates over the gate ends
   lowered og6 from 31 to 27 fF only. A vdd m1 plane over both gates of
   every unit took the sum to 23.5 fF, and raised the wiring from ``in``
   to vdd from 4.27 to 6.75 pF, under 10% of the plan's 70 pF of gate on
   ``in``.

4. Open
-------

- The block is 0.184 mm2 against the plan's estimate of about 0.07 mm2:
  the ten tracks take 6.6 of each 17 um row, the dummy ring takes 60 of
  220 places, and each edge is 29 um wide.
- The substrate is tied only by the ring around the array's well and the
  taps of the edge gates; no latch-up rule was run.
- Antenna rules are not run. Metal density is not checked.
- The row runs without mismatch; the ratio spread on the extraction is not
  yet run.

5. Leaf cells
-------------

Each cell is a row of pfets over a row of nfets from the kit's generators,
with no guard ring on the devices, m1 tracks in the channel between the
rows, m2 stubs from every signal terminal to its track, and a tap strip
with its rail along each row. Ports are labelled on m1. The comparator's
input pair is drawn dummy, P, N, N, P, dummy, each side as two W = 2,
L = 2 halves sharing diffusion, with both centroids at (4.990, 10.710) um.
The dummies have gate, source and drain on ``tail``, the pair's well. The
ramp capacitor is eight 24.45 x 24.45 um MIM units in two rows of four, the top
plates joined on m4 between the rows and the bottom plates in m3 on
``vss``, so the bottom plate's 92 fF to the substrate lands on ground. The
bias cell places the bias diode, its copy, the cascode diode and the
filter device in one column with the same orientation. A common-centroid
pair would need the 2/8 diode split in two, and the kit's binned pfet
model put such a split 44 mV above the whole device at tt and 5 nA.

The table below gives each cell's size, its row and the row's figure at
tt, ss_cold and ff_hot on the capacitance-only extraction, from ``signoff
run signoff/CELL.toml`` in the CI run of commit b55cc60. Every cell has
zero DRC errors and an LVS match. On commit e4403cf, before the changes
of this section and of design note 36, the comparator took 6.71, 6.33
and 7.29 us and missed its row, and the ramp capacitor gave 10.60, 11.84
and 9.41 pF against a limit that then held the fringe.

=============  =================  ======================  ==================  ==============================
Cell           Size, um           Row                     tt / ss_cold /       Limit
                                                          ff_hot
=============  =================  ======================  ==================  ==============================
comparator     45.50 x 25.69      delay at 0.2 mV/us, us  5.66 / 5.28 / 6.21  at most 6.5
one_shot       89.27 x 14.88      pulse width, us         2.33 / 2.38 / 2.32  0.2 to 3.0
reset_switch   7.92 x 6.12        residue on 10 pF, mV    -1.08 / -0.91 /     within 2
                                                          -1.26
ramp_cap       114.16 x 53.30     capacitance, pF         10.14 / 11.34 /     8.93 to 11.37
                                                          9.01
bias           27.20 x 42.80      vcas - pbias, mV        -11.47 to +6.77     -150 to +25
                                                          over 30 samples a
                                                          corner
input_switch   78.30 x 19.60      leakage into in, fA     +2.86 at ff_hot     within 40
select_driver  161.82 x 10.80     line level error, uV    0.009 / 0.003 /     at most 1000
                                                          0.114
=============  =================  ======================  ==================  ==============================

The limits come from the ALC's own budgets, each written beside its row.
The comparator, the one-shot and the release share the reset row's 10 us
as 6.5, 3 and 0.5 us. The one-shot must outlast the 0.15 us that the reset
switch takes at ss_cold to bring 12.1 pF within 2 mV. The residue limit
is the specification's reset residue row, held at every corner. The ramp
capacitor's limit is the kit's MIM spread of 12% about 10.15 pF. The
bias cell's limit is the headroom of the mirror run document, section 10,
less a few mV of margin. The input switch takes the project's own leakage
row for ``in``, and the select driver a level error of 1 mV, which moves a
unit's drain, and so its ratio, by under 0.0001%.

The planted fault ``comparator_dummy_net`` ties the gates of the pair's
dummies to ``inp``. LVS catches it with one pfet more in the layout than
in the schematic.

The comparator missed its row in the table above, 1.2 to 1.8 us slower
than its schematic (5.17, 5.07 and 5.45 us in the same bench by ``signoff
sim``). With the extracted devices and no wiring it took 4.70 us at tt.
``second`` follows the first stage with a lag of its capacitance times
its output resistance, so each fF of its 2.7 fF of wiring cost 0.57 us at
tt and 0.70 us at ff_hot. Even with all of that wiring taken out of the
netlist it took 5.18 us at tt and 5.42 us at ff_hot, so the layout alone
could not meet the row with margin. A third MSOURCE unit alone set 15 nA
against the 10 nA that MGAIN copies at balance, and the output had not
risen 28 us after the crossing. The cell now has a second MSENSEP unit,
10 nA in all. ``sense`` rises faster and reaches half supply with
``second`` within a few mV of ``first``, where one unit let ``second``
fall 68 mV below it. The drawn cell is 45.50 x 25.69 um and takes 5.66,
5.28 and 6.21 us at tt, ss_cold and ff_hot, and its schematic 4.26, 4.15
and 4.51 us. The extra unit raises the analog power at tt from 73.54 to
82.49 nW against 100 nW.
The one-shot's pulse is about 21% longer than its schematic's in the same
bench by ``signoff sim`` (1.93, 1.91 and 1.96 us), from about 9 fF of wiring on
``width_ramp`` against 45 to 50 fF of MIM and detector gates. The same
schematic gives 2.16 us in the one-shot's own bench of the reset loop,
whose bias and load differ; that difference is not traced. With every
leaf cell simulated from its extraction, the reset time at ss_cold is
8.12 us against 10 us, with the comparator
taking 5.40 us and the pulse 2.72 us.

6. Leaf cell failures, causes and fixes
---------------------------------------

1. The kit's generators drew devices at 1/200 scale with Magic's units set
   to microns, because they read the box in internal units. Every script
   switches to internal units around each generator call.
2. Via1 on 0.23 to 0.3 um lines broke the via and m2 enclosure rules. Each
   via1 gets 0.32 um pads of m1 and m2.
3. The kit's m1 gate pad of the 0.15 um devices is 0.067 um2, under the
   0.083 um2 area rule. The pads are widened outward.
4. The MIM's via stack sat 0.8 um from the bottom plate, which needs
   1.2 um, because the generator centres the whole drawing, contact strip
   included. The scripts read the plate from the cell's box.
5. The first comparator passed DRC and LVS but took 17.3 to 21.0 us, with
   one device a cell, a trunk band and long m2 tracks. Fingers now share
   diffusion strips, the drain of the second stage's source sits over the
   gain device's drain, and ``second`` is one short track. The delay at
   ff_hot went from 21.0 to 7.29 us over five cuts.
6. The first one-shot gave a pulse 46% long: its ramp tracks ran 50 um to
   capacitors at the row's end, beside ``pbias`` and ``width_n``. The
   capacitors now stand beside their detectors, which brought it to 21%.
7. The bias cell broke the latch-up rule with one well tap 22 um from a p
   diffusion, over the 15 um allowed. Taps now run up both sides and
   across the top.
8. The ramp capacitor read 11.87 pF at ss_cold against a limit of the
   MIM spread alone, because Magic extracts 55 fF between the plates of
   each kit unit beside the model's own perimeter term. Moving m3 out from
   under the top bus took the fringe from 490 to 462 fF only. The limit
   first carried the fringe. The units are now drawn 24.45 um square, so
   the cell lands the schematic's 10.15 pF at tt, and the limit is the MIM
   spread alone (design note 36).
9. signoff's LVS drops dummies whose drain, gate and source share a net as
   shorted without reading their body, so dummies all on ``inp`` with the
   body on ``tail`` would pass, though they load ``inp``. The planted fault
   therefore ties only the dummies' gates to ``inp``, which LVS does catch.


7. The whole core on its extraction
-----------------------------------

``signoff/alc.toml`` gives every leaf cell its layout, so each bench of the
ALC simulates the capacitance-only extraction of all eight cells. The wire
loads of the core netlist are all between blocks (``pd``, ``itest``,
``ramp``, ``vref``, ``pbias``, ``trip``, ``rst`` and ``pulse``), and no leaf
extraction carries them, so every one stays until a drawn top level joins
the cells.

The first CI run on the extracted core, on commit 30702ff, met 18 of the
23 rows and caught one of the three planted faults of the ALC. The causes
and fixes were:

1. The model parameter bench refused five of its runs at 70 C with
   "edges out of order". The ramp's lowest point after a reset, which the
   bench searches from the reset switch's release on, now comes 0.5 ns
   after the release, and ngspice's ``echo`` prints both at six digits, so
   the two read alike. The order check now lets them be equal. ``signoff
   sim signoff/alc.toml model_sweep --corner tt --at vdd=1.62 --at
   temp=70`` then gave 0.594%, and 1.385% over the five samples.
2. The reading run at ff_hot, 0 C and 1.98 V lost its point at k = 7 and
   2 nA, whose operating point failed every gmin and source step and fell
   back to a transient one. A scratch deck of that point solved at once
   with a gmin of 1e-14 S, which k = 12 already used. k = 7 now takes it
   too, in its trim and its readings. The same ``signoff sim`` point then
   gave 0.190%, and 0.539% over the five samples.
3. The chip bench at tt was refused because its ramp fell 1.03 mV at
   41 ns, outside any whole pulse. The nodeset on the one-shot's ``fire``
   left the operating point in a pulse, whose end released the reset
   switch onto the empty ramp. The bench now holds ``fire`` at 0 V by an
   initial condition, as the fixture does (design note 35), and ``signoff
   sim signoff/alc.toml chip --corner tt`` gave +6.293%.
4. Two planted faults patched schematics that the core no longer
   simulates. The wide pulse capacitor left the reset time within its
   limit, and the single test switch was not judged, because its row
   already failed without it. Both now patch the placement table of the
   drawn cell and draw it again. On patched copies the reset time at
   ss_cold came to 20.88 us, and the model reading at ff_hot, 70 C and
   1.98 V to 4.08%.
5. The bench time summary stopped on the seven new configurations, which
   plant no fault, because it found no faults folder. It now prints that
   the faults check did not apply, as the report says.

The CI run of commit b55cc60 met all 23 rows on the extracted core and
caught all three planted faults of the ALC, so ``signoff run
signoff/alc.toml`` ended in SIGNOFF PASS, and each of the eight cell
configurations ended in SIGNOFF PASS too. README, section 2, and the
datasheet, section 4, give the figures.

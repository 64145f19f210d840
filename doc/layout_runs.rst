.. ═════════════════════════════════════════════════════════════════════════
.. layout_runs.rst
.. Drawn mirror array: checks, centroids and failures
.. ═════════════════════════════════════════════════════════════════════════

Layout runs
===========

The mirror array is drawn by ``layout/mirror_array.tcl`` from the table in
``layout/placement.tcl``, as the ALC architecture plan, section 6, asks.
The placement, the straps and the reasons for the pitches are in those two
files. The figures below come from the commands of section 1.

1. Commands
-----------

::

    make layout                                               # 0.9 s
    signoff extract signoff/mirror_array.toml mirror_array    # 15 to 18 s
    signoff run signoff/mirror_array.toml                     # 40 to 50 s
    $PYTHON_EXE layout/plot.py mirror_array                   # 0.4 s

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

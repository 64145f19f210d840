.. ═════════════════════════════════════════════════════════════════════════
.. datasheet.rst
.. ALC ambient-light-to-digital converter datasheet
.. ═════════════════════════════════════════════════════════════════════════

ALC ambient-light-to-digital converter
======================================

1. Description
--------------

The ALC converts 16 pA to 128 nA of photodiode current into a range code
and a period count for a SKY130 microcontroller. It runs from one supply of
1.62 to 1.98 V on 1.8 V devices, from 0 to 70 C. Its analog power is
82.49 nW at 1.8 V, 27 C, typical process and 1.6 nA of photocurrent (CI
run of commit b55cc60), against a limit of 100 nW at that point, which is
the only point where the specification binds power and the only one where
the project measures it. Elsewhere 100 nW is no bound: leakage and bias
currents rise at the fast corner and with temperature, and there the power
may exceed 100 nW. Its analog core is built from the kit's devices on
sky130A, and its conversion control is SystemVerilog for sky130_fd_sc_hd.

The photocurrent enters a reconfigurable PMOS mirror of 160 unit cells, 32
on the input side and 128 on the output side. A range code k of 0 to 12
sets the copy ratio to 2^(7-k), from 128 down to 1/32, so the mirror output
stays between 2 and 4 nA on every range. Each group of units reaches the
input or output node through a series switch that is open whenever the
group is unused, so the leakage of unused cells never reaches either node.
The output charges a 10 pF MIM capacitor. When the ramp reaches the 0.5 V
reference, a two-stage PMOS-input comparator trips, a current-starved
one-shot fires a reset pulse of fixed width, and an NMOS switch empties the
capacitor.

The conversion control counts a 32.768 kHz clock over 4 or 32 ramps by
reciprocal counting. It moves k by one step whenever the ramp period leaves
its window of 32 to 128 clocks, with a timeout, and reports the range code
and the clock count of each conversion. Firmware turns the pair into a
current with one of 13 gain words that a tester procedure derives at 27 C
and 1.8 V. A test mode takes a forced current from a test pin in place of
the photodiode, forces the range code from pins and brings the raw pulse
stream out.

2. Block diagram
----------------

The signal path is shown below. The select lines and the test-mode line
are driven by the conversion control through the select driver.

::

   pd ──┐                                   vref ─────────┐
        ├─ input_switch ── in ── mirror_array ── ramp ──┬─ comparator ── one_shot ─┬─ pulse ──> alc_ctrl
  itest ┘      ▲                  ▲  seli/selo          ├─ ramp_cap (10 pF)       │
               tm           select_driver <── alc_ctrl  └─ reset_switch <── rst ───┘
   ibias ── bias ── pbias (comparator, one_shot)

Every leaf cell is drawn. The mirror array is common-centroid with a
ring of dummy units, and the comparator's input pair is common-centroid
(P, N, N, P) with a dummy at each end. The layouts are plotted in section 9.

3. Pins
-------

The analog core has the pins listed below.

==========  =====  ===========================================================
Pin         Dir    Function
==========  =====  ===========================================================
vdd         power  supply, 1.62 to 1.98 V
vss         power  ground
pd          in     photodiode cathode, anode on vss; the photocurrent leaves ``pd``
itest       in     test current, in test mode only: the tester draws it out of
                   ``itest`` to vss, as the photocurrent leaves ``pd``; the
                   settle times of section 6 hold with 5 pF on ``itest``
vref        in     0.5 V reference
ibias       in     5 nA bias current, drawn out of ``ibias`` to vss
seli[4:0]   in     input group selects, from ``alc_ctrl``
selo[6:0]   in     output group selects, from ``alc_ctrl``
tm          in     test mode, from ``alc_ctrl``
ramp        out    ramp capacitor node, for probing only
pulse       out    ramp end, one pulse of about 2 us a ramp, to ``alc_ctrl``
==========  =====  ===========================================================

The conversion control ``alc_ctrl`` has the ports listed below. Digital
levels are 1.8 V, and every output changes on the rising edge of ``clk``.

============  ===  =====  ====================================================
Port          Dir  Width  Function
============  ===  =====  ====================================================
clk           in   1      32.768 kHz clock
rst_n         in   1      asynchronous reset, active low, released through two flip-flops
pulse         in   1      ramp end from the core
ramps32       in   1      conversion length, 0 for 4 ramps and 1 for 32 ramps
test_mode     in   1      test mode
test_code     in   4      range code forced in test mode
seli, selo    out  5, 7   thermometer selects of the mirror
tm            out  1      test mode to the input switch
code          out  4      range code of the last result
count         out  16     clock count of the last result
n32           out  1      conversion length that ``count`` belongs to
valid         out  1      result strobe, one clock high
under         out  1      k = 0 timed out (darkness), count is 0
over          out  1      k = 12 still too fast (overload), count is the last period
code_refused  out  1      ``test_code`` above 12, which is held at 12
pulse_out     out  1      the raw pulse stream, in test mode only
============  ===  =====  ====================================================

4. Electrical characteristics
-----------------------------

The operating conditions and the main functional figures are given below.
They follow from the design and hold at every corner.

=================================  ===========================================
Parameter                          Value
=================================  ===========================================
supply                             1.62 to 1.98 V
temperature                        0 to 70 C
photocurrent                       16 pA to 128 nA
ranges                             13, copy ratio 2^(7-k) for k = 0 to 12
mirror output                      2 to 4 nA by design, 1.25 to 5 nA in the window
ramp                               10 pF MIM capacitor to the 0.5 V reference
conversion                         4 or 32 ramps, 3.9 to 125 ms
count quantisation                 at most 1/128 (N = 4) or 1/1024 (N = 32)
clock                              32.768 kHz
bias                               5 nA, 0.5 V reference
=================================  ===========================================

The table below holds every row of the specification and the project's own
rows, against the specification's limits, at the three corners of the
sign-off: tt (tt, 1.8 V, 27 C), ss_cold (ss, 1.62 V, 0 C, resistors and
capacitors high) and ff_hot (ff, 1.98 V, 70 C, resistors and capacitors
low). Rows with supply and temperature points run each corner at 0 and
70 C and at 1.62 and 1.98 V, and the mismatch rows add five samples at tt.
Each cell gives the figure furthest from zero at that corner, and Points
the number of runs behind the row. Source says whether the figure comes
from the model, from the core with every leaf cell simulated from its
capacitance-only extraction, from the RTL or from the routed netlist of the
conversion control. The wire loads between the cells are estimates, since
the top level is not drawn yet. The logic and flow rows run once and stand
under tt. Every figure of the table comes from the CI run of commit
0e2e8ce (``.ci/run`` on a fresh clone with an empty HOME, which runs
``signoff run signoff/alc.toml``), and every row that the CI run of
b55cc60 also held gave the same figure there. The table is printed by
``python3 doc/characteristics.py build/signoff/alc signoff/alc.limits.toml
signoff/alc.toml`` from that run folder.

======================  ===============  =========  =========  ========  ======  ============================
Row                     Limit            tt         ss_cold    ff_hot    Points  Source
======================  ===============  =========  =========  ========  ======  ============================
linearity               within ±1 %                            0.4965    1       extracted core
reading                 at most 2 %      0.2052     0.1855     0.229     12      extracted core
reading_mismatch        at most 2 %      0.855                           20      extracted core
reading_model           at most 2 %      0.7525     0.7134     0.7936    12      model
reading_model_mismatch  at most 2 %      1.443                           20      model
ratio_sigma             at most 2 %      0.8681                          13      extracted core
reset_time              at most 10 us               8.125                1       extracted core
reset_residue           within ±2 mV                -0.7637              1       extracted core
testmode                within ±0.2 %    2.575e-06  7.589e-05  5.04e-05  3       extracted core
power                   at most 100 nW   82.49                           1       extracted core
model_agreement         within ±0.5 %    -0.01833   -0.01439   -0.03948  3       model against extracted core
conversion_tt           within ±10 %     6.293                           1       extracted core
conversion              within ±30 %     6.293      18.1       -5.518    3       extracted core
logic_bench             at most 0        0                               1       RTL and model
logic_reset             at most 0        0                               1       RTL
flow_setup              at least 0 ns    16.15                           1       routed netlist
flow_hold               at least 0 ns    0.1333                          1       routed netlist
flow_violations         at most 0        0                               1       routed netlist
reading_stretch         at most 1 %      0.2052     0.1855     0.229     12      extracted core
reading_model_stretch   at most 1 %      0.7525     0.7134     0.7936    12      model
noise_stretch           at most 0.2 %    0.02069    0.02445    0.02282   3       extracted core
powerup_reset           at most 3 us     2.704      2.741      2.709     3       extracted core
powerup_period          at most 1 %      0.005054   0.005693   0.002538  3       extracted core
in_leakage              within ±40 fA                          9.201     13      extracted core
ramp_leakage            within ±2000 fA                        537.3     13      extracted core
supply_gain             at most 0.2 %    0.006951   0.007      0.007085  12      extracted core
reading_model_hot       at most 2 %                            0.7936    1       model
======================  ===============  =========  =========  ========  ======  ============================

The reading rows use the firmware formula of section 7. At N = 4 one clock
of the count is 1/128 to 1/512 of the reading, up to 0.78%, and it makes
most of the model's error at N = 4. The model's worst point, 0.794% at
ff_hot, 70 C and 1.98 V, is a reading at N = 4, and over the five mismatch
samples it reads within 1.443%. The transistor readings, whose error is
read from the ramp periods without the count's quantisation, stay within
0.229% at the corner points and 0.855% over the samples.

Each leaf cell is also signed off alone on its extraction, with zero DRC
errors, an LVS match and one row, as listed below from the same CI run.

=============  ==================  ==============================  =========================  ================
Cell           Size, um            Row                             tt / ss_cold / ff_hot      Limit
=============  ==================  ==============================  =========================  ================
mirror_array   493.00 x 373.65     ratio error at k = 0, %         +0.023 / +0.010 / +0.022   within 2
input_switch   78.30 x 19.60       leakage into in, fA             +2.86 at ff_hot            within 40
select_driver  161.82 x 10.80      select line level error, uV     0.009 / 0.003 / 0.114      at most 1000
bias           27.20 x 42.80       vcas - pbias, 30 samples, mV    -11.47 to +6.77            -150 to +25
comparator     45.50 x 25.69       delay at 0.2 mV/us, us          5.66 / 5.28 / 6.21         at most 6.5
one_shot       89.27 x 14.88       pulse width, us                 2.33 / 2.38 / 2.32         0.2 to 3
ramp_cap       114.16 x 53.30      capacitance, pF                 10.14 / 11.34 / 9.01       8.93 to 11.37
reset_switch   7.92 x 6.12         residue on 10 pF, mV            -1.08 / -0.91 / -1.26      within 2
=============  ==================  ==============================  =========================  ================

5. Conversion
-------------

5.1 Ranging
~~~~~~~~~~~

After reset k is 7. A ramp period of fewer than 32 clocks raises k by one
step. No pulse within 128 clocks is a timeout, which lowers k by one step.
A timeout at k = 0 gives a result with ``under`` set and a count of 0, and
a period under 32 clocks at k = 12 gives a result with ``over`` set. The
window spans a factor of 4, twice the step between ranges, so adjacent
ranges overlap and no input hunts between two codes.

5.2 Hold-off
~~~~~~~~~~~~

A change of k moves the common gate of the mirror, which then settles with
a time constant of C_in n U_T / I_in, about 0.25 s at 16 pA. Counted in
ramps this time constant depends on k alone, so each change of k, each
timeout and each flagged period starts a hold-off of H(k) ramps in which no
period is judged. The first period after the hold-off that lies in the
window starts the conversion. H(k) holds the first result within 0.3% of
the settled reading. A change of mode or of test code, and a change of k
that adds or removes input units (k above 7 before or after), moves the
gate further and takes the long table. The ramp in progress at the change
is counted on top of both.

The hold-off for each code is given in the table below, in ramps.

====  ==========  ==========  =================
k     Ratio       H(k)        Long table H(k)
====  ==========  ==========  =================
0     128         828         979
1     64          414         610
2     32          207         353
3     16          104         204
4     8           52          118
5     4           26          69
6     2           13          40
7     1           7           23
8     1/2         4           14
9     1/4         2           8
10    1/8         1           5
11    1/16        1           3
12    1/32        1           2
====  ==========  ==========  =================

5.3 Result timing
~~~~~~~~~~~~~~~~~

A conversion lasts 4 or 32 ramps of 32 to 128 clocks, that is 3.9 to
15.6 ms for 4 ramps and 31 to 125 ms for 32 ramps. ``ramps32`` is latched
when a conversion starts, and a change abandons that conversion. The count
is the sum of the periods, so one clock of quantisation is at most 1/128 of
the reading at N = 4 and 1/1024 at N = 32. After a result the next
conversion starts at once on the same range, so results follow each other
every N ramps while the light is steady.

At power-up the gate capacitance of the array couples the common gate to
the rising supply, so the gate comes up above its settled level, and the
photocurrent alone must discharge it before the mirror carries its share.
On the extracted core, at k = 7 and 1.6 nA after a supply ramp of 100 us,
the gate stood 0.512 V above its settled level at tt (1.428 V against
0.916 V), 0.539 V at ss_cold and 0.498 V at ff_hot (power-up bench in the
CI run of commit 9c9e0d9). The model starts the gate 0.51 V above its
settled level, the figure of the power-up run on the schematic core at tt
(reset loop run document, section 9), which the extracted core repeats at
that point. The start at other codes and currents and after other supply
ramps has not been run, and the first result after power-up has been
timed on the model only. On the model the first result at 16 pA comes
6.13 s after reset, on k = 0 and already settled, since the next eleven
results read the same count within one clock. At 0.9 nA the model walks
down to k = 5 before the gate has settled and gives its first result
356 ms after reset. Both figures come from the model with its typical
parameters at commit b01bc37 (``vvp -n build/model/convert.vvp
+current=16e-12 +results=12`` and ``make convert_model``); they are not
the core's, whose first result at 16 pA depends on a start that has not
been run.

6. Tester procedure
-------------------

The gain words are derived once a part at 27 C and 1.8 V. The tester holds
``test_mode`` high, sets ``ramps32`` high, draws a current I_force out of
``itest`` with a current sink to vss, in the direction in which the
photocurrent leaves ``pd``, and sets ``test_code`` to each code in turn,
from 12 down to 0, because at the high codes the gate settles within
milliseconds from any earlier state. At each code it waits for the settle
time given below, discards every result that started before that time and
every result with ``under`` set, and sums the counts of the following 32
ramps. The word of each code is

    G[k] = I_force[k] * (count[k] / N - D),

in ampere clocks, where N is the number of ramps summed and D = 0.2097
clocks is the design constant of section 7. ``test_mode`` is then released
and ``itest`` left open or tied to vss.

The mirror's input is a PMOS diode from vdd, so current can only leave
``itest``, from vdd through the mirror: a current pushed into the pin is
not mirrored. The forced current puts the mirror output at 3 nA, the
middle of the window. The tester path may leak at most 0.1% of the forced
current, which moves the word by at most 0.1% (23 fA at k = 0 moved it by
0.098% on the model in ``make test``). The force current, settle time and
the leakage allowed at each code are given below.

====  ===============  ==========  ===============
k     I_force          Settle, s   Leakage allowed
====  ===============  ==========  ===============
12    96 nA            0.1         96 pA
11    48 nA            0.0033      48 pA
10    24 nA            0.0058      24 pA
9     12 nA            0.010       12 pA
8     6 nA             0.018       6 pA
7     3 nA             0.030       3 pA
6     1.5 nA           0.053       1.5 pA
5     750 pA           0.092       750 fA
4     375 pA           0.16        375 fA
3     187.5 pA         0.28        188 fA
2     93.75 pA         0.49        94 fA
1     46.88 pA         0.85        47 fA
0     23.44 pA         1.47        23 fA
====  ===============  ==========  ===============

The settle time is 2 s (16 pA / I_force)^0.8, seven time constants of the
gate, and the first code waits at least 0.1 s after power-up. The settle
times hold with 5 pF on ``itest``, as in every run of the project. In test
mode ``itest`` joins the common gate, so the tester's capacitance adds to
the gate's own, and every settle time grows in proportion to the gate's
capacitance plus the tester's. At k = 0 the gate holds about 102 pF of
its own (104.2 pF with the photodiode's 2 pF at 16 pA and tt, tau bench
on the extracted array, ranging run document, section 7), so 100 pF on
``itest``, which a probe card and its cable can reach, makes the k = 0
settle time about 1.9 times as long. A tester with more than 5 pF on
``itest`` scales each wait by (C_gate + C_tester) / (C_gate + 5 pF); a
shorter wait leaves part of each code's gate step in its word. The
procedure runs as a cocotb test against the model (``tester/procedure.py``,
run by ``make test``).

7. Firmware formula
-------------------

Firmware reads a current from each result that has neither ``under`` nor
``over`` set as

    I = G[code] / (count / N - D),

with N = 32 when ``n32`` is set and 4 otherwise, and D = 0.2097 clocks.
A result with ``under`` set reads as below 16 pA, and a result with
``over`` set as above 128 nA. The gain words hold the gain error of each
code, the capacitance and the comparator's offset.

Each ramp lasts C Vref / I_out plus a dead time, from the threshold
crossing to the start of the next ramp (comparator delay, one-shot and
reset), which does not scale with the current. D is a design constant,
the same for every part: 6.4 us at 32.768 kHz, the dead time at tt, 27 C
and 1.8 V of the core before its comparator and one-shot were drawn (the
model's parameter bench in the CI run of commit c6646ee gave 6.31 to
6.68 us over the ramp slopes of the window). The extracted core's dead
time is longer. Its reset time row, which times the same interval, gives
8.12 us at ss_cold (section 4), and at tt the drawn comparator's delay
and one-shot's pulse in their own cells' rows add up to 7.99 us (CI run
of commit b55cc60). The readings of section 4 were taken with D as given
and meet every row. The simpler reading G[code] * N / count, with the
words taken as I_force * count / N, holds the dead time right at the trim
current only and reads up to 0.6% low at the fast edge of the window; on
the records of the CI run of commit c6646ee, the constant brought the
model's worst error at N = 32 from 0.59% to 0.24% and the transistors'
from 0.32% to 0.20% (reading run document, section 8).

8. Integration notes
--------------------

The photodiode is connected between ``pd`` and vss. Its junction
capacitance was 2 pF in every run. Its dark current is not subtracted, and
at 70 C it adds to the reading. ``ibias`` needs a 5 nA sink and ``vref`` a
0.5 V source. ``itest`` is isolated by two switches in series in normal
mode and can stay tied to the tester or to vss.

The logic needs the 32.768 kHz clock running whenever a conversion is
wanted. ``rst_n`` may be held low from power-up with every other input
unknown. ``test_code`` is taken only once it has read the same for two
clocks, so its bits may change on different clocks. A value above 12 is
held at 12 and sets ``code_refused``.

The range chosen depends on the history of the light, because adjacent
ranges overlap, so firmware must always use the ``code`` of the result and
never assume a code from the current. The first result after a step in
light comes after the hold-off of the range reached, and a step within a
range, with no change of k, settles with the time constant of the gate.
Below about 100 pA the reading after such a step should be taken from a
conversion that starts 2 s (16 pA / I)^0.8 after the step, which the
readings of section 4 do.

9. Plots
--------

The reading error after trim against the photocurrent is plotted below for
every nominal corner point of the model sweep, at N = 4 and N = 32, with
the worst corner point drawn bold. The sawtooth is the quantisation of the
count, one clock in 128 to 512 clocks at N = 4.

.. image:: reading_error.png

The ramp period at the range chosen is plotted below for the worst corner
point, at N = 32. Each code covers the window of 32 to 128 clocks, and the
rising and falling sweeps meet different codes where adjacent ranges
overlap.

.. image:: period.png

The layout of the mirror array is shown below, 493 by 374 um, with the
input and output groups placed common-centroid inside a ring of dummy
units.

.. image:: mirror_array_layout.png

The seven other leaf cells are shown below in the order of the signal
path. Each is a row of pfets over a row of nfets with its tracks between
them, except the ramp capacitor, whose eight MIM units stand in two rows
of four with their top plates joined on m4 between the rows. The reset
switch is a cell of its own, placed beside the capacitor when the top
level is drawn.

.. image:: input_switch_layout.png
.. image:: select_driver_layout.png
.. image:: bias_layout.png
.. image:: comparator_layout.png
.. image:: one_shot_layout.png
.. image:: ramp_cap_layout.png
.. image:: reset_switch_layout.png

The two curves are drawn by ``python3 doc/plots.py FOLDER 'run'`` from the
``readings.csv`` files of the model sweep in a signoff run folder, and the
layouts by ``$PYTHON_EXE layout/plot.py CELL`` from the GDS of ``make
layout``. The two curves were drawn from the folder of the CI run of
commit b55cc60, whose model parameters were extracted from the core with
every leaf cell extracted.

.. ═════════════════════════════════════════════════════════════════════════
.. ranging_runs.rst
.. Settling runs, hold-off table and logic cases
.. ═════════════════════════════════════════════════════════════════════════

Ranging runs
============

The conversion control judges the period between two ramp pulses against a
window of 32 to 128 clocks, both included. A period under 32 clocks raises
k by one step. A timeout, 129 clocks without a pulse, lowers k by one step,
or gives ``under`` at k = 0. A period under 32 clocks at k = 12 gives
``over``. Every change of k or mode and every timeout or flagged period
restarts a hold-off of H(k) ramps, during which no period is judged. The
first judged period inside the window starts a conversion of 4 or 32
ramps. Every circuit figure below comes from the schematic netlists of
``make cells`` at commit 7c0f5bd.

1. Settling of the common gate
------------------------------

The settling bench runs the whole core at 16 pA with the bench sources of
the fixture (supply through 2 ohm, ``vref`` through 10 kohm, 5 nA bias,
2 pF on the photodiode, test pin tied to vss through 100 ohm). The select
lines are driven through 2 kohm with 1 ns edges. Only ``selo[6]`` moves: k
steps from 1 to 0 at 1 ms and back to 1 at 151 ms, and the run ends at
251 ms.

The gate voltage is averaged over each whole ramp, which removes the ripple
from the ramp. Its decay rate between the two halves of each interval gives
the time constant. In weak inversion the gate recovers at a rate that
scales with the momentary gain, so the rate is corrected by the gain
deviation found in a fit of the periods. The period itself, as a multiple w
of the settled period, obeys dw/dt = (1 - w)/tau exactly, whatever the size
of the step, with tau = C_in n U_T / I_in. The fit of the periods to that
law with this tau gives the settled period and the gain step at the moment
of the change. Ramps more than 1% off the fit are left out and counted.

The table below gives the figures of
``signoff sim signoff/alc.toml settling --corner C`` at each corner. The
step is the mirror gain at the change against the settled gain. The bench
prints the 1-to-0 rows as ``step_pct``, ``tau_ms``, ``settled_clocks`` and
``tau_ramps``, and the 0-to-1 rows as ``step_back_pct``, ``tau_back_ms``,
``settled_back_clocks`` and ``tau_back_ramps``.

=======  ======  ======  ======  ==============  =============
Corner   Change  Step %  Tau ms  Settled clocks  Tau in ramps
=======  ======  ======  ======  ==============  =============
tt       1 to 0  +11.76  225.0   82.71           89.14
tt       0 to 1  -4.44   202.2   165.34          40.07
ss_cold  1 to 0  +10.47  215.5   93.90           75.21
ss_cold  0 to 1  -4.59   218.7   186.88          38.35
ff_hot   1 to 0  +12.17  264.2   72.63           119.21
ff_hot   0 to 1  -4.62   263.6   144.19          59.89
=======  ======  ======  ======  ==============  =============

The run at ss_cold left out three ramps of the first interval
(``odd_ramps = 3``) and merged one pulse that rose twice within 1.84 us
(``split_pulses = 1``, at 53.03 ms). The other runs left out none. Each run
takes 3 to 5 minutes on one core.

Stepping from 1 to 0 joins 64 output drains that sat near vdd to the ramp,
and the gate drops by about 4 mV at tt. The gain then reads 10.5 to 12.2%
high and recovers with a time constant of 216 to 264 ms at 16 pA. Stepping
back lifts the gate, and the gain reads about 4.5% low.

2. Hold-off table
-----------------

Both tau and the ramp period scale with 1/I_in, so tau counted in ramps is
the same across a range. It scales with the copy ratio, so
tau_r(k) = tau_r(0) / 2^k. The table is set from the largest tau_r(0) of
section 1, 119.8 ramps (ff_hot, the 0-to-1 step at k = 1 counted double).
It is largest at ff_hot, where tau is longer (higher U_T) and the ramp
shorter (lower MIM capacitance).

The worst start is the window edge. After any restart the first whole ramp
that does not time out lasts at most 128 clocks, and a range that converts
has a settled period of at least 32 clocks, so w is at most 4 at the end of
that ramp. While the gate approaches from that side every ramp lasts at
least one settled period, so after H more ramps w - 1 is at most
3 exp(-H / tau_r). The first valid result must lie within 0.3% of the
settled reading, which needs

    H(k) = ceil(tau_r(k) ln 1000) = ceil(6.91 tau_r(k)), and at least 1.

A change of k alone, a gain step of 12.2%, needs 3.7 tau_r. Its ramps are
at most 11% short, so the same H gives at least 6.1 tau_r.

The table below gives H(k) as set in the ``HOLDOFF`` parameter of
``alc_ctrl``, and the hold-off time at the bottom of each range at ss_cold
(93.9 clocks a ramp).

====  =======  ====  ==========
k     tau_r    H     time, s
====  =======  ====  ==========
0     119.8    828   2.37
1     59.9     414   1.19
2     30.0     207   0.59
3     15.0     104   0.30
4     7.49     52    0.15
5     3.74     26    0.075
6     1.87     13    0.037
7     0.94     7     0.020
8     0.47     4     0.011
9     0.23     2     0.006
10    0.12     1     0.003
11    0.06     1     0.003
12    0.03     1     0.003
====  =======  ====  ==========

The pulse that ends the ramp in progress at a restart is counted on top of
H(k), since that ramp is only part of a period. Fast ramps inside a
hold-off count toward it. A ramp shortened by a high gain carries less
settling, which the margin of the 12.2% case covers, and restarting on fast
ramps would hold a bright input at its range for ever.

3. Conversion control changes
-----------------------------

The table below lists what changed in ``alc_ctrl``. The port list and its
order are unchanged.

==========================  ==================================  ==================================
Item                        Before                              Now
==========================  ==================================  ==================================
``HOLDOFF``                 8 bits a code, 104 bits, H(0) = 24  10 bits a code, 130 bits, H(0) = 828
hold-off counter            9 bits                              11 bits
longest period in window    127 clocks                          128 clocks, timeout at 129
==========================  ==================================  ==================================

The hold-off already restarted at every timeout, at k = 0 and in test mode
too, and at every period flagged out of the window. The cases of section 4
now hold that rule.

4. Logic cases
--------------

This section describes the first logic bench, which section 8 replaces with
a bench around the real-number model.
``tests/logic/tb_alc_ctrl.sv`` ran alc_ctrl around a loop model in Icarus.
The model makes each period from a table or from an input current through
the ratio 2^(7-k), plus 3 us of dead time. For the settling cases it
stretches the charge time by w, which recovers with tau_r(0) = 119.8 ramps
of k = 0, and divides w by 1 + g at each change of k, with g = +12.2% when k
falls and -4.6% when k rises. Monitors check every clock that the selects
are a thermometer code, that k moves by one step and only after a hold-off
or a full timeout, that every result comes after H(k) + 2 + N pulses, that
every count is within one clock of its ideal and inside the window, and
that ``code_refused`` and ``pulse_out`` are right.

The cases and their results are listed in the table below, from
``python3 -m pytest -q tests/test_logic.py``, which compiles both benches
with ``iverilog -g2012`` and checks ``logic.failures = 0`` and
``logic.unknown_outputs = 0``. The bench runs in about 30 seconds.

==========================================  ==============================================  ======
Case                                        Check                                           Result
==========================================  ==============================================  ======
window 31, 30.75, 31.25, 31.75 clocks       k rises, no flag                                pass
window 32, 32.25, 127.75, 128 clocks        three results, k stays                          pass
window 129, 128.25, 128.75, 129.25 clocks   k falls, no flag                                pass
hold-off at k = 0, 1, 6, 7, 9, 12           first result after H(k) + 6 or + 7 pulses       pass
ramps32 toggles                             cleared and set at ramps 2 and 10, n32 right    pass
test mode toggles                           in at 8, to 10, out, during conversions         pass
test codes 11 to 15                         13 to 15 held at 12 and flagged                 pass
darkness                                    ``under`` at k = 0 with count 0                 pass
overload, table and 200 nA                  ``over`` at k = 12, no other result             pass
128 nA from darkness                        climbs to k = 12 and converts                   pass
stuck pulse                                 ``under``, then converts when released          pass
bursts                                      five bursts of 30 pulses 4 us apart, converts   pass
random sequences                            12 rounds, each then 15 nA in window            pass
chip 0.9 nA and 15 nA, N = 4 and 32         k = 6 and 9 with each corner's periods, 15%     pass
power-up 16 pA                              first count within 0.3% of settled              pass
dark to 16 pA, dark to 39 pA                first count within 0.3% of settled              pass
leave test mode 16 pA                       first count within 0.3% (assumed 5% step)       pass
reset test (``tb_reset.sv``)                no unknown output after reset                   pass
==========================================  ==============================================  ======

The table below gives the first settled results of the settling cases.

=====================  =====  ===========  =====  =======
Case                   N      first, s     count  error %
=====================  =====  ===========  =====  =======
power-up 16 pA         32     3.45         2564   +0.033
dark to 16 pA          32     3.73         2564   +0.033
dark to 39 pA          32     1.47         1054   +0.057
leave test mode 16 pA  32     4.39         2563   -0.006
=====================  =====  ===========  =====  =======

The chip cases take the charge of each corner from its settled period at
16 pA (section 1) less the dead time. Every step clears its window bound by
15% at every corner. The tightest is ss_cold at k = 6 (106.8 clocks against
111.3). The table below gives the first result after reset in the model.

=======  ====================  ====================  ====================  ====================
Corner   0.9 nA, N = 4         15 nA, N = 4          0.9 nA, N = 32        15 nA, N = 32
=======  ====================  ====================  ====================  ====================
tt       56.6 ms, k = 6, 376   18.3 ms, k = 9, 181   137.0 ms, 3011        56.9 ms, 1447
ss_cold  64.0 ms, k = 6, 427   20.7 ms, k = 9, 205   155.3 ms, 3419        64.6 ms, 1643
ff_hot   50.0 ms, k = 6, 331   16.0 ms, k = 9, 159   120.6 ms, 2644        49.9 ms, 1271
=======  ====================  ====================  ====================  ====================

5. Design notes
---------------

5.1 The first hold-off table read 35% off after darkness
  The plan put tau at about 0.3 2^(7-k) ramps, and the first table held 24
  ramps for k = 0. A copy of the design with that table, run outside the
  repository in the logic bench of section 4, gave a first count of 3474
  against 2563 settled after power-up at 16 pA (+35.5%, a reading 26%
  low), +112% after darkness at 39 pA and +3.7% after leaving test mode.
  The gate time constant is 2.5 to 4 times the plan's estimate. The table
  of section 2 fixes it. A copy with every H at 60% of that table still
  read 1.0% high after darkness at 39 pA, so the bench resolves the
  table's size.

5.2 Loop stalls in the settling bench at the default truncation error
  At the default ``trtol`` of 7 and 20 us steps, the 1 nA ramps of k = 1
  at ff_hot fell from 0.5 V to -20 mV in one step without a reset pulse,
  four times in a 60 ms scratch run held at k = 1. At ss_cold one such step at 161.4 ms left the
  one-shot latch with ``fire`` and ``armed`` both at 0.66 V and ``rst`` at
  0.41 V, and no pulse came for the rest of the run. A 10 us step did not
  help. A ``reltol`` of 1e-4 cured the steps but the operating point then
  failed at ss_cold, and the transient started with ``in`` at 1.6 V. With
  ``trtol = 1`` the same scratch run kept the ramp above -1.3 mV and took
  25 s against 27 s, so the settling bench sets it.

5.3 Stray pulses at ss_cold
  With ``trtol = 1`` the ss_cold run still shows one pulse that rose twice
  within 1.84 us and a ramp 6% long. Whether these come from the circuit or
  from the step size is not settled. The logic would count a double rise
  as two pulses in one clock, a period of 0, and raise k. The hold-off
  does not guard against that once it has ended.

6. Open points
--------------

- The gain step on leaving test mode was not simulated. The logic case
  assumes 5%, which H(0) covers with a wide margin.
- Only the step between k = 1 and 0 was simulated. The loop model applies
  its gain steps at every k.
- The settling figures come from the schematic. The extracted array has
  not been run.
- The chip bench reaches its first result at 0.9 nA 50 to 64 ms after
  reset with N = 4 in the model, beyond the 30 ms of the plan. A reading
  at 16 pA after darkness takes about 3.7 s, set by the gate itself.

7. Time constant from a small-signal run
----------------------------------------

The tau bench takes the time constant of the common gate from an ``.ac``
analysis, because a k = 0 step transient of the core runs for minutes and
cannot serve every corner and sample (ALC architecture plan, section 7). It
holds mirror_array with select_driver, input_switch and the bias cell,
wired as in the leakage bench, in normal mode, with the output held at
0.25 V, 2 pF on ``pd`` and the test pin tied to vss through 100 ohm. A
small AC photocurrent is drawn from ``pd`` between 1 mHz and 10 kHz. The
admittance into ``in`` is that current over ``v(in)``. At 1 mHz its real
part is the diode conductance gm = dI/dV(in) and its imaginary part over
2 pi f is C_in, which includes the photodiode's 2 pF. The bench fails if
C_in moves by more than 1% between 1 mHz and 10 mHz. The time constant is
tau = C_in / gm, that is C_in n U_T / I with n taken from gm, and the
-3 dB frequency of ``v(in)`` gives a second figure. The bench runs at the
bottom of the range (16 pA at the run's code, k = 0 unless ``--at`` sets
it), then again after ``alterparam`` and ``reset`` at the 1.6 nA and k = 7
of the power-up case. A run takes about 4 s.

The table below is from ``signoff sim signoff/alc.toml tau --corner
tt,ss_cold,ff_hot``, run on the schematic netlists of ``make cells`` with
the unit switches cascoded from ``vcas``, before the drawn array entered
the configuration (``--schematic`` repeats it now). So did every run of
this section up to the table of the extracted array. The table gives the
point at 16 pA and k = 0 (``gm_ns``, ``c_in_pf``, ``tau_ms_16pa`` and
``tau_pole_ms_16pa``).

=======  ========  =======  =======  =======  ========
Corner   v(in) V   gm nS    C_in pF  tau ms   pole ms
=======  ========  =======  =======  =======  ========
tt       1.131     0.434    97.0     223.3    223.3
ss_cold  0.881     0.443    95.1     214.6    214.4
ff_hot   1.417     0.382    99.8     261.3    261.2
=======  ========  =======  =======  =======  ========

The table below gives the point at 1.6 nA and k = 7 from the same runs
(``vin_1600pa``, ``gm_ns_1600pa``, ``c_in_pf_1600pa``, ``tau_ms_1600pa``
and ``tau_pole_ms_1600pa``).

=======  ========  =======  =======  =======  ========
Corner   v(in) V   gm nS    C_in pF  tau ms   pole ms
=======  ========  =======  =======  =======  ========
tt       0.916     27.8     167.9    6.05     6.04
ss_cold  0.667     29.3     175.2    5.98     5.98
ff_hot   1.196     26.8     161.2    6.02     6.02
=======  ========  =======  =======  =======  ========

The figure from the pole and C_in / gm agree within 0.1% at every point, so
the gate behaves as one pole. At 16 pA and tt, I / gm is 36.8 mV, that is
n = 1.43. The gate holds about 95 pF besides the photodiode, against the
70 pF estimated in the ALC architecture plan, section 4.

The time constant does not scale as 1 / I between the two currents. At tt,
16 pA scaled to 1.6 nA would give 2.23 ms, but the run at 1.6 nA gives
6.05 ms at k = 7. The same bench with ``--at code=0 --at iph=1.6e-9``
(``signoff sim signoff/alc.toml tau --corner tt,ss_cold,ff_hot --at code=0
--at iph=1.6e-9``, whose first point then runs at 1.6 nA and k = 0 under
the names of the 16 pA point) gives 5.37, 5.31 and 5.35 ms at k = 0, with
C_in of 149, 156 and 143 pF. Between 16 pA and 1.6 nA, C_in rises from 97
to 149 pF at k = 0 and tt, and I / gm from 36.8 to 57.6 mV, as the units
move out of deep weak inversion. At 1.6 nA, C_in is 19 pF higher at
k = 7, where 127 output units are deselected, than at k = 0. The bench
therefore measures ``tau_ms_1600pa`` at 1.6 nA, and the model cannot take
tau at high input currents from the k = 0 figure by 1 / I scaling alone.

On the extracted array (capacitance only), ``signoff sim
signoff/alc.toml tau --corner tt,ss_cold,ff_hot`` gives the figures below.
The drawn array adds about 7 pF to ``in``.

=======  =======  =======  ==========  ==========
Corner   16 pA    16 pA    1.6 nA      1.6 nA
         C_in pF  tau ms   C_in pF     tau ms
=======  =======  =======  ==========  ==========
tt       104.2    239.8    175.1       6.30
ss_cold  102.3    230.8    182.4       6.23
ff_hot   107.2    277.2    168.4       6.29
=======  =======  =======  ==========  ==========

7.1 Against the settling transient
  The settling bench is no longer part of the sign-off configuration. It
  runs outside CI through its own configuration, which includes the
  sign-off configuration and adds only this bench, by ``make settling``
  (``signoff sim benches/settling.toml settling --corner tt,ss_cold,ff_hot``,
  or one corner with ``SETTLING_CORNERS=tt``). The runs ``signoff sim
  benches/settling.toml settling --corner tt`` and the same with
  ``--corner ss_cold,ff_hot`` ran on the schematic netlists. The tt run took
  9 min 36 s of wall time on one core, and the other two 10 min 57 s
  side by side on two cores. No run left out a ramp or split a pulse. The
  ``.ac`` figures at k = 1 are from ``signoff sim signoff/alc.toml tau
  --schematic --corner tt,ss_cold,ff_hot --at code=1``, and those at k = 0
  from the first table of this section. The table below gives tau in ms.

  =======  ======  ======  ======  ======  ======  ======
  Corner   1 to 0  1 to 0  .ac at  0 to 1  0 to 1  .ac at
           step %  tau     k = 0   step %  tau     k = 1
  =======  ======  ======  ======  ======  ======  ======
  tt       +10.73  226.1   223.3   -6.41   324.8   229.4
  ss_cold  +9.83   217.2   214.6   -4.25   220.1   220.5
  ff_hot   +10.93  262.5   261.3   -2.83   216.0   268.7
  =======  ======  ======  ======  ======  ======  ======

  Stepping from 1 to 0, the transient and the ``.ac`` figure agree within
  1.2% at every corner. Stepping back, they agree at ss_cold, but the
  transient gives 42% more at tt and 20% less at ff_hot. A hand run of a
  copy of the tau deck at tt, with ``selo[6]`` stepped as in the settling
  bench and the output held at 0.25 V (301 ms in 12 s), recovers with
  216 ms after the step to k = 0 and 233 ms after the step back, measured
  from ``v(in)`` against its settled value between 40 and 120 ms and
  between 170 and 300 ms after each step. The held mirror therefore follows
  the ``.ac`` figure in both directions. In that run the group node of the
  deselected 64-unit group was still rising (0.20 V to 1.05 V) 150 ms after
  the step back. Whether the scatter of the 0-to-1 transient figures comes
  from that drift, from the ramp or from the fit of the settling bench,
  whose second interval starts only 150 ms, 0.6 to 0.7 time constants,
  after the first change, was not traced.

  A copy of the settling bench with the step back 600 ms after the first
  change (``t_up`` 601 ms, ``t_stop`` 1201 ms, on a copy of the tree at
  commit c6646ee; ``signoff sim benches/settling.toml settling --corner
  tt`` with ``patience = 4``, on the extracted array) ran at tt only. It
  gave +10.57% and 240.4 ms from 1 to 0, and -8.32% and 261.1 ms from 0 to
  1, with no split pulse. The ``.ac`` figures on the extraction at tt are
  239.8 ms at k = 0 (the table above) and 245.9 ms at k = 1 (``signoff sim
  signoff/alc.toml tau --corner tt --at code=1``). With 2.5 time constants
  between the changes, the 0-to-1 figure is 6.2% above the ``.ac`` figure,
  where it was 42% above with 150 ms, so most of the tt difference came
  from fitting the step back while the gate still moved from the first
  change. The remaining 6.2% was not traced, and ss_cold and ff_hot were
  not run with the longer interval; the run lasts about 50 minutes of one
  core a corner.

7.2 Gate step at a select edge
  The model's parameter bench first read ``in`` 15 us after the held
  mirror stepped from k = 1 to 0, and gave a gain step of 4 to 6%, about
  half the step of 10.5 to 12.2% that the settling transient's fit gives.
  A 5 ms copy of that transient at ff, 27 C and 1.8 V (the trim conditions
  of the model_sweep run s6) traced the difference. Selecting the 64-unit
  group pulls its cascode gate line ``co6`` from vdd to ``vcas``, and the
  charge on the line lifts ``vcas`` from 0.906 V to 1.083 V. The bias cell
  then pulls ``vcas`` back with a time constant of about 100 us, and it is
  settled after 1 ms. Meanwhile ``in`` goes on falling, as given below.

  ==========  =========  ==========  ==========
  After edge  v(in) V    step mV     v(vcas) V
  ==========  =========  ==========  ==========
  before      1.14116    0           0.9057
  2 us        1.13999    -1.17       1.0827
  5 us        1.13956    -1.60       1.0805
  40 us       1.13889    -2.27       1.0534
  290 us      1.13754    -3.62       0.9277
  990 us      1.13753    -3.63       0.9057
  4.99 ms     1.13760    -3.56       0.9057
  ==========  =========  ==========  ==========

  The parameter bench now reads each edge 990 us after it. At tt
  (``signoff sim signoff/alc.toml model --corner tt``, run m5 at commit
  b01bc37) the step is -3.64 mV for the 64 units, a gain step of +10.4%
  against +10.7 and +11.8% from the two fits of the settling transient at
  tt. Stepping back gives +3.42 mV, a gain step of -8.9% against -4.4 and
  -6.4% from those fits, and entering and leaving test mode give -57.6 and
  +1.51 mV.

7.3 Hold-off table
  Section 2 sets the hold-off table from 119.8 ramps at k = 0. On the
  schematic the ``.ac`` time constant at ff_hot, 261.3 ms, is 114.0 ramps
  of the settled period of the ff_hot transient (75.13 clocks). On the
  extracted array it is 277.2 ms, that is 120.9 ramps, which would raise
  H(0) from 828 to 836. The tt transient's 0-to-1 figure, counted double
  as section 2 does, gives 129.0 ramps. The table has not been changed.

7.4 The 0-to-1 figure on the held mirror
  The mirror of the tau bench on the extraction, with ``selo[6]`` stepped
  from k = 1 to 0 at 1 ms and back at 601 ms, a 1 ms largest step and the
  settled values from an operating point at each code, was run at each
  corner on a scratch configuration outside the project. Each figure
  below is tau in ms. "Law" is a straight-line fit of ln(w - 1) from 5 to
  600 ms after each change, with w the settled output current over the
  momentary one, and "bench" the settling bench's arithmetic on the same
  record.

  =====================  ==============  ==============  =========
  Case                   1 to 0          0 to 1          .ac at
                         law / bench     law / bench     k = 1
  =====================  ==============  ==============  =========
  tt                     240.4 / 240.7   244.3 / 245.1   245.9
  ss_cold                231.9 / 231.7   235.1 / 235.6   236.7
  ff_hot                 277.9 / 276.0   291.1 / 288.7   284.3
  ff_hot, group held     277.8 / 276.0   283.1 / 283.7   284.3
  tt, vcas held          240.4 / 240.7   244.3 / 245.0   245.9
  =====================  ==============  ==============  =========

  The held mirror follows the ``.ac`` figure in both directions at tt and
  ss_cold, within about 1%. A photocurrent step of 8% and one of 0.5% at
  k = 1 gave 244.2 and 245.3 ms, and the momentary time constant stayed
  within 1% from 5 to 600 ms, so the size of the step is not the cause.
  Holding ``vcas`` changed nothing, as it is back at its level within
  1 ms. Only at ff_hot does the deselected group node, which climbs from
  0.44 to 1.98 V in about 170 ms, add 2.8% to the 0-to-1 figure, and
  holding it brings the figure to 283.1 ms. A sawtooth of 0 to 0.5 V every
  5.4 ms on the output moved the gate's fit by 1% at 200 us and at 20 us
  steps alike. The held mirror therefore does not reproduce the core's
  261.1 ms at tt, nor the 150 ms schedule's figures, and the difference
  must come from what only the core holds: the comparator and one-shot on
  the bias cell that also sets ``vcas``, the real reset, or the pulse
  edges. A charge of fixed size at every pulse would scale with the period
  and leave tau unchanged, so the cause has a slow dynamics of its own.
  The model keeps the ``.ac`` figure, which the held mirror and the core's
  1-to-0 transient (240.4 against 239.8 ms at tt) confirm. A core run of
  the 600 ms schedule at tt with its waveforms recorded was started and had
  not finished within the time of this study, and ss_cold and ff_hot were
  not run, so the core's 0-to-1 figure stays open.

8. Logic bench around the model
-------------------------------

``tests/logic/tb_alc.sv`` runs alc_ctrl around ``model/alc_model.sv`` with
the model's default parameters, the block benches' figures at tt, 27 C and
1.8 V. Its cases drive photocurrents, and its expected counts come from the
model's own capacitance, threshold, gain and dead time. The first result
after a change must lie within 0.3% of the settled count plus one clock,
and the hold-off cases also time the four ramps from their pulse edges. The
command bench ``logic`` (``benches/logic.py``) runs it and the reset test
and prints ``logic.failures`` and ``logic.unknown_outputs``.

The model's block benches measure the gate steps that the first table was
set without. Entering test mode puts -57 to -76 mV on ``in`` through the
test pin's capacitance, and above k = 7 a change of k switches input
units, so the gain jumps by a factor of two. The tau bench also shows that
the time constant falls as about I^-0.8, not 1/I, so tau counted in ramps
grows by 2^0.2 a code towards k = 12 and the halving of section 2 leaves
only about three time constants at k = 6 to 9. With the first table the
first result after entering test mode read 0.8 to 2.7% high at k = 6, 7
and 9 (design note 18). Changes of mode and of input units now take a
second table, ``HOLDOFF_LONG``, of ten time constants at the fast window
edge with the slow corner's tau (0.241 s at 16 pA, 6.32 ms at 1.6 nA).
The table below gives it in ramps for each k.

=====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
k      0     1     2     3     4     5     6     7     8     9     10    11    12
=====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====
H(k)   979   610   353   204   118   69    40    23    14    8     5     3     2
=====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====  ====

All 34 cases pass in ``python3 benches/logic.py`` at commit b01bc37, and
both reset cases show no unknown output bit. The cases are window edges at
k = 0, 7 and 12, hold-off at k = 0, 1, 6, 7, 9 and 12, a step from k = 8 to
9 at 21 nA, darkness at 0 and 10 pA, light after darkness at 16 and 39 pA,
128 nA after darkness, overload at 200 nA, a light step during a
conversion, ramps32 and test mode changed during conversions, test codes
above 12, a stuck pulse, both chip inputs, random sequences with a fixed
seed, power-up at 16 pA, k from 1 to 0 at 16 pA and leaving test mode at
16 pA. The table below gives the first results of the settling cases.

=========================  =====  =============  =====  =======
Case                       N      first, s       count  error %
=========================  =====  =============  =====  =======
power-up 16 pA             32     6.21           3001   -0.002
k 1 to 0 at 16 pA          32     4.70           3001   -0.002
leave test mode at 16 pA   32     4.86           3001   -0.002
hold-off at k = 0          4      1.61           256    -0.000
hold-off at k = 6          4      0.082          256    0.000
hold-off at k = 9          4      0.024          256    -0.000
dark to 16 pA              32     2.65           3001   -0.002
dark to 39 pA              32     1.28           1238   +0.088
=========================  =====  =============  =====  =======

In darkness only the units discharge the common gate, so the mirror goes on
giving pulses for about 0.3 s at k = 0 before ``under`` is raised, and the
darkness cases wait for that (design note 16).

At 10 pA, below the range, the walk from k = 7 down to k = 0 leaves the
gate 127 unit steps low, 7.2 mV at tt, so the gain reads about 22% high
and the period stays inside the window until the gate has recovered. The
hold-off at k = 0 keeps any result back meanwhile, and the case waits for
the recovery before it counts its four ``under`` results (design note 21).


.. ═════════════════════════════════════════════════════════════════════════
.. reset_runs.rst
.. Reset loop runs, planted fault and noise estimate
.. ═════════════════════════════════════════════════════════════════════════

Reset loop runs
===============

When the ramp reaches ``vref`` the comparator raises ``trip``, the one-shot
fires a pulse on ``rst`` and the reset switch empties the ramp capacitor.
The comparator has a PMOS input pair on a 20 nA tail. Its first stage loads
the pair with a four-unit NMOS diode on one side and three mirrored units
plus one diode unit on the other, which gives a gain near 2.5. The second
stage mirrors that diode unit four times against 10 nA. A level-sense stage
of two load units against a 5 nA bias unit then flips when ``second`` falls
to the voltage of ``first``, so the second-stage mirror compares its
currents at equal drain voltages, and two inverters drive ``trip``. Every
PMOS current source is a copy of the bias diode, now W 2 L 8. The one-shot
charges its pulse capacitor from two bias units (10 nA). The reset switch is
unchanged. Every figure of sections 1 to 5 comes from the schematic
netlists of ``make cells``, run with ``signoff sim signoff/alc.toml BENCH
--corner CORNER``.

1. Reset row
------------

The reset bench runs the whole core at 16 pA on k = 0 from a ramp preset to
0.45 V, through the first reset and into the next ramp. Time is counted
from the instant ``v(ramp)`` equals ``v(vref)``. The next ramp starts at the
lowest ramp voltage after ``rst`` has fallen through vdd/2, where the switch
current drops below the mirror current. The residue is the ramp voltage at
that instant and includes the charge that the switch injects on release.
The comparator delay runs from the crossing to ``trip`` at vdd/2, the pulse
is the width of ``rst`` at vdd/2, and the release runs from the falling
``rst`` to the start of the ramp.

The table below gives the bench's figures. The row is judged at ss_cold
only, and the tt and ff_hot runs check that the loop still works there.

========  =======  ===========  ==========  ========  ==========
Corner    time us  residue mV   comparator  pulse us  release us
                                delay us
========  =======  ===========  ==========  ========  ==========
ss_cold   7.38     -0.76        5.24        2.16      0.004
tt        7.32     -1.01        5.14        2.18      0.004
ff_hot    7.57     -1.33        5.33        2.25      0.004
========  =======  ===========  ==========  ========  ==========

Both limits of the specification hold at ss_cold (time at most 10 us,
residue within 2 mV). The dead-time budget of the ALC architecture plan,
section 4, allows the comparator 5 us, and the comparator takes 5.24 us at
ss_cold, 0.24 us over. About 1.3 us of it is the comparator's systematic
offset of +0.23 mV at 0.17 mV/us. The pulse (1.5 to 3 us) and the release
(0.5 us) are within their budgets. The residue is set by charge injection
and grows to -1.33 mV at ff_hot.

2. Comparator bench
-------------------

The comparator bench feeds ``inp`` from a 0.17 mV/us ramp through 10 kohm
into the ramp capacitor, with ``vref`` through 10 kohm and the one-shot as
the load. A second comparator, without the one-shot, is swept in DC for the
trip point and the first-stage gain. The delay runs from the crossing to
``trip`` at vdd/2. The last column gives how far ``first`` sits from its
balance value 5 us before the crossing.

========  ========  =========  ===========  ===========
Corner    delay us  offset mV  first-stage  first from
                               gain         balance mV
========  ========  =========  ===========  ===========
ss_cold   5.28      +0.23      2.43         -2.70
tt        5.34      +0.18      2.51         -2.74
ff_hot    5.59      +0.16      2.73         -3.03
========  ========  =========  ===========  ===========

The first-stage gain stays far below the limit of about 30, and ``first``
stays within a few millivolts of balance, so no stage has to slew back
from a clamp at the crossing. No mismatch run of the comparator was made.
Its input pair (8 um2 each) and its 0.21 um2 load units give a random
offset of several millivolts, which moves the threshold of each part and
is removed with the gain by the trim.

3. One-shot bench
-----------------

The one-shot bench drives ``trig`` from a source through 10 kohm with 50 ns
edges, high from 2 to 30 us and again for 0.5 us at 40 us. The one-shot
drives the reset switch and the ramp capacitor. The table gives the first
pulse, the low interval before it fires again while ``trig`` stays high,
the second pulse, and the pulse that the short trigger gives.

========  ========  ======  ===============  ===============
Corner    pulse us  gap us  second pulse us  short trigger
                                             pulse us
========  ========  ======  ===============  ===============
ss_cold   2.15      4.61    2.10             2.18
tt        2.18      4.80    2.10             2.20
ff_hot    2.20      5.04    2.15             2.26
========  ========  ======  ===============  ===============

4. Power after the changes
--------------------------

The comparator now draws 20 nA in its tail and 5 nA in the sense stage
at all times, against 10 nA before. Its second stage conducts only near
the crossing. The power bench (``--corner tt``) gave 65.5 nW and a period
of 1625.1 us at 1.6 nA, k = 6, against the 100 nW limit.

5. Noise estimate
-----------------

ngspice has no periodic noise analysis, so the noise bench gives an
estimate from .noise at fixed operating points. The mirror output is held
at 0.25 V at 16 pA on k = 0, and its current noise is weighted by the
window of one conversion, 32 ramp periods of continuous charge. The sinc^2
window is replaced by a single pole with the same noise bandwidth. A second
comparator is held at its trip point, and its noise at ``second`` is
referred to the input by its gain at 1 mHz. Each ramp ends on one sample
of this noise, and the 32 samples average as a comb, taken by its envelope
(the conversion window below the inverse conversion time and 1/32 above).
The ramp period comes from a short transient of the same bench. Both parts
are integrated from 1 mHz to 10 MHz, so wander slower than about
17 minutes is left out. Both parts are estimates and are labelled as such.

The table below gives the estimate, which the stretch row holds to 0.2%.

========  =========  =========  ============  ==============
Corner    period ms  mirror %   comparator %  rms_error_pct
========  =========  =========  ============  ==============
ss_cold   2.856      0.0118     0.0215        0.0245
tt        2.514      0.0121     0.0208        0.0241
ff_hot    2.203      0.0116     0.0194        0.0226
========  =========  =========  ============  ==============

At tt the single-pole window gives a mirror part within 2% of the exact
sinc^2 window, in a check outside the repository that integrated the same
spectrum on a dense grid.

6. Planted fault
----------------

``tests/faults/wide_pulse_capacitor.patch`` draws the one-shot's pulse
capacitor 30 um wide in place of 3 um. In a copy of the project, after
``patch -p1`` and ``make cells``, the reset bench at ss_cold gave a pulse of
14.2 us and a reset time of 19.4 us, so the reset_time row fails. The
residue stays at -0.76 mV.

Since every leaf cell is simulated from its extraction, the patch changes
the one-shot's placement table and its build draws the cell again. A patch
of the schematic alone no longer reached the simulated circuit, and in the
CI run of 30702ff, the first on the extracted core, the reset time stayed
within its limit with the fault planted. With the drawn capacitor 30 um
wide, ``signoff sim signoff/alc.toml reset --corner ss_cold`` on a patched
copy of 1910d5c gave a pulse of 15.48 us and a reset time of 20.88 us.

7. Design notes
---------------

7.1 The one-shot latch started on its metastable point
  The first reset run at ss_cold found ``fire`` and ``armed`` both at
  0.66 V in the operating point and ``rst`` at 0.43 V. The half-on switch
  held the ramp near 0.41 V, so it never reached ``vref``. The operating
  point had settled on the metastable point of the one-shot's latch, which
  a noiseless transient never leaves. The reset, one-shot and noise benches
  now preset ``fire`` to 0 V. Other benches that start the core from an
  operating point can meet the same state.

7.2 The first-cut comparator needed 15.6 us
  With the latch preset, the first cells gave a comparator delay of
  15.6 us, a pulse of 5.1 us and a reset time of 20.7 us at ss_cold. These
  figures came from a copy of the reset deck with 0.1 us steps, outside
  the repository. The first stage sat at 16 mV while the ramp was far
  below and was back at 0.42 V at the crossing, so the time went into the
  second stage. Its node carried the gates of the long output inverter,
  and a short inverter alone cut the delay to 11.7 us.

7.3 Comparator attempts
  The attempts below were run on a scratch comparator deck outside the
  repository, with a 2.1 nA ramp into 12 pF from 0.45 V and the one-shot
  as load, and a DC sweep for the offset.

  The table gives each attempt and its figures at ss_cold, with the
  offsets at tt and ff_hot where they decided the next step.

  ====================================  ========  =========  ===========
  Attempt                               delay us  offset mV  offset mV
                                                  ss_cold    tt, ff_hot
  ====================================  ========  =========  ===========
  first cut                             15.6      -0.25      -0.57, -1.0
  short output inverter                 11.7
  short gain units as well              10.7
  tail 20 nA, second stage 20 nA        6.8       -0.03
  24 and 32 gain units                  8.4, 9.9
  cascode on the gain units             6.1       -0.03
  diode clamp on ``second``             3.3       -0.87
  3/4 split, four gain units            2.3       -0.20      -0.96, -1.62
  cascoded first-stage loads            12.4      +0.43      +0.23, +0.07
  level sense at ``first``              7.6       +0.63      +0.37, +0.15
  bias units W 2 L 8                    6.7       +0.47      +0.25, +0.05
  equal load units (as built)           5.3       +0.23      +0.17, +0.15
  ====================================  ========  =========  ===========

  More gain units made the comparator slower, because their gate-drain
  capacitance loaded ``first``. The diode clamp and the 3/4 split looked
  fast only through a negative offset, and with the 3/4 split the ramp
  never reached ``vref`` at tt and ff_hot. That offset came from the
  second-stage mirror, whose gain units sat 0.17 to 0.47 V above the
  diode unit at the trip point and carried 5 to 11% more current. The level-sense stage fixes the
  drain voltage at the trip point, the L 8 bias units cut the error of the
  tail, which has only 0.2 V across it at ss_cold, and equal load units put
  ``left`` and ``first`` at one voltage at balance.

7.4 The pulse was 5.1 us at ss_cold
  One bias unit charged the pulse capacitor and the gates of the long
  detector inverter. Two bias units gave 2.16 us.

7.5 Long steps skipped the end of the pulse
  With 0.1 us steps the loop that ends a pulse, which settles in about
  10 ns, fell inside one step. The solver landed on the latch's metastable
  point, ``rst`` stayed at 0.8 V or the one-shot fired again. With
  ``trtol=1`` one run came out right and the next did not. Steps of at most
  20 ns gave the same result as 10 ns within 0.02 us, so the reset and
  one-shot benches use them. The power bench at tt, with 1 us steps, still
  showed one clean pulse per period after the change.

7.6 The comparator bench found no trip point
  The first comparator bench swept the loaded comparator in DC. While
  ``trip`` is high the one-shot oscillates and has no operating point, so
  every point fell back to a transient operating point, the run took
  8 minutes and no trip point was found. The sweep now drives a second
  comparator with no one-shot.

7.7 The first noise run took too long
  The first noise bench swept 1001 points, and each solved the whole core
  with gmin stepping, so the run passed 10 minutes and was stopped. A
  sweep of 41 points brings the whole bench to about 1.5 minutes. The photodiode
  source has no ac value, so .noise names the sweep source as its input,
  whose input-referred spectrum is not used.

8. Double pulses in the reading runs
------------------------------------

A CI run of ``signoff run signoff/alc.toml`` in a clean clone gave four
reading points whose last period was almost zero or a few percent long. All
four are normal-mode transients, which run with the default step limit of
1 us. The table below names the runs (folders under
``build/signoff/alc/spec/reading``) and the event in each.

============================  =====  ==========  =========  =================================
Run                           Point  error_pct   period us  Event
============================  =====  ==========  =========  =================================
ss_cold_temp_0_vdd_1.62       7_2    157264      1.85       fires again 16 ns after the pulse
tt_temp_0_vdd_1.62_sample_1   12_4   2.70e6      0.047      2 ns pulse, then the real one
tt_temp_70_vdd_1.98_sample_4  7_2    105348      2.43       fires again 2 ns after the pulse
ff_hot_temp_0_vdd_1.62        12_4   -4.54       1206.0     partial reset with no pulse
============================  =====  ==========  =========  =================================

Each folder holds the whole deck. The decks were rerun by ``ngspice -b``
with the start-up file that signoff writes (``set ngbehavior=hsa``, found
through ``SPICE_USERINIT_DIR``) and with the one-shot nodes saved. Three
decks rerun whole, and copies of all four cut down to the one transient,
gave the same time points and pulse edges as in CI. These scratch decks are
kept outside the repository.

In every case the latch (``armed``, ``fire``) changed state within one
accepted time step while both of its inputs (``trig``, ``done``) stayed
within 5 mV of ground, and landed near its metastable point. The table below
gives that step and the state after it.

============================  ========  =======  ======  =======  ===========================
Run                           time us   step ns  fire V  armed V  What followed
============================  ========  =======  ======  =======  ===========================
ss_cold_temp_0_vdd_1.62       3207.604  29.5     0.63    0.71     latch set again
tt_temp_0_vdd_1.62_sample_1   1526.916  5.1      0.77    0.47     ramp 0.524 to 0.428 V,
                                                                  then the comparator trips
tt_temp_70_vdd_1.98_sample_4  2752.394  0.8      0.56    1.09     latch set again, then held
                                                                  at 0.82 and 0.80 V to the
                                                                  end of the run
ff_hot_temp_0_vdd_1.62        1271.658  2.1      0.77    0.36     ``rst`` 1.05 V, ramp 0.502
                                                                  to 0.479 V, latch cleared
============================  ========  =======  ======  =======  ===========================

The chain that ends a pulse never moved in these transients. In the whole
ss_cold transient ``done`` stayed below 11 mV, ``width_end`` below 1.3 mV
and ``gap_ramp`` above 1.618 V. Because ``fire`` can fall only when ``done``
rises, every pulse of these transients ended by such a jump, the good ones
as well. They ended when ``width_ramp`` reached about 0.57 V, 0.25 to
0.34 us early (after 1.84 us at ss_cold in place of 2.18 us), and in some of
them the latch set about 40 ns before ``trip`` rose. The ff_hot event moved
the ramp 23 mV down, so the crossing came 52 us late, which gives the
-4.54%.

Each event was then rerun at the same instant with finer steps. A detached
PWL source (1 Mohm load) with a corner every 20 ns or 5 ns forced the time
points over 9 to 12 us around the event, and the 1 us limit stayed
elsewhere. The source also moved earlier time points slightly (the first
ss_cold pulse rose at 295.234 us in place of 295.272 us). Every rerun gave
one pulse, which ended through ``done``. The table below gives the pulse,
the time ``done`` stayed high, ``gap_ramp`` when ``width_end`` fell, and the
reading error of the period against the CI trim.

============================  =======  ========  ========  ===========  ========  =========
Run                           spacing  pulse us  done      gap_ramp at  period    error_pct
                              ns                 high us   width_end    us
                                                           fall mV
============================  =======  ========  ========  ===========  ========  =========
ss_cold_temp_0_vdd_1.62       20       2.179     4.76      -11          2910.66   0.095
ss_cold_temp_0_vdd_1.62       5        2.178     4.74      -12          2910.66   0.095
tt_temp_0_vdd_1.62_sample_1   20       1.967     4.28      -10          1339.13   -0.24
tt_temp_70_vdd_1.98_sample_4  20       2.584     5.55      -12          2532.92   1.36
ff_hot_temp_0_vdd_1.62        20       1.675     3.72      -13          1153.82   -0.22
ff_hot_temp_0_vdd_1.62        5        1.676     3.71      -12          1153.82   -0.22
============================  =======  ========  ========  ===========  ========  =========

Neither race of the one-shot occurs. The low-interval capacitor is fully
discharged when the pulse ends, and ``trip`` fell 0.14 to 0.16 us after the
pulse rose, more than 5 us before the low interval ended. At tt, 70 C and
1.98 V ``trip`` reached only 1.24 V and then dipped below vdd/2 for 8 ns as
the reset pulled the ramp down. ``armed`` was already below 2 mV by then, so
the set latch ignored the dip. The double pulses are a numerical artefact of
the long steps, and the one-shot needs no change.

A step limit of 20 ns over the whole transient costs too much. The first
300 us of the ss_cold point took 52.1 s and 15,109 time points with it,
against 3.97 s and 445 points at 1 us. At that rate a reading run, 23.3 ms
of simulated time in nine transients, would take about 67 minutes in place
of the 78 to 127 s of the CI run (51 CPU minutes for its 32 runs, from the
file times of the run folders), about 36 CPU hours in all. A 5 ns limit was
not timed, and it needs four times the time points again.

A tighter charge tolerance removes the jumps at far lower cost. With
``chgtol=1e-16`` in place of the default 1e-14 C, the four transients,
rerun with the 1 us limit, gave one pulse for each ramp. Each pulse set 1.6
to 2.6 ns after ``trip`` rose and ended through ``done``, with ``gap_ramp``
at -11 to -15 mV. The table below gives the run time of each transient.

============================  =====  ===========  ===========  ===========
Run                           Point  default s    chgtol s     ratio
============================  =====  ===========  ===========  ===========
ss_cold_temp_0_vdd_1.62       7_2    15.9         28.5         1.79
tt_temp_0_vdd_1.62_sample_1   12_4   11.9         19.0         1.60
tt_temp_70_vdd_1.98_sample_4  7_2    13.9         20.9         1.51
ff_hot_temp_0_vdd_1.62        12_4   10.0         16.9         1.69
============================  =====  ===========  ===========  ===========

The four together took 1.65 times as long. At that ratio the reading bench
would need about 84 CPU minutes, within the 120 that the ALC architecture
plan, section 5, gives it, although the trim transients were not timed with
the new tolerance. The small transistors of the latch and the detectors hold
charges of a few femtocoulombs, below the default floor of 10 fC, which is
the likely reason that the truncation-error control let the long steps
through. ``chgtol=1e-15`` still jumped at ss_cold (``done`` never rose).
``reltol=1e-4`` started the ss_cold transient from another operating point,
with the ramp held at 6.7 mV for the whole run, and was not pursued.

The early end of the jumped pulses also shortens the periods. The
fine-step reruns, whose first pulse still ended by a jump, gave periods
0.27 to 0.41 us (0.01 to 0.03%) shorter than the runs with
``chgtol=1e-16``. The CI trim ran with the same steps, so much of this
error should cancel in the reading, which was not checked.

The proposed fix is ``chgtol=1e-16`` in the spice options of the
configuration, which reaches every bench. It has not been made, and no
bench has been run whole with it. The linearity, period16, power,
testmode, noise and chip benches also run the loop with 1 us steps and
were not checked for the same jumps. A reading bench that saved ``done``
could also fail any pulse that ends without it.

9. Power-up
-----------

The power-up bench runs the whole core with no initial condition and no
nodeset on any node. The supply rises from 0 V to the corner's vdd in
100 us through the fixture's 2 ohm and 100 pF, and the reference, the bias
current and the select pins rise with it. The range code is 7 and the
photodiode (2 pF) draws 1.6 nA from the start, in normal mode. The
transient starts from the operating point with every source at 0 V, which
has no latch state to choose and finds ``pd`` and ``in`` pulled to about
-0.34 V onto the junctions of the core. ``pbias`` counts as settled from
its last exit from a band of 1% of its final value. The bench then judges
every high interval of ``rst`` that ends after that instant, and the pulse
periods after the settling time ``C_in dV / I + 5 tau`` from the end of
the supply ramp, against the last period of the run. ``dV`` is the swing
of ``in`` from the end of the supply ramp to its mean over the last
millisecond, and ``tau = C_in n UT / I``. The pulse record goes through
``pulses()`` of the bench's measurement script, so a double or early pulse
after the settling time fails the run.

``C_in`` and ``n`` were measured once by an .ac of the core at k = 7 and
1.6 nA at tt, outside the repository. From 1 to 100 Hz ``in`` showed
164 pF and 20.8 nS, which gives ``tau = 7.9 ms`` and ``n = 3.0`` at 27 C.
The tau bench, added later, gives 167.9 pF and 27.8 nS at the same point
on the schematic (6.05 ms at tt, ranging run document, section 7). The
deck keeps its own 164 pF and n = 3.0, whose 7.9 ms places the settling
time about 10 ms later than the tau bench's figure would. The deck was not
rerun with the tau bench's figures.
The gate capacitance of the kit's pfet_01v8 model is 0.38 to 0.49 pF for
each 8 um by 20 um device, so the 320 devices hold 2.3 times the 70 pF of
the ALC architecture plan, section 4. The input unit carried 1.2 nA of the
1.6 nA in this operating point, which was found through the transient
fallback, and that share was not traced further.

The table below gives the figures of ``signoff sim signoff/alc.toml powerup
--corner CORNER``, run once at each corner on the schematic netlists of
``make cells``, before the array's extraction entered the configuration.
The rows hold ``rst_high_us`` to at most 3 us, the top of the 1.5 to 3 us
pulse window of the ALC architecture plan, section 4, and
``period_error_pct`` to at most 1%.

========  ==========  ========  ======  ========  ========  =========  ========  =========
Corner    pbias       in swing  tau ms  settling  rst high  settled    period    wall time
          settled us  mV                time ms   us        period us  error %   min:s
========  ==========  ========  ======  ========  ========  =========  ========  =========
tt        137.4       508.7     7.95    92.0      2.209     3247.1     0.0035    12:18
ss_cold   138.7       536.5     7.24    91.3      2.193     3637.2     0.0032    11:50
ff_hot    136.9       494.1     9.09    96.2      2.245     2879.5     0.0015    12:33
========  ==========  ========  ======  ========  ========  =========  ========  =========

At every corner ``in`` came up high, at 1.43 V (tt), 1.20 V (ss_cold) and
1.69 V (ff_hot), because the gate capacitance of the array couples it to
the rising supply. The mirror then carries almost nothing until the
photocurrent has discharged the common gate, so the first pulse came at
34.8, 36.7 and 33.8 ms and no fast first ramps occurred. The first periods
were 50 to 69% long and fell by a factor of about 0.56 a period, so the
period was within 1% from about 61 ms on at every corner, 30 to 35 ms
before the settling time that the bench computes. Every pulse was single,
2.18 to 2.25 us wide, and ``rst`` was never high longer than one pulse.
The 120 ms run gives 6 to 8 periods after the settling time. At 16 pA the
same slew of about 0.5 V across 164 pF would take about 5 s.

A scratch run of the first 3 ms at tt, outside the repository, showed
``in`` still 0.46 V above its final value and no pulse, so with the
measured 164 pF the settling time would have passed the first stop time
of 90 ms. The stop time was raised to 120 ms before the corner runs, and
the run fails if it ends before the settling time or gives fewer than four
pulses after it. The operating point at 0 V needed dynamic gmin stepping
at tt and ff_hot and converged directly at ss_cold.

10. Operating points without a held latch
-----------------------------------------

The bench fixture held the one-shot's latch idle with an ``.ic`` on
``fire``, which also pins the node through the operating point of each
transient. It now carries a ``.nodeset`` on ``fire``, which steers the
solver to the idle latch and then lets go, so the point found is a true
DC solution. The reset and noise benches drop their own ``fire`` preset
for the fixture's, and the chip netlist and the settling bench carry the
same nodeset. The ramp presets stay ``.ic``, because the ramp has no DC
point of its own while the mirror charges it.

The table below gives the figures of ``signoff sim signoff/alc.toml BENCH
--corner CORNER`` before and after the change. Both runs of each bench
took mirror_array from its Magic extraction, through the layout key of the
configuration, and every other cell from the schematic netlists, so these
figures differ from those of the sections above.

============================  ===========  ============
Figure                        ``.ic``      ``.nodeset``
============================  ===========  ============
power, analog nW (tt)         72.9219      72.9218
power, period us (tt)         1658.4       1658.4
testmode, error % (tt)        2.80e-5      3.10e-5
testmode, period us (tt)      1658.4       1658.4
reset, time us (ss_cold)      7.5999       7.5999
reset, residue mV (ss_cold)   -0.74703     -0.74700
reset, comparator delay us    5.4135       5.4134
reset, pulse us               2.1834       2.1835
============================  ===========  ============

The figures agree to the last printed digit or within numerical noise.
After the change no log of these benches, nor that of the noise bench at
tt (``rms_error_pct`` 0.0236), shows the transient fallback. The power and
reset benches converged directly or by dynamic gmin stepping and the
testmode bench by true gmin stepping, as before the change. The noise
bench, not run before the change, converged by true gmin stepping at every
point.
Scratch copies of the settling bench and of the chip netlist's core at
k = 7 with the ramp at 0 V, run at tt outside the repository, also found
the idle latch by true gmin stepping. The reading and chip benches were
not run.

The reading bench opens with a bare ``op`` that reads the row's supply and
temperature. An ``.ic`` does not act in a bare ``op``, so the ramp is free
there, and with the mirror charging it the loop has no DC point with the
latch idle. Its only DC solutions hold the comparator and the one-shot
near mid-rail. A scratch copy of that ``op`` at tt, 0 C and 1.62 V still
fell back to a transient operating point with the nodeset, and so did an
.ac of the core at k = 7, whose point left the ramp at 0.19 V with the
latch idle, which is not a DC solution. That ``op`` solves nothing that
the bench uses, and it can be replaced by a short transient, whose
operating point holds the ramp by its ``.ic``.

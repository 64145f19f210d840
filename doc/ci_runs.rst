.. ═════════════════════════════════════════════════════════════════════════
.. ci_runs.rst
.. Simulator steps, step study and CPU time of CI
.. ═════════════════════════════════════════════════════════════════════════

CI cost runs
============

Every timed bench sets its own largest step (TMAX) from the ramp it
simulates, and lets ngspice's truncation-error control take the short steps
at the comparator, the one-shot and the reset. Until this change every
timed bench ran ``tran 1u`` with no TMAX, so no step exceeded 1 us, and a
2.4 ms period transient held about 3,500 points on a ramp that is a straight
line between events. This document gives the step rule of each bench, the
measurement that refuses a record that long steps have spoiled, the step
study that proves each step, and the CPU time that CI spends.

1. Step rule
------------

A ramp of 2 to 4 nA into 10 pF rises 0.2 to 0.4 mV/us, so a 10 us step
moves it by 2 to 4 mV and the ramp itself needs no more than a point every
10 us. The time goes to the events. At tt a period transient with 10 us
steps spends about 550 accepted points on the edges of each pulse (300 at
the rise of ``trip``, ``rst`` and ``pulse`` and the discharge, 250 at the
fall and the release), with steps down to 10 ps that ``chgtol=1e-16`` and
``trtol=1`` demand, and about 180 more on the comparator's approach to its
trip point. A 3.6 ms power transient took 5,366 points at 1 us and 1,426
at 10 us, but 1,539 at 30 us, because the events then needed more retries.

The comparator's slow approach must be resolved in steps of about 1 us.
With longer steps the simulator at times skipped its onset and tripped
0.8 mV early, which moved a period by 0.1% (design note 26), and once at
ss_cold it stepped over the whole trip, pulse and discharge in one 0.55 us
step, which the reset bench refused because ``trip`` never rose. The step
guide, ``benches/step_guide.spice``, is a behavioural source that senses
the comparator's first stage and drives only its own 1 pF capacitor. From
about 20 mV before the pair's balance, where ``first`` comes within
150 mV of ``left``, it carries a 12 us sine, and past the balance also a
2 us sine, so that the truncation error of its capacitor keeps the steps
near 1 us on the approach and near 0.1 us through the comparator's delay.
Keyed on the pair, the window follows the pair's offset, whose sigma is
about 15 mV in the mismatch samples, where a window at ``vref`` would miss
it (design note 30). A second element senses the comparator's level-sense
node, which rises over about 1 us to the output buffer's threshold before
``trip`` snaps high within about 50 ns, and from 0.25 V on carries a
0.3 us sine, so that steps of 12 to 26 ns lead into the snap. Without it a
step of 14 to 26 ns after steps of 0.1 to 0.2 us held the one-shot's latch
flipped with the comparator still low (design note 33). It adds about 55
points to each pulse. Elsewhere both are idle. ``benches/fixture.spice``
includes the guide, so every bench built on the fixture has it.

The period benches also stop once the record holds what the figure needs:
``stop when`` pauses the transient at the first rise of ``pulse``, its
fall, the second rise and the second fall, and the run ends 10 us later.
The old stop time stays as the bound, so a run with fewer pulses still
fails its measurement. The table below gives each timed bench's step.

=============  ========  ===================================================
Bench          TMAX      Short steps
=============  ========  ===================================================
reading        10 us     step guide, stop after the second whole pulse
linearity      10 us     step guide, stop after the second whole pulse
testmode       10 us     step guide, stop after the second whole pulse
power          10 us     step guide, three pulses for two whole periods
period16       10 us     step guide
reset          10 us     step guide, was 20 ns throughout
model core     10 us     step guide
powerup        20 us     breakpoints 1 us apart from 20 us before to 5 us
                         after each expected rise once the gate has settled
chip           see 4     step guide, clock inside the logic
comparator     50 ns     unchanged, a small circuit
one_shot       20 ns     unchanged, a small circuit
=============  ========  ===================================================

Two other ways of cutting the points per event were tried on the power
bench at tt and were not adopted. ``chgtol=1e-15`` took 589 points against
1,426 but shortened the one-shot's pulse from 2.19 to 1.96 us (design note
28). KLU in the transient moved one period by 2.6% (design note 27).

2. Pulse measurement
--------------------

``measure.checked_pulses`` reads ``ramp`` and ``rst`` beside ``pulse``. Each
whole pulse keeps the checks of ``measure.pulses`` (an early end and a
second firing), and a record fails where

- the ramp falls by more than 1 mV outside a whole pulse, its window
  widened by a tenth of the pulse's width on each side,
- ``rst`` passes a quarter of the supply outside such a window,
- the time points within 10 mV below the ramp's peak before a pulse are
  spaced wider than the bench's proven limit, or those inside a pulse wider
  than its limit.

The limits are those that the step study of section 3 proved: 2.5 us and
0.3 us for the benches on the step guide, whose study runs at the CI step
reached 2.11 us and 0.20 us, and 20 us and 0.25 us for the power-up bench,
whose runs reached 19.4 us and 0.21 us. Each bench prints the widest
spacing of its run as ``widest_near_us`` and ``widest_pulse_us``. The
tests in ``tests/test_measure.py`` build a record with coarse steps on the
ramp and fine ones near each crossing, and check that the clean record
passes and that each of these fails: the case of design review finding 16
(``rst`` to 1.05 V and the ramp from 0.502 to 0.479 V with no pulse), a
ramp dip of 3.7 mV with no pulse (while one of 0.2 mV passes), ``rst`` at
0.5 V with no pulse, a 25 us gap near the threshold against a 6 us limit,
a 1 us gap inside a pulse against a 0.1 us limit, and records of unequal
length.

3. Step study
-------------

Every transient of one run at each corner was run at the CI step and at a
tenth of it (``--at tmax=...``), and ``tools/step_study.py`` compared the
figures. The margin of a row is its limit less its figure in the CI run of
b16db19, and the difference must stay below a tenth of it. The runs were
made on the tree of this change with ``signoff sim signoff/alc.toml BENCH
--corner CORNER -j 1``, on a machine that ran other simulations beside
them, so their times are only a guide.

The table below gives the reading bench at one supply and temperature point
a corner (``--samples 0 --at vdd=... --at temp=...``), worst point first
and then the largest change of any of its six points.

=======  ==============  =========  =========  ===========  =============
Corner   Point           10 us %    1 us %     Largest      Tenth of the
                                               change %     margin %
=======  ==============  =========  =========  ===========  =============
tt       1.98 V, 70 C    0.1815     0.1808     0.0007       0.18
ss_cold  1.62 V, 0 C     0.1017     0.1013     0.0080       0.18
ff_hot   1.98 V, 70 C    0.2025     0.2016     0.0009       0.18
=======  ==============  =========  =========  ===========  =============

The runs took 270, 267 and 264 s at 10 us against 362, 372 and 284 s at
1 us, and held 15,900 to 16,900 points against 31,000 to 35,000. The
table below gives the other benches on the fixture.

===========  =======  ===============  ==============  ==============  ========
Bench        Corner   Figure           10 us           1 us            Tenth of
                                                                       margin
===========  =======  ===============  ==============  ==============  ========
testmode     tt       error_pct        -0.000018       -0.00108        0.02
testmode     ss_cold  error_pct        0.000116        0.000083        0.02
testmode     ff_hot   error_pct        0.000131        0.000122        0.02
linearity    ff_hot   error_pct        0.42065         0.41985         0.058
power        tt       analog_nw        72.924          72.922          2.7
reset        ss_cold  time_us          7.5969          7.5967          0.24
reset        ss_cold  residue_mv       -0.74698        -0.74698        0.13
period16     tt       period_us        2855.02         2854.99         no row
period16     ss_cold  period_us        3161.41         3161.43         no row
period16     ff_hot   period_us        2567.49         2567.51         no row
===========  =======  ===============  ==============  ==============  ========

The power-up bench compares its 20 us step with 2 us, both with the
breakpoints near each rise (``signoff sim signoff/alc.toml powerup
--corner CORNER`` and the same with ``--at tmax=2u``).

=======  ================  =============  ==================  =============
Corner   rst high, us      Change, us     Period error, %     Change, %
         20 us / 2 us      (tenth 0.075)  20 us / 2 us        (tenth 0.099)
=======  ================  =============  ==================  =============
tt       2.2231 / 2.2103   0.0128         0.00518 / 0.00519   0.00001
ss_cold  2.1932 / 2.1928   0.0004         0.00554 / 0.00561   0.00007
ff_hot   2.2576 / 2.2449   0.0127         0.00279 / 0.00281   0.00001
=======  ================  =============  ==================  =============

At 10 us without the breakpoints the period row changed by 0.105% against
1 us at tt, over its tenth of 0.099%, because the comparator tripped about
3 us early on some pulses, which is what the breakpoints prevent. The runs
held about 19,000 points at 20 us against 66,000 to 70,000 at 2 us, and
ended at 104.3, 106.5 and 108.6 ms, once four pulses had followed the
settling time, where they ran to 120 ms before.

4. Chip bench
-------------

The chip bench runs the whole core with the conversion control in
d_cosim. Its 32.768 kHz clock and the microcontroller's reset are now made
inside ``benches/chip_logic.sv``, where they reach no analog block and set
no analog breakpoint. A clock source in the deck put four breakpoints in
every 30.5 us period, after each of which the simulator restarted at a
short step. Only ``pulse`` crosses into the logic, through a bridge with
one threshold at half the supply (design note 3), and the selects cross
out through bridges with the edges of a sky130_fd_sc_hd dfrtp_1 driving
the select driver's two gates and about 20 fF of wire (0.31 and 0.19 ns
rise and fall at tt, 0.61 and 0.30 ns at ss, 0.22 and 0.16 ns at ff),
then 2 kohm of driver and wire as before.

The table below times the 0.9 nA case at tt both ways, with the same
10 us largest step and step guide, run side by side with ``ngspice -b``
on the two decks of the same tree. Both converted to code 6 with a count
of 385.

================  =======  =======  ==========================
Clock             CPU s    Points   Points per clock period
================  =======  =======  ==========================
analog source     849.9    78,487   41.3
inside the logic  339.6    20,768   10.9
================  =======  =======  ==========================

The cases are now 0.9 nA, which ends at k = 6, and 7.2 nA, which ends at
k = 8, so the whole circuit still moves down one range from reset in one
case and up one range in the other. The old 15 nA case climbed two ranges
to k = 9 and needed 39 pulses, where 7.2 nA needs 29 and 0.9 nA needs 19.
The chip bench keeps its own step guide, a sine and a cosine of
``v(ramp)`` on two 1 pF capacitors over a window of 0.498 to 0.503 V,
whose steps follow the ramp's slope. With a plain 10 us step a 2.03 us
step across the crossing at ss_cold left ``pulse`` at 0.27 V and ``rst`` at
0.94 V, which ``checked_pulses`` refused, and at ff_hot one 258 ns step took
a whole firing. Its record is checked with a 10 us limit near the threshold
and 0.5 us inside a pulse.

The table below gives the step study (``signoff sim signoff/alc.toml chip
--corner CORNER -j 1``, and the same with ``--at tmax=1u``). Every code and
count was equal at both steps, and the mean period of the last four ramps
moved by 0.0022% at most.

=======  ==============  ==============  ===========  ================
Corner   0.9 nA count,   7.2 nA count,   Change, %    Tenth of the
         error %         error %                      margin, %
=======  ==============  ==============  ===========  ================
tt       385, +5.743     192, +5.469     0            0.43
ss_cold  431, +18.38     214, +17.55     0            1.16
ff_hot   343, -5.792     171, -6.067     0            1.16
=======  ==============  ==============  ===========  ================

At the CI step the six runs took 770, 836 and 804 CPU s for tt, ss_cold
and ff_hot, both cases together, against about 1,440 s at 1 us, and held
19,000 to 26,000 points a case against 52,000 to 78,000.

5. Model parameters
-------------------

The model and model_sweep benches extract the model's parameters from block
benches at each run's corner, sample, supply and temperature. A model_sweep
run at 27 C and 1.8 V extracts once, any other run extracts the trim
condition and its own once each, and the model bench extracts once. The
cost of one extraction was cut in three places, each checked against the
old figures run side by side.

- The ramp deck's 13 two-source DC sweeps tried to solve each point from
  the last one, failed at every point after up to 500 Newton iterations and
  then stepped gmin from the start. Each code now takes four plain
  operating points and the capacitance ``.ac``, whose own operating point
  gives the fifth figure, with ``itl2`` at 100 in place of 500. The figures
  agree to seven digits, at 0.71 s in place of 4.14 s of analysis a code.
- The dead-time deck timed three slopes with ``tran 20n`` and 20 ns steps
  throughout (51,000 points). It now takes a 1 us largest step, about
  2,800 points, and its records are checked with ``checked_pulses``. It
  keeps no step guide, because its ramp is driven by an ideal current and
  its trip lies at the comparator's own threshold, and at 10 us the
  comparator tripped 1.9 us early at ff_hot.
- The core transient of the model bench takes a 10 us largest step on the
  fixture's step guide.

Measured side by side outside signoff at a machine load of 4 to 5, a model
run at tt took 78.5 s against 180.6 s and a model_sweep run at tt, 1.98 V
and 70 C took 132.5 s against 319.4 s. The gate-step transient keeps its
2 us largest step, because its step count is set by the truncation error at
any largest step from 2 to 200 us and at 20 us ``step_off`` drifted by 1.2%.

The table below gives the step study of the model bench's core transient
(``signoff sim signoff/alc.toml model --corner tt,ss_cold,ff_hot --samples
0``, and the same with ``--at tmax=1u``), and of its dead-time deck from
runs with the first form of the step guide, which was keyed on ``vref``
(``--at tmax_dead=0.1u``), whose change is against those runs at the CI
steps (-0.01584, -0.00215 and -0.03500%). The form of the guide moved the
ss_cold figure by 0.008%, at both steps alike. A tenth of the
model_agreement row's margin is 0.046%.

=======  ===========  ===========  ===========  ===========  ===========
Corner   CI steps, %  Core at      Change, %    Dead deck    Change, %
                      1 us, %                   at 0.1 us
=======  ===========  ===========  ===========  ===========  ===========
tt       -0.01584     -0.01575     0.00009      -0.01709     0.00125
ss_cold  -0.01050     -0.01053     0.00003      -0.00247     0.00031
ff_hot   -0.03481     -0.03478     0.00003      -0.03604     0.00104
=======  ===========  ===========  ===========  ===========  ===========

The model_sweep figure is no good measure of the step: with the same
parameters and only the threshold raised by 1 uV, about 0.0002% of a
period, the figure at tt, 1.98 V and 70 C went from 0.668% to 0.529%,
because every changed reading moved by exactly one clock. Its step study
therefore compares the model's period, the quantity that the sweep
counts, at each of the 13 codes at both ends of the window with the trim
and the run parameters. With the dead-time deck at 0.1 us it moved by at
most 0.008%, and with the gate steps at 0.2 us by nothing, against a tenth
of the reading_model row's margin of 0.12%.

6. Planted faults
-----------------

Each fault reruns its row at every corner that the row lists, so each is
aimed at the shortest bench that catches it. The one-shot's wide timing
capacitor fails reset_time on the reset bench, one run at ss_cold, which
now takes 0.5 CPU minutes with a 10 us largest step in place of 20 ns
steps throughout. The ramps32 slip fails the logic bench in Icarus. The
single test switch must move a figure of the model. The model agreement
row at 1.6 nA does not see it, because the switch's leakage is about 0.06%
of that current, so it is caught by the model sweep. It first failed
reading_model, whose 12 runs the fault check ran two at a time, so that
this fault alone took 1,917 s of wall time in the CI run of 9c9e0d9. It
now fails reading_model_hot, the one point of reading_model at ff_hot,
70 C and 1.98 V, where the test path leaks most. On a patched copy that
point read 4.08% against 2%. The drawn array's fault fails LVS. In the
CI run of 9c9e0d9 the runs started in the order of the rows, not of the
benches.

7. CPU time and the budget
--------------------------

The table below gives the bench time summary that ``.ci/run`` printed in
the CI run of commit 4101a84 on 8 cores, beside the CI run of b16db19 as
the ALC architecture plan, section 9, gives it and the budget of that
section. A run's time runs from signoff's first command file to the last
write in its folder, and the chip bench's two decks are added up. The
summary now times the command benches and the faults too, and ``.ci/run``
prints the CPU time of every process that it waited for. The runs' times
are wall times, which exceed their CPU time where more simulators ran than
the machine had cores, as in this run, where the settling study ran beside
CI. Their sum, 410.6 minutes, therefore lies above the 328.1 CPU minutes
that the processes used.

==========================  ====  ==============  ==============  ======
Bench                       Runs  CPU minutes     CPU minutes     Budget
                                  b16db19         4101a84
==========================  ====  ==============  ==============  ======
reading                     32    233             166.6           40
chip                        6     144             58.0            50
model_sweep and model       35    about 100       86.9            30
powerup                     3     66              13.9            15
planted faults              4     about 50        21.5            25
ratio                       390                   20.9
leakage                     13                    18.8
noise                       3                     10.1
flow                        1                     4.9
testmode                    3                     3.9
other benches                                     5.4
sum of the runs                   664             410.6
CPU time of .ci/run                               328.1           200
==========================  ====  ==============  ==============  ======

That run took 60 minutes from the clone to the last line, the spec check
2,888 s and the faults 644 s of wall time, and used 328.1 CPU minutes in
all against the budget of 200. Two reading points gave no value in it. At
ff_hot, 0 C and 1.98 V the operating point at k = 12 and 4 nA fell back to
a transient one, which lost the ramp's preset, and two mismatch samples at
tt, 0 C and 1.62 V had points 2.89 and 3.18 us apart near the threshold
against the 2.5 us proven, because their comparators tripped above the
first stage's balance, outside the first window of the step guide. The
commit after it solves the k = 12 points with a gmin of 1e-14 S there,
refuses any reading run whose operating point falls back, and widens the
guide's window to about 20 mV. In the CI run of that commit, 0d17312, the
k = 12 point gave 0.161% and every mismatch sample stayed within 2.18 us,
but the reading run at ff_hot, 70 C and 1.98 V had two points 2.56 us
apart near the threshold, where the guide's 20 us sine let the steps grow
past the 2.5 us limit. The guide's sine was then shortened to 12 us (design
note 31). In the same run the mismatch sample 2 at tt and 1.62 V,
at 0 and 70 C, was refused: at the second pulse of its 16 pA transient one
26 ns step held the comparator's trip and the pulse's rise, the pulse ended
after 14 ns and left the ramp at 0.27 V, the latch jump of design review
finding 16, which ``checked_pulses`` caught as an early end (design note
32). With the 12 us sine, ``signoff sim signoff/alc.toml reading --corner
tt --samples 5 --at vdd=1.62 --at temp=0`` met every sample (0.450% at
most, widest spacing near the threshold 1.46 us), and the point at
ff_hot, 70 C and 1.98 V gave 0.202% with 1.19 us. ``.ci/run`` was not run
on that head. The step study of section 3 ran with the first, narrower
window and the 20 us sine, and its figures stand for steps no longer than
those.

The reading bench alone takes about 167 CPU minutes, more than four times
its budget. A reading run is nine transients, and each needs two whole
pulses for one period. At the CI step about 750 of the 1,700 to 2,000 time
points of a transient, and most of its time, go to each pulse: the
comparator's approach, which must be resolved in steps of about 1 us
(design note 26), and the edges, which the charge tolerance holds to
picosecond steps (design note 28). The 32 runs are fixed by the locked
rows, and the three trims of a run, a third of its transients, repeat in
each of a corner's four supply and temperature runs, because benches share
no results. The attempts on the budget were:

1. A 10 us largest step alone took the power bench from 88 to 27 s of
   ngspice time at tt, but tripped the comparator early on some pulses,
   moving a period by up to 0.12% and the reading row's points by as much
   (section 1).
2. ``chgtol=1e-15`` halved the time again but shortened the one-shot's
   pulse by 10% (design note 28). KLU moved a period by 2.6% (design note
   27). Neither was adopted.
3. The step guide, the stop after the second whole pulse and the clock in
   the chip bench's logic, with the model's extraction made cheaper. The
   reading bench went from 233 to 167 CPU minutes, the chip bench from 144
   to 58, the model benches from about 100 to 87 and the power-up bench from
   66 to 14, and CI from 112 minutes and 664 CPU minutes to 60 minutes and
   328 CPU minutes.

4. The truncation tolerance, ``trtol``, at 3 and 7 against 1, on the power
   bench at tt with the level-sense guide of design note 33
   (``signoff sim`` with a scratch copy of the configuration). The run held
   1,715 and 1,072 points against 3,108 and took 36 and 27 s of CPU
   against 60 s, and the period moved by -0.013% and -0.021%. But the
   one-shot's pulses came 1.95 to 1.99 us wide at 3 and 1.81 to 1.91 us at
   7, against 2.16 to 2.19 us at 1 and 2.10 to 2.20 us in the one-shot's
   own bench at 20 ns steps, so the starved timing ramps are not resolved.
   The reading bench at 7 gave about 7,000 points a run against 19,700
   at tt, but pulses 1.66 to 2.08 us wide in one run, a pulse of 2 to
   3 ns just ahead of a whole one in three transients, and an early end,
   which the pulse check refused, in each of the four runs that finished.
   Not adopted.

The table below gives the same summary for the CI run of commit b55cc60,
the first that met every row with every leaf cell simulated from its
extraction, beside the run of 4101a84. The CI run of 23d6a29, the last
with the schematic leaves, lost its time with a restart of the machine.

==========================  ====  ==============  ==============  ======
Bench                       Runs  CPU minutes     CPU minutes     Budget
                                  4101a84         b55cc60
==========================  ====  ==============  ==============  ======
reading                     32    166.6           118.2           40
chip                        6     58.0            52.0            50
model_sweep and model       35    86.9            55.7            30
powerup                     3     13.9            15.6            15
planted faults              4, 5  21.5            23.0            25
ratio                       390   20.9            15.6
leakage                     13    18.8            18.2
noise                       3     10.1            8.7
flow                        1     4.9             4.9
testmode                    3     3.9             3.3
other benches                     5.4             5.2
sum of the runs                   410.6           320.4
CPU time of .ci/run               328.1           302.4           200
==========================  ====  ==============  ==============  ======

That run took 51 minutes from the clone to the last line, the spec check
2,240 s and the faults 682 s of wall time. The planted faults row of
b55cc60 holds the three faults of the ALC and those of the mirror array
and the comparator, and other benches holds the rest, the seven new cell
configurations' benches included. The reading bench fell from 166.6 to
118.2 CPU minutes between the two runs, over which the step guide (design
note 33) and the circuits changed, and the share of each was not traced.
To time the
extraction alone, one reading run (tt, 0 C, 1.62 V, no samples) was
simulated three ways by ``signoff sim`` on the tree of b55cc60 with
nothing else running: 174 s of CPU with every cell from its schematic,
304 s with only the mirror array extracted, as in the run of 23d6a29, and
272 s with every cell extracted. The mirror array's extraction costs the
time, and extracting the other seven cells made the run about 10% cheaper, for
a reason not traced.

CI is therefore inside its 120-minute limit on 8 cores, but not inside the
30 minutes and 200 CPU minutes of the plan, and on 2 cores it would take
about 150 minutes. The ``ci_time`` row stays on the open list with these
figures.

8. Host speed and the 120-minute limit
--------------------------------------

The CI run of commit 9c9e0d9 took 145 minutes and 882.9 CPU minutes on
the project's present 8-core host, with the same decks and netlists as the
run of b55cc60 (51 minutes and 302.4 CPU minutes) on an earlier host. Its
reading bench took 355.9 CPU minutes against 118.2, its spec check 6,539 s
of wall time and its faults 1,919 s. On the project's CI machine the same
commit was stopped at the limit of 7,200 s, after a spec check of 6,182 s.
The single test switch fault alone took 1,917 s there, because the fault
check ran its twelve model_sweep runs two at a time.

Single runs on this host, each by ``ngspice -b`` on a copy of a deck of that
CI run with the settings file that signoff writes beside its decks, show
where a reading transient's time goes. The core's netlist holds 854 kit
transistors and takes 2.75 s and 720 MB to read. The k = 7 trim at tt held
2,866 time points, 826 of them rejected, and 8,461 Newton iterations in
43.7 s of analysis, 28.6 s of it device evaluation. Two such runs side by
side took 65.3 and 63.3 s each, so a simulator on this host slows down by
about half once others run beside it, which accounts for much of the step
from one host to the other. A larger iteration limit per step (``itl4 =
40``) gave the same points and iterations, since the rejected steps come
from the truncation error and not from Newton, and device bypass
(``option bypass=1``) gave no gain. The first 3 ms of the chip bench's high
case at tt held 3,846 time points and 16,553 iterations in 154.8 s, 9.3 ms
an iteration against 5.2 ms in the reading transient.

Two more attempts followed, neither of which changes a step or a circuit:

5. The reading bench set its codes, mode and currents by ``alter`` and
   parsed the core once a run in place of ten times. Its figures moved by
   at most 0.00011 points (``signoff sim`` at tt, 0 C and 1.62 V and at
   ff_hot, 0 C and 1.98 V), but without the reset every Newton iteration
   took about 40% longer. On copies of the tt deck run side by side, the
   k = 0 trim took 9.0 ms an iteration with the reset and 12.3 ms without,
   and the normal-mode transient at k = 0 and 2 nA 9.6 ms against 13.9 ms,
   at nearly the same number of iterations. The reading runs of a CI run
   on that deck took 15.5 to 17.8 minutes each against 9.9 to 13.1, so
   the run was stopped and the change reverted.
6. The single test switch fault now fails the own row reading_model_hot,
   the one point of reading_model at ff_hot, 70 C and 1.98 V, where the
   test path leaks most and a patched copy read 4.08% in one run. The
   power-up rows stand ahead of the leakage rows, so that their 16-minute
   runs start earlier. The new row shares its run with reading_model, so
   the spec check still ran 32 model_sweep runs. In the CI run of commit
   0e2e8ce on this host the fault took 6.0 CPU minutes and the faults
   check 360 s of wall time, against 1,919 s, and the spec check 6,312 s
   against 6,539 s. CI took 116 minutes and 834.0 CPU minutes in all,
   inside the 120-minute limit on this host by 4 minutes, and still far
   over the budget of 200 CPU minutes. The reading bench took 383.9 CPU
   minutes, model_sweep 156.9 and the chip bench 147.0.

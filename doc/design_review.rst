.. ═════════════════════════════════════════════════════════════════════════
.. design_review.rst
.. Findings of the plan review and their runs
.. ═════════════════════════════════════════════════════════════════════════

Design review
=============

1. Findings
-----------

The plan was reviewed by hand calculation before any circuit work, and the
plan was then fixed. The table below gives each failing case, its severity,
the fix, and the run that covers it. A run marked "not run yet" has no
result in this repository, and its case stays on the open list in
``signoff/pending`` under ``review_runs``. The results are in the mirror,
reset and ranging run documents and in the design notes.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - 1
     - A 100 um2 unit gives a ratio sigma of 2.5 to 3.1% at k = 7, where one
       input unit faces one output unit.
     - serious
     - About 320 um2 of gate per unit, sized from a 30-sample run.
     - Ratio bench, 30 samples at every code, tt and ss_cold. Run: sigma
       at most 0.77% (tt) and 0.82% (ss_cold), both at k = 7, in the first
       cut. With the cascodes from ``vcas`` and the extracted array, 0.87%
       at k = 0 in the CI run of 924f415.
   * - 2
     - Eight minimum p+ diffusions on ``in`` leak about 0.5 pA at ff, 70 C,
       so the 16 pA reading falls 3.3% after a 27 C trim.
     - serious
     - Every p+ diffusion on ``in`` and ``ramp`` is paired with an n+
       diffusion of matching leakage. Net budget 40 fA into ``in``.
     - Leakage operating point at ff_hot, every code. Run: the first cut
       lost 761 fA from ``in``, now +1.9 to +11.0 fA, held by the own row
       ``in_leakage``. Linearity at ff_hot +0.45%.
   * - 3
     - One switch per bank lets 126 unused output units leak into a ramp fed
       by 3.2 nA at k = 6.
     - serious
     - Each group has its own series switch, off when the group is unused.
     - Leakage operating point at every k, output at 0, 0.25 and 0.5 V.
       Run: after the output group p gates were widened against GIDL,
       0.14 pA at 0.25 V and 0.06 pA at 0.5 V, but 5.6 pA with the ramp at
       0 V. The mean over a sweep of the ramp, held by the own row
       ``ramp_leakage``, is 0.09 to 0.54 pA on the extraction in the CI
       run of 924f415.
   * - 4
     - The accuracy budget summed to 1.6%, not 1.2%, giving 2.4% with
       quantisation.
     - moderate
     - The budget is a linear sum held to 1.2%.
     - Reading rows at every corner. Run: 0.27% at most at all 12 points
       on the schematic array. On the extraction, in the CI run of
       c6646ee, 0.20 to 0.32% at all 12 points, and 0.30 to 0.94% over
       five mismatch samples at tt (reading run document, section 7). On
       the model, from 16 pA to 128 nA at N = 4 and 32 in the same run,
       0.65 to 1.07% at the 12 points and 0.61 to 1.32% over the five
       samples, with up to 0.78% of it from the count at N = 4. Met; the
       model's 1% stretch row was missed at one point, and the firmware
       formula now takes the dead time off (section 4, R6).
   * - 5
     - A first stage with a gain of 200 to 350 clamps before the crossing
       and needs 8 to 14 us to slew back at ss_cold.
     - serious
     - First-stage gain of about 30 at most. The reset bench starts 50 mV
       below threshold and prints the comparator delay apart.
     - Reset row at ss_cold. Run: 7.38 us with the comparator delay of
       5.24 us printed apart, residue -0.76 mV.
   * - 6
     - A 100-clock timeout sits 2% above the 98-clock period at 16 pA,
       k = 0, ss_cold.
     - serious
     - Timeout of 128 clocks.
     - 16 pA, k = 0 period at ss_cold over 30 samples. Run: at most 100.0
       clocks. The model sweep of the CI run of c6646ee reads 16 pA on
       k = 0 at all 32 corner and sample points, with at most 104.0 clocks
       a ramp (ss_cold, 70 C, 1.62 V), and no reading timed out.
   * - 7
     - Chip inputs of 1.6 nA and 12 nA sit on window edges, and a 12 ms
       run ends before the first valid result.
     - serious
     - Inputs of 0.9 nA (ends at k = 6) and 15 nA (ends at k = 9), run
       until the first valid result. The transistor bench now converts
       7.2 nA, which ends at k = 8 after one range up, in place of 15 nA
       (CI cost run document, section 4).
     - Chip bench at three corners, and the chip sequences in the Icarus
       bench with each corner's periods. Run: right codes at every corner.
   * - 8
     - Stepping k from 1 to 0 couples 23 to 66 fC onto the common gate, so
       the first result reads 1.4 to 4.7% high.
     - serious
     - Hold-off of H(k) ramps after each change of k or mode, set by a
       settling bench. ``pd`` parks on a replica unit in test mode.
     - Settling transient from k = 1 to 0 and back at tt, ss_cold and
       ff_hot. Run: gain step of 10.5 to 12.2%, time constant of 75 to 120
       ramps at k = 0, so H(0) is 828 ramps. Logic case leaving test mode
       passes. The model case (k from 1 to 0 at 16 pA) gives a first result
       0.002% from the settled one (ranging run document, section 8), and
       the logic bench of the CI run of c6646ee printed no failure.
   * - 9
     - Changing ramps32 or test mode during a conversion gives a count of
       the wrong N.
     - moderate
     - The three inputs are latched at the start of a conversion, a change
       abandons it, and ``n32`` reports N.
     - Logic cases in Icarus, under ``make test``. Run: every case passes.
   * - 10
     - The reading bench alone costs about 240 CPU minutes.
     - moderate
     - Mismatch at tt only, ramps preset 50 mV below threshold.
     - Wall time of each bench in the CI run of this delivery. Run: the
       table of section 3.

2. Cases of the second review
-----------------------------

The second review worked three cases through the plan by reading alone.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - C1
     - After power-up or darkness the common gate recovers slowly, and the
       first period inside the window comes at about 65% of the settled
       current, so the first valid result reads about 30% low at 16 pA.
     - serious
     - The hold-off restarts at every timeout and every out-of-window
       period, and H(k) covers about six time constants from the window
       edge.
     - Logic cases of power-up and darkness then 16 pA with a slowly
       settling period model in Icarus. Run: the first count lies within
       0.06% of the settled one. The table of the plan's estimate read 35%
       off. No transistor transient of power-up has been run.
   * - C2
     - A reading that is 4% low passes a row with max = 2 if the figure
       is the signed maximum or the worst value with its sign.
     - serious
     - ``reading.error_pct`` is the largest absolute error of the six
       points. The signed worst is printed apart.
     - Known-answer test with a dominant negative error in
       ``tests/test_measure.py``. Passes.
   * - C3
     - A test pin tied to ground puts about 1.5 V across the off switches
       at ff, 70 C, 1.98 V, which can leak 0.16 pA into ``in``.
     - serious
     - In normal mode the test pin is tied to vss through 100 ohm in every
       bench, as a board would tie it.
     - Linearity, reading and leakage benches with the pin tied. Run: the
       first cut lost 761 fA from ``in`` at ff_hot, and the fix holds it at
       +11 fA. The case is the own row ``in_leakage``.

3. Second round of the plan review
----------------------------------

A second round read the plan's sections on the drawn array, the model and
power-up once the first cut had landed. The plan was fixed, and the table
below gives each finding with the run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - 11
     - A k = 0 step transient at 16 pA lasts 0.2 to 0.4 s of core time, too
       long to give tau at every corner and sample.
     - serious
     - tau from an ``.ac`` of the common gate. The step transient stays a
       make target outside CI (``make settling``).
     - tau bench at three corners: 223 to 261 ms at 16 pA on the
       schematic, 231 to 277 ms on the extraction. The 1-to-0 transient
       agrees within 1.2% at every corner. Stepping back it agrees at
       ss_cold and differs by +42% (tt) and -20% (ff_hot). With the step
       back 600 ms after the first change, tt gives 261.1 ms against
       245.9 ms from the ``.ac`` on the extraction (+6.2%); the rest and
       the other corners are not traced (ranging run document,
       section 7.1).
   * - 12
     - With the charge tolerance the CPU table does not close.
     - serious
     - Codes stepped by ``alterparam`` in the model's deck, delay and reset
       time without the array, table rebuilt from measured rates.
     - Section 5 gives the rates of the CI run of c6646ee. The model's
       parameter decks step the codes by ``alterparam`` and time the
       comparator and reset without the array. CI still runs over the
       aim of 30 minutes, an open item.
   * - 13
     - Depending on the photodiode capacitance, ``in`` comes up high or
       low, so a fixed power-up criterion can fail a sound core.
     - moderate
     - Power-up at k = 7, 1.6 nA from 2 pF. ``rst`` never high past one
       pulse width once ``pbias`` has settled, and the period within 1%
       after ``C_in dV / I + 5 tau``, single pulses only.
     - Power-up bench, own rows ``powerup_reset`` and ``powerup_period``
       at three corners. Run: 2.19 to 2.25 us and 0.0015 to 0.0035% on the
       schematic (reset run document, section 9).
   * - 14
     - Switching 64 drains puts 32 to 36 fC on ``in``, and select lines
       that couple to ``in`` add to it.
     - moderate
     - The model settles as ``eps0 exp(-t / tau)``. Select lines and
       straps cross ``in`` under a vdd plane.
     - Extraction of the drawn array: 23.5 fF from ``in`` to every cascode
       line, group node and select together, at most 2.2 fF to one net
       (layout run document, section 2). The model's parameter bench
       steps k from 1 to 0 on the held mirror. Read 15 us after the edge,
       the gate step gave 4 to 6% of gain, about half the step of the
       settling transient's fit (10.5 to 12.2%). The rest comes from
       ``vcas``, which the group's cascode gate line lifts by 0.18 V and
       the bias cell pulls back within about 300 us. Read 990 us after
       the edge, the step is -3.64 mV at tt, +10.4% of gain (run m5 at
       commit b01bc37, ranging run document, section 7.2). The model's
       logic case (k from 1 to 0 at 16 pA) gives a first result
       0.002% from the settled one (ranging run document, section 8).
   * - 15
     - Ramp leakage taken at one voltage misses a several-fold change
       within a ramp.
     - moderate
     - A DC sweep of ``ramp`` from 0 to 0.5 V at every k at ff_hot. The
       model uses the mean.
     - Leakage bench, own row ``ramp_leakage`` (mean within 2 pA). Run:
       mean 0.10 to 0.54 pA and peak 5.6 pA at 0 V, on the schematic
       (mirror run document, section 11).

4. Review of the first cut
--------------------------

The netlists of the first cut were read again and its CI run repeated. The
table below gives each repair with the run or test that shows it.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - R1
     - With steps of up to 1 us the one-shot latch jumped state within one
       step, so 4 of 32 reading runs had a double or early pulse.
     - serious
     - ``chgtol=1e-16`` in the configuration's ``[spice]`` options. The
       pulse finder of the bench arithmetic fails a record with a pulse
       that ends early or a second firing within one pulse width.
     - Tests ``test_early_end_fails``, ``test_second_firing_fails`` and
       ``test_pulse_that_never_ends_fails``. No record of the CI runs of
       fac5c7c, 924f415 and 32b151d had an early or double pulse (every
       reading run of 32b151d gave a value, which the pulse finder
       refuses to such a record). Reading row at every corner: 0.27% at
       most on the schematic, 0.32% at most on the extraction (32b151d).
   * - R2
     - The fixture held the one-shot's latch with an ``.ic``, and the
       reading bench's operating point came from the transient fallback.
     - serious
     - A nodeset in place of the ``.ic``. A power-up bench with no initial
       condition. The reading bench reads its row conditions from a short
       transient.
     - Power-up rows met at three corners. Power, testmode and reset
       figures unchanged to the printed digit (reset run document,
       section 10). The reading bench's points solve by gmin stepping,
       with up to 500 Newton iterations a step for the k = 7 points at
       ff_hot, 0 C, 1.98 V on the extraction (reading run document,
       section 7).
   * - R3
     - Only the output units were cascoded, so the k = 0 gain moved 0.8%
       each way over the supply, four times the budget.
     - serious
     - The unit switches of both sides take their gate from ``vcas``, so
       the unit drains match and follow the supply.
     - Own row ``supply_gain``: 0.0071% at most over three corners and two
       temperatures. Ratio sigma 0.55 to 0.98% over 30 samples
       (mirror run document, section 10).
   * - R4
     - The unused output groups leaked 5.6 pA into the ramp at 0 V against
       2 pA.
     - moderate
     - The leakage bench sweeps the ramp, and the row holds the mean,
       which sets the reading error.
     - Own row ``ramp_leakage``. The peak at 0 V is unchanged, because
       the off n gates of the unused groups carry subthreshold current
       from their group nodes near vdd.
   * - R5
     - The plan's second round (section 3) was not yet entered.
     - moderate
     - Section 3.
     - As section 3 gives.
   * - R6
     - The plan's firmware formula, I = G[k] N / count, holds the dead
       time of each ramp right at the trim current only. On the model it
       read up to 0.59% low at the fast edge of the window at N = 32, and
       with the quantisation at N = 4 it missed the 1% stretch row at
       ss_cold, 70 C and 1.98 V (1.071%, CI run of c6646ee).
     - moderate
     - The firmware takes a typical dead time D = 0.2097 clocks (6.4 us)
       off each ramp: I = G[k] / (count / N - D), with
       G[k] = I_force[k] (count[k] / N - D). The tester still derives 13
       gain words. Two other trim currents were tried first and missed
       (reading run document, section 8).
     - CI run of 0e3851c: the model's worst error 0.777% at the 12
       corner points (0.244% at N = 32) and 1.099% over the samples, the
       transistors' 0.202% and 0.832% (reading run document, section 8).
       Met, stretch rows included.

5. CPU time of CI
-----------------

The table below rebuilds the CPU table beside the budget of the ALC
architecture plan, section 9, from the bench time summaries that
``.ci/run`` printed in the CI runs of commits 4101a84 and b55cc60 on 8
cores, which used 328.1 and 302.4 CPU minutes in all. In the run of
b55cc60 every leaf cell was simulated from its extraction. A run's time
runs from signoff's first command file to the last write in its folder,
and includes waiting for a core where more simulators ran than there were
cores. The CI cost run document, section 7, gives the rest of the summary
and the attempts on the budget.

=====================  ====  ===========  ===========  ===========  ======
Bench                  Runs  CPU minutes  CPU minutes  CPU minutes  Budget
                             b16db19      4101a84      b55cc60
=====================  ====  ===========  ===========  ===========  ======
reading                32    233          166.6        118.2        40
chip                   6     144          58.0         52.0         50
model_sweep and model  35    about 100    86.9         55.7         30
powerup                3     66           13.9         15.6         15
planted faults         4, 5  about 50     21.5         23.0         25
every other bench            about 70     64.0         55.9         40
CPU time of .ci/run          664          328.1        302.4        200
=====================  ====  ===========  ===========  ===========  ======

6. Third round of the plan review
---------------------------------

A third round read the plan's sections on CI cost and on the work beyond
the specification after every row of the specification had been met. The
plan was fixed, and the table below gives each finding with the run that
covers it. Findings 17 to 19 belong to features not built yet, which stand
on the open list.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - No.
     - Failing case
     - Severity
     - Fix
     - Run and status
   * - 16
     - A reading run at ff, 0 C, 1.62 V had ``rst`` rise to 1.05 V and the
       ramp fall from 0.502 to 0.479 V with no pulse, and printed -4.54%
       as a valid figure, because the pulse measurement watched ``pulse``
       alone.
     - serious
     - ``measure.checked_pulses`` reads ``ramp`` and ``rst`` beside
       ``pulse`` and refuses a partial reset, a reset without a whole pulse
       and points near the threshold or in a pulse spaced wider than the
       step study proved. The step study covers every transient of one run
       at each corner.
     - Tests on made-up records of each case, which fail as they must. The
       step study of the CI cost run document, section 3: every figure
       within a tenth of its row's margin.
   * - 17
     - A start-up aid that pushes current into ``in`` stalls the first
       ramp, and one released under the reset hold-off reads 1.3 to 1.5%
       high.
     - serious
     - An nfet sink on ``in``, ended at the first pulse or time-out, its
       release a change of mode with the long hold-off.
     - Not built yet (open list, ``fast_start``).
   * - 18
     - The photodiode's dark current times out a dark conversion at 60 C,
       and 1% of area mismatch costs 1.2 to 1.9% at 16 pA and 70 C.
     - serious
     - A dark conversion that ranges down to 0.3 pA, or an analog
       subtraction by a matched mirror, with a stated area offset.
     - Not built yet (open list, ``dark_subtraction``).
   * - 19
     - With ``en`` low the comparator's output pfet alone leaks about 2 nA
       at ff, 70 C, 1.98 V, over the 1 nA aim.
     - serious
     - A long-channel high-threshold header or parked stages, ``ibias``
       cut by a switch, ``vcas`` to vdd, wake as a change of mode.
     - Not built yet (open list, ``power_down``).
   * - 20
     - The chip bench's clock sets four breakpoints every 30.5 us, and 240
       CPU minutes are the whole 120-minute limit on 2 cores.
     - moderate
     - The clock made inside the logic, the selects and ``pulse`` bridged
       with real edges, and a budget of 200 CPU minutes.
     - One tt run timed both ways: 339.6 CPU s and 10.9 points per clock
       period against 849.9 s and 41.3 (CI cost run document, section 4).
       The budget: see section 5.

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

4. Linearity at ff_hot missed before the leakage on ``in`` was balanced
-----------------------------------------------------------------------

The first linearity run (``signoff sim signoff/alc.toml linearity --corner
ff_hot``) gave periods of 2127 us at 16 pA and 1098.5 us at 32 pA, an
error of +3.29% against the specification's 1%. The leakage run of the
mirror run document found 761 fA leaving ``in`` at ff_hot, most of it
through the off switch into the grounded test pin, whose inner node was
held at ``pd``. Holding that node on the replica unit and widening the p
gates on ``in`` to match the n+ leakage brought the leakage to a few fA,
and the same bench then gave 2215.5 us and 1112.8 us, an error of +0.45%.

5. The test-pin tie of the bench fed the trim at k = 0
------------------------------------------------------

The reading bench at tt gave errors of -3.2 to -6.0% at k = 0 and within
1.7% at k = 7 and 12. In test mode the fixture still tied the test pin to
vss through 1 Tohm, which drew 1.1 pA of the 23.4 pA that the tester forced,
so every k = 0 trim read 4.6% fast. The tie is now open in test mode, since
the tester drives the pin there. A real tester's force path must leak less
than about 23 fA to hold 0.1% at this current, which the test procedure has
to state.

6. Step size of the core transients
-----------------------------------

The one-shot ends its pulse through a loop of about 10 ns. The reset and
one-shot benches limit the step to 20 ns because longer steps left the latch
half on. The benches that time whole periods (power, testmode, linearity,
reading, chip) run with the default step of up to 1 us, which is 5 to 8
times faster. At tt the testmode bench gave -0.108% with the default step
and -0.052% with a 50 ns limit, and each period moved by less than 0.1%.

7. The control saw no pulse when its reset had no edge
------------------------------------------------------

In the first chip runs the control timed out every 128 clocks although
pulses came every 12 clocks. The Gray counter on the pulse takes its
asynchronous reset from a falling edge of ``rst_n``, and d_cosim sets the
inputs to 0 before the first process waits on them, so the counter was
never reset and counted from an unknown value. The chip bench now starts
with ``rst_n`` high and pulls it low at 1 us, as a power-on reset does.
A testbench that holds ``rst_n`` low from time zero will see the same
unknown count in any simulator. Synthesised flip-flops reset on the level.

8. One-shot glitches in the reading bench
-----------------------------------------

The CI run of commit 698c8c2 gave a period of almost zero, or a few percent
off, in 4 of 32 reading runs, each at a k = 7 or k = 12 point, and the
settling run at ss_cold saw one pulse rise twice within 1.84 us. The
one-shot fired a second pulse a few ns after the first. Reruns of the same
instants with 20 ns or 5 ns steps gave one clean pulse each, so the circuit
has no race. With steps of up to 1 us the latch, whose nodes hold a few fC,
jumps in one step below the default charge tolerance of 10 fC, and even the
good pulses ended by such a jump, 0.25 to 0.34 us early. ``chgtol=1e-16``
removed all four glitches in scratch runs at 1.65 times the run time. It is
not yet in the configuration, so the reading rows stay open on it. The
diagnosis is in the reset run document.

9. The first cascode bias branch drew twice its current
-------------------------------------------------------

The first ``vcas`` branch copied the 2/8 bias diode with 1/8 devices, for
2.5 nA. ``signoff sim signoff/alc.toml power --corner tt`` gave 83.7 nW
against 64.3 nW before, because the narrow 1/8 device carries about the
same current as the 2/8 diode at the same gate voltage, 5 nA a branch. The
copy and the ``vcas`` diode are now 1/20 devices of equal size, about 2 nA
a branch, so ``vcas`` still sits at ``pbias``. The same run gives 72.9 nW.

10. The leakage bench named schematic devices
---------------------------------------------

Once mirror_array was simulated from its extraction, the leakage bench
failed, because it read the channel currents of the series gates by their
schematic device names, and the extraction renumbers its devices. The bench
is now a command bench that finds those gates by their nets in the netlist
that it is given. The mirror run document, note 11.3, gives both netlists'
figures.

11. The reading bench's first operating point was not a DC solution
-------------------------------------------------------------------

The reading bench read the row's supply and temperature from a bare
``op``. An ``.ic`` does not act in a bare ``op``, so the ramp was free,
and with the mirror charging it the loop has no DC point with the latch
idle. ngspice then fell back to a transient operating point with the ramp
at 0.19 V. The bench now reads the two values from a 1 us transient,
whose operating point holds the ramp at its preset, and that point
converges by dynamic gmin stepping.

12. Operating points on the extracted array
-------------------------------------------

On the extracted array the reading bench's normal-mode points at k = 7 and
12 found no operating point at 0 C and 1.98 V, and the
transient fallback left the mirror nearly off, so those runs gave no
reading. The schematic array solved the same point, and the cause inside
the extraction was not found. A shunt of 1e15 ohm on every node, set after
each reset, lets the points solve. A second failure hid behind the first:
at ss_cold the records of 1.3 ramps of 10 pF ended before the second pulse
at k = 0, where the ramp holds about 12.6 pF, so the records now last 1.5
ramps. With both changes one point, ff_hot at 0 C and 1.98 V with k = 7,
still found no operating point in CI: its gmin stepping ran out of the
default 100 Newton iterations a step. Up to 500 iterations a step
(``itl1``), set after each reset beside the shunt, solve it, and every
point met the row in the CI run of 32b151d. The attempts are in the
reading run document, section 7.

13. The model read every parameter into one array
-------------------------------------------------

The first model bench (``signoff sim signoff/alc.toml model --corner tt``)
gave a period 3.6% short of the core. Icarus 13 compiled the ``case`` on the
parameter name, a string, into a compare of unequal widths, so every line of
the parameter file landed in ``cap`` and the rest kept their defaults. It
printed ``VVP ERROR`` and exited 0. The reader is now an ``if`` chain, and
the model bench and the tester's sessions fail on any ``VVP ERROR`` line.

14. Unknown pins at time zero switched the mirror
-------------------------------------------------

At the first clock the select and mode pins left ``x`` for 0, and the model
took that as 158 units and test mode switched off, a gain step of about
-10% that then settled. Only a change between known levels now moves the
gate.

15. The model's dead time reached zero on fast ramps
----------------------------------------------------

The delay and dead time are tables against the ramp slope, interpolated in
the log of the slope. Past the steepest slope measured they were
extrapolated, and at 128 nA on k = 0 they fell to zero, so the model gave up
to 92 pulses within one clock, beyond the 15 that the pulse counter holds.
The values of the steepest slope are now held beyond it, because the
one-shot cannot repeat faster.

16. The model froze the gate in darkness
----------------------------------------

With no photocurrent the first model had an infinite time constant and no
memory of the gate, so light after darkness found the mirror settled at
once. In darkness only the units discharge the gate, and their current
falls as ``u0 / (1 + u0 t / (C_in nUT))`` with ``C_in nUT = tau_low
i_low``, about 4e-12 A s. Below the low point of the tau bench the model
now holds ``C_in nUT`` and ``nUT``, because the power law through the two
measured points gave 29 s at 40 fA and a slope voltage below kT/q. After
the light goes out the mirror goes on giving pulses for about 0.3 s at
k = 0, and the logic bench's darkness cases wait for that.

17. A power-on reset held from time zero left the pulse counter unknown
------------------------------------------------------------------------

The Gray pulse counter was reset only by a falling edge of ``rst_n``. A
testbench that holds ``rst_n`` low from time zero gives no edge, and in
darkness no pulse comes either, so in simulation the counter stayed
unknown, although the flip-flop's reset is a level in silicon. Icarus takes
an unknown ``if`` condition as false, so the outputs stayed known while the
control ignored every pulse and walked to k = 0. The reset test counted
31976 unknown bits once it also watched the outputs of the blocks inside
``alc_ctrl``. The counter now takes the synchronised reset, which falls at
the first clock of a reset held from time zero, and the test shows no
unknown bit in either case.

18. The hold-off was short after test mode and input-unit changes
-----------------------------------------------------------------

The block benches of the model measure the gate steps directly. Entering
test mode puts -57 to -76 mV on ``in`` (the test pin's capacitance joins
it), a gain step of three to eight times, and at k above 7 a change of k
switches input units, so the gain jumps by a factor of two. The hold-off
table was set for the few percent that output groups put on the gate, and
the time constant falls more slowly than 1 / I (about I^-0.8), so the
table's halving per code left only three time constants at k = 6 to 9. The
logic bench read the first result after test mode 0.8 to 2.7% high. Every
change of mode or of input units now waits out a second table,
``HOLDOFF_LONG``, of ten time constants at the fast window edge with the
slow corner's tau (979 ramps at k = 0 to 2 at k = 12), and every first
result of the logic bench lies within 0.06% of the settled reading.

19. The model's parameter decks took three minutes a corner
-----------------------------------------------------------

Each operating point of the extracted array first spent the 500 Newton
iterations of ``itl1`` on a direct attempt that never converged, then
stepped gmin. Sweeps that started at zero photocurrent stepped gmin at
every point. The parameter deck now skips the direct attempt
(``option noopiter``), keeps every current inside the window, and steps the
codes with ``alter`` in one run, which took the mirror part from 150 s to
about 45 s at tt. Under mismatch four of five samples failed: the
threshold came from a static copy of the comparator, which draws its own
mismatch, so the ramp's edges were timed against another comparator's
offset (0.522 V against 0.474 V on one sample). The threshold is now swept
on the comparator of the transient, in a first run of the same instances
with the one-shot's trigger held low, over 200 mV because the offset's
sigma is about 15 mV, and the transient starts 50 mV below it.

20. A parameter sweep fell back to a transient operating point
--------------------------------------------------------------

In the CI run of 7d0ac59, stopped before its end, the model_sweep run at
ff_hot, 0 C and 1.98 V failed. Later points of the mirror's sweeps failed
every gmin and source step and fell back to transient operating points, in
which the pA currents of the gate have not settled. At code 1 two points of
a 5 nA output read -44 and -36 pA. The parameter script had stopped the run
on the word "failed" of a gmin warning, which is printed even where a later
method succeeds.

Three changes to the numerics were tried on that deck, under the sign-off
command's ngspice settings. 500 Newton iterations at every point
(``itl2``) still gave 11 transient operating points, 20 gmin steps
(``gminsteps``) gave 12, and the direct Newton attempt put back gave 7. The
solver was the cause. With KLU in place of Sparse 1.3 every point of the
deck solved by gmin stepping, the deck ran in 45 s instead of about 2
minutes, and at ff_hot, 27 C and 1.8 V its 117 sweep currents and 13
capacitances matched the Sparse run to 4 digits. The ramp deck now uses KLU,
the script voids a run on a transient operating point, an error or an
aborted analysis, and no longer on a warning, and it reads records from
stdout alone, because a note on stderr once landed inside a record line.
``signoff sim signoff/alc.toml model_sweep --corner ff_hot --samples 0 --at
vdd=1.98 --at temp=0`` then gave 0.754% (run s6).

21. The model's gate step was read before the cascode line had settled
-----------------------------------------------------------------------

The model's parameter bench read the common gate 15 us after each select
edge and gave about half the gain step of the settling transient. Selecting
a group pulls its cascode gate line from vdd to ``vcas``, whose charge lifts
``vcas`` by 0.18 V, and the bias cell takes about 300 us to pull it back,
while the gate goes on falling (ranging run document, section 7.2). The
bench now reads each edge 990 us after it, which gives +10.4% at tt for
k = 1 to 0 against +10.7 to +11.8% from the transient. With the larger steps
in the model, the logic bench's case at 10 pA, below the range, no longer
saw its four ``under`` results within the walk down and four timeouts,
because the walk leaves the gain 22% high and the period inside the window
until the gate recovers. The case now allows the model's recovery time on
top. The design was not changed.

22. A lost reading left the planted test-switch fault uncaught
--------------------------------------------------------------

In the CI run of commit c6646ee the planted fault that wires the inner test
switch straight to the test pin was not caught. Its leakage from ``in`` at
ss_cold, 70 C and 1.98 V turned the 16 pA reading into an ``under`` result,
the model sweep stopped on it with no figure, and a run with no figure is an
error, not a failed row. The sweep now counts a reading flagged ``under`` or
``over`` inside 16 pA to 128 nA as lost, an error of 100%, prints it, and
goes on; a flag outside that range still stops it. The design was not
changed.

23. The firmware formula held the dead time at the trim current only
--------------------------------------------------------------------

The reading G[k] N / count read up to 0.59% low at the fast edge of the
window on the model, which with the quantisation at N = 4 missed the 1%
stretch row at one corner point. The firmware now takes the typical dead
time of 6.4 us off each ramp (reading run document, section 8).

24. The power-up bench met the sign-off time-out in CI
------------------------------------------------------

In the CI run of commit 0e3851c the power-up bench's runs at ss_cold and
ff_hot had not finished after the sign-off command's default time-out of 30
minutes, and its tt run took 29 minutes, where the three runs had taken
about 20 minutes each in the CI run of c6646ee. The three runs start late,
beside the chip bench's runs and the model sweep; why they ran half as
long again was not traced. The bench now has a time-out of 60 minutes, as the chip bench
has. The deck and the circuit were not changed.

25. The quantisation line divided by the count of a lost reading
----------------------------------------------------------------

In the CI run of commit 0e3851c the planted test-switch fault was again not
caught: the model sweep counted its lost readings, then divided by the
smallest count to print one clock's share, which was the lost readings'
count of 0. The line now takes the smallest count of the readings that have
one. Run by hand on that fault run's parameter files at ss_cold, 70 C and
1.98 V, the sweep printed error_pct = 100. No CI run has checked it yet.

26. Long steps let the comparator trip 0.8 mV early
---------------------------------------------------

With the largest step raised from 1 us to 10 us, the power bench at tt
(``signoff sim`` on a copy of the deck with ``tmax`` 10 us) gave periods of
1658.32 and 1656.45 us, where 1 us steps gave 1658.39 and 1658.40 us. The
ramp's peak before each reset was 501.60 mV in the good periods and
500.83 mV in the short one, and the pulse was 2.08 us wide against 2.19 us.
In the short period only 23 time points fell in the 50 us before the
pulse, against about 150 in the others: the simulator had stepped over the
onset of the comparator's slow approach to its trip point, and the trip
came 0.8 mV early. The same happened at 3 and 5 us in reading runs at tt,
70 C and 1.98 V, so a shorter largest step alone does not cure it. A step
guide (``benches/step_guide.spice``) now keeps the steps near 1 us on the
comparator's approach, and the same copy of the power deck then gave
1658.38 and 1658.39 us, every peak at 501.59 mV and every pulse 2.19 us
wide.

27. KLU moved a transient period by 2.6%
----------------------------------------

KLU in place of Sparse 1.3 in the power bench at tt, with a 10 us largest
step, gave periods of 1656.35 and 1698.91 us against 1658.32 and 1656.45
us. It is kept out of every transient, and stays in the DC sweeps of the
model's parameter decks, where it solves points that Sparse 1.3 does not
(note 20).

28. A looser charge tolerance shortened the one-shot pulse
----------------------------------------------------------

Since most of a transient's time points are spent on the edges of the
comparator and the one-shot, ``chgtol=1e-15`` was tried in the power bench
at tt with a 10 us largest step. It took 589 time points against 1426, but
the pulse was 1.96 us wide against 2.19 us and the period 1655.6 us
against 1658.4 us. At ``chgtol=3e-16`` the run took 1481 points. The
configuration keeps ``chgtol=1e-16``.

29. The spacing check refused a record at exactly its limit
-----------------------------------------------------------

The first reading run with a 10 us largest step failed its post with
points 10 us apart near the threshold against 10 us proven: the simulator
places a step of exactly TMAX a few parts in 1e16 above it. The check now
allows a rounding of one part in a million.

30. The first step guide stepped over a whole reset and missed offsets
----------------------------------------------------------------------

The first step guide carried a 20 us sine within about 10 mV below
``vref``. In the reset bench at ss_cold it let one 0.55 us step, from
321.03 to 321.58 us, hold the whole trip, pulse and half the discharge, so
``trip`` never showed high and the bench failed. Its window also sat at
``vref``, where a comparator with the 15 mV offset sigma of the mismatch
samples may trip outside it. The guide now senses the comparator's first
stage, whose output comes within 50 mV of ``left`` about 11 mV before the
pair balances, so the window follows the pair's offset, and past the
balance it adds a 2 us sine that keeps the steps near 0.1 us through the
comparator's delay. The reset bench then gave 7.5968 us at ss_cold against
7.5967 us at a 1 us largest step.

31. The guide's sine let a step grow past the proven spacing
------------------------------------------------------------

In the CI run of commit 0d17312 the reading run at ff_hot, 70 C and 1.98 V
refused its record: two time points 2.56 us apart near the threshold
against the 2.5 us that the step study proved, where the study's runs
reached 2.11 us. The guide's 20 us sine holds the steps near a tenth of its
period but not below it at every point. The sine now has a 12 us period.

32. A mismatch sample's one-shot jumped within a 26 ns step
-----------------------------------------------------------

In the CI run of commit 0d17312 sample 2 at tt and 1.62 V was refused at 0
and at 70 C. In its 16 pA transient one 26 ns step, from 3166.18 to
3166.21 us, held the comparator's trip and the rise of the pulse, the
pulse ended 14 ns later, and the ramp stopped at 0.27 V. The pulse check
refused the record as an early end, as design review finding 16 asks. The
comparator of that sample trips before its first stage balances, so the
guide's fine sine, which starts at the balance, was not on. With the
guide's approach sine shortened to 12 us the same point met all five
samples in a ``signoff sim`` run. The cause of the jump inside so short a
step was not traced, and the 70 C point was not rerun.

33. The one-shot's latch flipped ahead of the comparator
--------------------------------------------------------

The CI run of commit 6a8e8be refused two reading runs with the guide's
12 us sine: at ss_cold, 70 C and 1.62 V the k = 12, 4 nA point, whose
second pulse ended after 8 ns, and sample 2 at tt, 70 C and 1.62 V, the
same record as design note 32 with a 16 ns pulse. ``signoff sim`` gave the
same two records, and three of five samples at ss_cold, 70 C and 1.62 V
failed too. A rerun of sample 2 with the step held near 1 ns across the
event and the comparator's and one-shot's nodes saved showed the cause. At
3184.437 us ``trip`` was 0 V, and the next accepted point, 26 ns later, had
``fire`` at 1.60 V, ``armed`` at 0 V and the ramp discharged to 0.30 V,
with ``trip`` still 0 V; 7 ns later the latch fell back. With short steps
the comparator snapped 0.235 us later: the level-sense node rose over about
1 us to the buffer's threshold, and ``trip`` went from 0.1 mV to 0.83 V in
50 ns. The steps before the jump were 0.11 to 0.23 us, and the jump came on
a step about an eighth of that, which fits a rejected step across the snap:
ngspice starts the retry's Newton iteration from the rejected solution, in
which the latch had flipped, and at the shorter step the flipped latch, fed
by a low ``trip``, is still a solution. More Newton iterations a step
(``itl4`` 40) gave the same record, so it was not a non-convergence. The
trip of that sample came with the first stage 7.4 mV short of its balance,
where the guide's 2 us sine had a tenth of its amplitude. The fix is a
second guide element on the level-sense node, which carries a 0.3 us sine
from 0.25 V on, so steps of 12 to 26 ns lead into the snap. Its gate is
linear and clipped: a tanh gate's tail, a few uV on the node's idle level,
held the steps near 75 ns through the whole ramp. Rerun with it, the four
records that had ended early (tt sample 2; ss_cold nominal and samples 2
and 4) gave two whole pulses in every transient but the trims of note 34. It adds about 55
points to each pulse, and a reading run of sample 2 took 18,630 points
against 17,012.

34. The trim transient cut the second pulse of two samples
----------------------------------------------------------

At ss_cold, 70 C and 1.62 V, samples 4 and 5 of the reading bench held
one pulse in the 2.4 ms trim transient at k = 0: with 3 nA on the MIM's
high end and the sample's mirror and offset the period came to 2.13 to
2.17 ms after a first pulse at 233 to 271 us. The trims are at 27 C and
1.8 V in every run, so they stop by the formula of the readings, a
period and a half of 0.55 V on 10 pF, 2.75 ms, and the stop after the
second whole pulse ends them as before.

35. The operating point left the one-shot's latch at mid-rail
-------------------------------------------------------------

With the level-sense guide of note 33 in the deck, the k = 12 trim of
sample 4 at ss_cold found its operating point with ``fire`` at 0.751 V,
``armed`` at 0.743 V and ``rst`` at 18 mV, the latch's metastable point,
although the fixture carried a nodeset of 0 V on ``fire``. Without the
guide the same sample had found the idle latch, so the point depends on
the solver's path, here gmin stepping at 1e-14 S. The noiseless transient
held the latch there until the comparator tripped at 248 us, and that
first pulse came 2.624 us wide against 2.452 us for the second, which the
pulse check refused as an early end of the second. A nodeset steers the
solver only in its first iterations. The fixture now holds ``fire`` at 0 V
with an initial condition through the operating point, where the idle
latch is itself a DC solution, and the same operating point then gave
``fire`` at 0 V, ``armed`` at 1.8 V and ``rst`` at 0.1 uV. The reset run
document's comparison of the two presets (section 10) found the same
figures either way.

36. The drawn ramp capacitor came 4.4% above its schematic
----------------------------------------------------------

The first power run with every leaf cell simulated from its extraction
(``signoff sim signoff/alc.toml power --corner tt``) found a period of
1735 us against 1658 us and ended with two pulses, short of the three it
needs. The drawn ramp capacitor gave 10.595 pF at tt in its own row against
10.15 pF from the schematic's eight 25 um units, because Magic extracts
about 55 fF between the plates of each unit beside the model's own
perimeter term. The trim removes it from the readings, but the untrimmed
conversion rows (+5.7% at tt against 10%) would have moved by as much. The
units are now drawn and listed in the schematic 24.45 um square, and the
extraction gives 10.138 pF at tt, 11.335 pF at ss_cold and 9.007 pF at
ff_hot. The ramp capacitor's row holds the MIM spread of 12% about
10.15 pF with no allowance for the fringe. The power run then gave a
period of 1663.8 us and 73.54 nW.

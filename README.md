# stilllight-counter: ALC ambient-light-to-digital converter

## 1 Design

The ALC converts 16 pA to 128 nA of photodiode current into a range code and
a period count for a SKY130 microcontroller. It runs from one 1.8 V supply
(1.62 to 1.98 V, 0 to 70 C). Its analog power is 82.49 nW at 1.8 V, 27 C,
typical process and 1.6 nA of photocurrent (CI run of commit b55cc60),
against the specification's limit of 100 nW, which binds at that point
only. The project measures power at that point alone. Elsewhere the
limit does not bound it: leakage and bias currents rise at the fast corner
and with temperature, and there the power may exceed 100 nW.

The photocurrent enters a reconfigurable PMOS mirror built from 160 unit
cells, 32 on the input side and 128 on the output side. Each unit has its own
select switch, and each group of units reaches the input or output node
through a series switch of its own, so the leakage of unused cells is blocked
from both nodes. The select switch of a selected unit has its gate at the
cascode level `vcas`, one diode drop below the supply, so the unit drains
on both sides match and follow the supply. The array is drawn common-centroid
by a Magic Tcl script, like every other leaf cell, and every bench
simulates their extraction. The copy ratio is 2^(7-k) for a range code k of 0 to 12,
which keeps the output between 2 and 4 nA. The output charges a 10 pF MIM
capacitor to the 0.5 V reference. A two-stage PMOS-input comparator then
trips, a current-starved one-shot fires a reset pulse of fixed width, and an
NMOS switch empties the capacitor. Conversion control in SystemVerilog counts
the 32.768 kHz clock over 4 or 32 ramps and moves k when the period leaves its
window of 32 to 128 clocks.

The block diagram below shows the signal path.

```
 pd ──┐                                   vref ─────────┐
      ├─ input_switch ── in ── mirror_array ── ramp ──┬─ comparator ── one_shot ─┬─ pulse ──> alc_ctrl
itest ┘      ▲                  ▲  seli/selo          ├─ ramp_cap (10 pF)       │
             tm           select_driver <── alc_ctrl  └─ reset_switch <── rst ───┘
 ibias ── bias ── pbias (comparator, one_shot)
```

## 2 Results

Every leaf cell is drawn by its own Magic Tcl script and signed off alone
(DRC, LVS and one row on the block), and `signoff/alc.toml` simulates all
eight from their capacitance-only extraction, so every transistor figure
of the table below comes from the extracted core. The wire loads between
blocks are still estimates, because the top level that joins the cells is
not drawn yet.

The table gives each row of the specification and the project's own rows
with three figures. The first is the one this README gave for commit
b16db19, which came from the CI run of commit 0e3851c, with only the
mirror array extracted. The second comes from the CI run of commit
23d6a29, the last with every other leaf cell simulated from its
schematic. Its spec check met all 23 rows, and its table was read before
the machine restarted, which lost the rest of its log, its verdict and its
time. The third comes from the CI run of commit b55cc60 on the extracted
core (`.ci/run` on a fresh clone with an empty HOME and the shared lock
beside it, which runs `signoff run` on every configuration in `signoff/`).
The datasheet, section 4, gives every row at each corner.

| Row | Limit | b16db19 (run of 0e3851c) | 23d6a29, schematic leaves | b55cc60, extracted core | Corners |
|---|---|---|---|---|---|
| Conversion from reset, tt | within 10% | +5.74% (0.9 nA, k = 6), +5.29% (15 nA, k = 9) | +5.743% (0.9 nA, k = 6) | +6.293% (0.9 nA, k = 6), +5.469% (7.2 nA, k = 8) | tt |
| Conversion from reset | within 30% | +18.38% (ss_cold), -6.16% (ff_hot), right codes | +18.38% (ss_cold), -6.067% (ff_hot), right codes | +18.10% (ss_cold), -5.518% (ff_hot), right codes | all |
| Linearity at ratio 128 | within 1% | +0.42% | +0.420% | +0.497% | ff_hot |
| Reading error after trim | at most 2% (stretch 1%) | 0.10 to 0.20% at all 12 points | 0.097 to 0.205% | 0.127 to 0.229% | all, at 0 and 70 C, 1.62 and 1.98 V |
| Reading error, mismatch | at most 2% | 0.83% (sample 3, 70 C, 1.98 V) | 0.836% | 0.855% (sample 5, 70 C, 1.98 V) | tt, 5 samples |
| Reading error, model, 16 pA to 128 nA at N = 4 and 32 | at most 2% (stretch 1%) | 0.49 to 0.78% at the 12 points | at most 0.777% | 0.545 to 0.794% | all, at 0 and 70 C, 1.62 and 1.98 V |
| Reading error, model, mismatch | at most 2% | 1.10% (sample 5, 70 C, 1.98 V) | 1.099% | 1.443% (sample 5, 70 C, 1.98 V) | tt, 5 samples |
| Model agreement, period at 1.6 nA | within 0.5% | -0.036% at worst (ff_hot) | -0.035% at worst | -0.039% at worst (ff_hot) | all |
| Untrimmed ratio sigma | at most 2% | 0.87% (k = 0) | 0.868% | 0.868% (k = 0) | tt, 30 samples |
| Reset time | at most 10 us | 7.60 us | 7.59 us | 8.12 us | ss_cold |
| Reset residue | within 2 mV | -0.75 mV | -0.747 mV | -0.764 mV | ss_cold |
| Test mode against normal mode | within 0.2% | +0.00013% at most | 0.0011% at most | 0.000076% at most | all |
| Analog power at 1.6 nA | at most 100 nW | 72.9 nW | 72.67 nW | 82.49 nW | tt |
| Noise over 32 ramps (stretch) | at most 0.2% | 0.024% (an estimate from .noise) | 0.024% | 0.024% (an estimate from .noise) | all |
| Logic bench around the model | no failed check | 0 failures | 0 failures | 0 failures | none (RTL) |
| Reset test in Icarus | no unknown output | 0 unknown outputs | 0 unknown outputs | 0 unknown outputs | none (RTL) |
| Flow, setup slack | at least 0 ns | 16.15 ns | 16.15 ns | 16.15 ns | slow and fast libraries, 5% derate |
| Flow, hold slack | at least 0 ns | 0.133 ns | 0.133 ns | 0.133 ns | slow and fast libraries, 5% derate |
| Flow, routing and antenna violations | none | 0 | 0 | 0 | once |
| Leakage into `in` (own row) | within 40 fA | +1.2 to +8.6 fA over the 13 codes | at most 8.6 fA | +1.7 to +9.2 fA over the 13 codes | ff_hot |
| Ramp leakage, mean over a ramp (own row) | within 2 pA | 0.09 to 0.54 pA over the 13 codes | at most 0.54 pA | 0.09 to 0.54 pA over the 13 codes | ff_hot |
| Supply gain at k = 0 and 12 (own row) | at most 0.2% | 0.0071% | 0.0071% | 0.0071% | all, at 0 and 70 C |
| Power-up, longest reset (own row) | at most 3 us | 2.19 to 2.25 us | 2.19 to 2.26 us | 2.70 to 2.74 us | all |
| Power-up, period after settling (own row) | within 1% | 0.008% | 0.0055% | 0.0057% | all |

The extracted core is slower where wiring loads the starved nodes. The
drawn one-shot's pulse is about 21% longer than its schematic's, which
moves the reset time and the longest power-up reset, and the comparator
needed a second bias unit in its level sense to meet its own delay row,
which costs 9 nW of analog power (layout run document, sections 5 and 7).
The ramp capacitor's units are drawn 24.45 um square so that the drawn
cell lands the schematic's 10.15 pF (design note 36).

Each leaf cell's own configuration ended in SIGNOFF PASS in the same CI
run. The table below gives each cell's row.

| Cell | Size, um | Row | tt / ss_cold / ff_hot | Limit |
|---|---|---|---|---|
| mirror_array | 493.00 x 373.65 | ratio error at k = 0 | +0.023 / +0.010 / +0.022% | within 2% |
| input_switch | 78.30 x 19.60 | leakage into `in` | +2.86 fA at ff_hot | within 40 fA |
| select_driver | 161.82 x 10.80 | select line level error | 0.009 / 0.003 / 0.114 uV | at most 1 mV |
| bias | 27.20 x 42.80 | vcas - pbias, 30 samples a corner | -11.47 to +6.77 mV | -150 to +25 mV |
| comparator | 45.50 x 25.69 | delay at 0.2 mV/us | 5.66 / 5.28 / 6.21 us | at most 6.5 us |
| one_shot | 89.27 x 14.88 | pulse width | 2.33 / 2.38 / 2.32 us | 0.2 to 3 us |
| ramp_cap | 114.16 x 53.30 | capacitance | 10.14 / 11.34 / 9.01 pF | 8.93 to 11.37 pF |
| reset_switch | 7.92 x 6.12 | residue on 10 pF | -1.08 / -0.91 / -1.26 mV | within 2 mV |

The CI run of commit b55cc60 took 51 minutes on 8 cores and used 302.4
CPU minutes in all, against the aim of 30 minutes and the budget of 200
CPU minutes, so CI's time stays an open item. The reading bench took
118.2 CPU minutes and the planted faults 22.7. On the project's present
8-core host the CI run of commit 0e2e8ce took 116 minutes and 834.0 CPU
minutes, the reading bench 383.9. A simulator there slows by about half
once others run beside it. The design review, section
5, and the CI cost run document, section 7, give the CPU table, the step
that each bench takes and the step study that proves it.

The readings use the firmware formula of the datasheet, section 7, which
takes a fixed dead time D of 6.4 us off each ramp (`tester/firmware.py`).
D is a design constant taken from the core before its comparator and
one-shot were drawn (model parameter bench at tt in the CI run of commit
c6646ee). The extracted core's dead time is longer. Its reset time row,
which times the same interval, gives 8.12 us at ss_cold, and at tt the
drawn comparator's delay and one-shot's pulse in their own cells' rows
add up to 7.99 us (CI run of commit b55cc60). Every reading row above was
met with D as given.
With the plain formula G[k] N / count the CI run of commit c6646ee read
0.32% at most on transistors and 1.07% on the model, which missed the 1%
stretch row at ss_cold, 70 C and 1.98 V (reading run document, section
8). At N = 4 one clock of the count is up to 0.78% of the reading. The open
items are the untraced rest of the 0-to-1 settling figure of the ranging
runs, CI's CPU time, the top-level assembly of the drawn cells and the
features not built yet (power-down, fast start and dark subtraction);
`signoff/pending` gives each with its best figure.

The design review's runs are in `doc/`: the mirror runs (ratio spread,
leakage, the 16 pA period, the test path, the cascodes from `vcas`), the
reset loop runs (with power-up), the ranging runs (settling, tau, the
hold-off table and the logic cases), the reading runs, the layout runs, the
CI cost runs (step rule, step study and CPU time), the corner crossings,
the review table and the design notes, which keep every failure with its
cause and fix. The layout of each leaf cell is plotted in
`doc/CELL_layout.png`.

## 3 Use

Two commands do all the set-up on a fresh machine. The first passes the
tests and runs the whole sign-off. The second runs one conversion of the
whole circuit on transistors at the typical corner and prints the code and
count of each chip input, which takes about 8.5 minutes. The third runs
the same two conversions on the real-number model with the logic in
Icarus, which answers in under a second.

    bash .ci/run
    make convert
    make convert_model

After a supply ramp the array's gate capacitance couples the common gate
to the rising supply, so the gate comes up above its settled level. On the
extracted core at k = 7 and 1.6 nA it stood 0.512 V above it at tt
(power-up bench in the CI run of commit 9c9e0d9), and the model starts it
0.51 V above, the figure of the power-up run on the schematic core at tt
(reset loop run document, section 9). The start at other codes and
currents has not been run, so the model's first-result times are the
model's alone. The transistor bench starts from its operating point. At
0.9 nA the model walks down to k = 5 before the gate has settled and
converts there, 356 ms after reset, where the transistor bench ends at
k = 6.

`make layout`, which CI runs as part of `make all`, draws every leaf cell
and prints the centroids of the mirror array's groups and the comparator's
pair. Two longer runs stay outside CI and are recorded in `doc/`. `make
crossings` runs each block's shortest bench at the corner crossings, and
`make settling` runs the range-change settling transient of the core.

The datasheet, `doc/datasheet.rst`, takes its curves and its table of
characteristics from a signoff run folder. `python3 doc/plots.py
build/signoff/alc RUN` draws the reading error and the period against the
photocurrent from the model sweep, and `python3 doc/characteristics.py
build/signoff/alc signoff/alc.limits.toml signoff/alc.toml` prints the
table. The plots need matplotlib (3.11.2 was used), which CI does not
install.

The project needs `signoff`, the sign-off command of this machine, and
OpenROAD-flow-scripts in `$FLOW_HOME` for the logic's flow. `.ci/run` runs
the tests (`make test`, with the cocotb tester procedure and the logic
benches) and `signoff run` on each configuration in `signoff/`. Only a last
line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every
failed item is on the open list in `signoff/pending`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `layout/` | a Magic Tcl script for each leaf cell, the placement tables, and the plot script |
| `alc_core.spice` | the level above the leaves, with estimated wire loads between blocks |
| `benches/` | ngspice decks, the model's parameter benches, their bench sources and the arithmetic behind their figures |
| `model/` | the real-number model of the analog core, and the model conversion of `make convert_model` |
| `rtl/` | conversion control in SystemVerilog |
| `tester/` | the tester procedure in cocotb, shared by its test and the model sweep |
| `flow/` | the stock OpenROAD flow script, configuration and constraints of the conversion control |
| `signoff/` | the sign-off configuration, its locked limits and the open list |
| `tests/` | tests of the measurement code, the logic benches, the tester procedure and the planted faults |
| `tools/` | the bench time summary and CPU minutes that CI prints, and the step study's comparison |
| `doc/` | the datasheet, the design review table, the record of attempts and the plots |

# stilllight-counter: ALC ambient-light-to-digital converter

## 1 Design

The ALC converts 16 pA to 128 nA of photodiode current into a range code and
a period count for a SKY130 microcontroller. It runs from one 1.8 V supply
(1.62 to 1.98 V, 0 to 70 C) with at most 100 nW of analog power.

The photocurrent enters a reconfigurable PMOS mirror built from 160 unit
cells, 32 on the input side and 128 on the output side. Each unit has its own
select switch, and each group of units reaches the input or output node
through a series switch of its own, so the leakage of unused cells is blocked
from both nodes. The select switch of a selected unit has its gate at the
cascode level `vcas`, one diode drop below the supply, so the unit drains
on both sides match and follow the supply. The array is drawn common-centroid
by a Magic Tcl script, and every bench simulates its extraction. The copy ratio is 2^(7-k) for a range code k of 0 to 12,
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

The table below gives each row of the specification and the project's own
rows with two figures. The first is the one this README gave for commit
b16db19, which came from the CI run of commit 0e3851c (b16db19 changed only
the model sweep's handling of lost readings, and its own CI run left no
figures on record). The second comes from the CI run of commit 4101a84, the
delivery that gave every timed bench its own largest step, except the
reading rows, which come from the later runs named in the table (`.ci/run` on a
fresh clone with an empty HOME and the shared lock beside it, which runs
`signoff run` on `signoff/alc.toml` and `signoff/mirror_array.toml`). In
both runs mirror_array was simulated from its Magic extraction
(capacitance only) and every other block from its schematic netlist. The
chip bench now converts 0.9 nA (ends at k = 6) and 7.2 nA (ends at k = 8)
in place of 15 nA (ends at k = 9), so that the high case climbs one range.
Neither CI run of this delivery ended in SIGNOFF PASS. In the run of
4101a84 one reading point fell back to a transient operating point and two
mismatch samples spaced their points wider than the step study proved, and
in the run of 0d17312 one point did the latter and one mismatch sample
(tt, 1.62 V, both temperatures) had a one-shot glitch that the pulse check
refused. The head shortens the step guide's sine, and `.ci/run` was not
run on it (CI cost run document, section 7). The datasheet, section 4,
gives every row at each corner.

| Row | Limit | b16db19 (run of 0e3851c) | 4101a84 | Source | Corners |
|---|---|---|---|---|---|
| Conversion from reset, tt | within 10% | +5.74% (0.9 nA, k = 6), +5.29% (15 nA, k = 9) | +5.743% (0.9 nA, k = 6), +5.469% (7.2 nA, k = 8) | extracted array | tt |
| Conversion from reset | within 30% | +18.38% (ss_cold), -6.16% (ff_hot), right codes | +18.38% (ss_cold), -6.067% (ff_hot), right codes | extracted array | all |
| Linearity at ratio 128 | within 1% | +0.42% | +0.421% | extracted array | ff_hot |
| Reading error after trim | at most 2% (stretch 1%) | 0.10 to 0.20% at all 12 points | 0.097 to 0.181% at 11 points in the CI run of 0d17312; the 12th (ff_hot, 70 C, 1.98 V) 0.202% on the head by `signoff sim` | extracted array | all, at 0 and 70 C, 1.62 and 1.98 V |
| Reading error, mismatch | at most 2% | 0.83% (sample 3, 70 C, 1.98 V) | 0.835% (sample 3, 70 C, 1.98 V) in the CI run of 0d17312, where sample 2 at 1.62 V was refused (a one-shot glitch); at 0 C and 1.62 V all five samples 0.450% at most on the head by `signoff sim` | extracted array | tt, 5 samples |
| Reading error, model, 16 pA to 128 nA at N = 4 and 32 | at most 2% (stretch 1%) | 0.49 to 0.78% at the 12 points | at most 0.78% (ss_cold, 70 C, 1.98 V, N = 4) | model | all, at 0 and 70 C, 1.62 and 1.98 V |
| Reading error, model, mismatch | at most 2% | 1.10% (sample 5, 70 C, 1.98 V) | 1.10% | model | tt, 5 samples |
| Model agreement, period at 1.6 nA | within 0.5% | -0.015% (tt), -0.011% (ss_cold), -0.036% (ff_hot) | -0.016% (tt), -0.011% (ss_cold), -0.035% (ff_hot) | model against extracted array | all |
| Untrimmed ratio sigma | at most 2% | 0.87% (k = 0) | 0.87% (k = 0) | extracted array | tt, 30 samples |
| Reset time | at most 10 us | 7.60 us | 7.60 us | extracted array | ss_cold |
| Reset residue | within 2 mV | -0.75 mV | -0.75 mV | extracted array | ss_cold |
| Test mode against normal mode | within 0.2% | +0.00003 to +0.00013% | +0.00003 to +0.00015% | extracted array | all |
| Analog power at 1.6 nA | at most 100 nW | 72.9 nW | 72.9 nW | extracted array | tt |
| Noise over 32 ramps (stretch) | at most 0.2% | 0.024% (an estimate from .noise) | 0.024% (an estimate from .noise) | extracted array | all |
| Logic bench around the model | no failed check | 0 failures | 0 failures | RTL and model | none (RTL) |
| Reset test in Icarus | no unknown output | 0 unknown outputs | 0 unknown outputs | RTL | none (RTL) |
| Flow, setup slack | at least 0 ns | 16.15 ns | 16.15 ns | routed netlist | slow and fast libraries, 5% derate |
| Flow, hold slack | at least 0 ns | 0.133 ns | 0.133 ns | routed netlist | slow and fast libraries, 5% derate |
| Flow, routing and antenna violations | none | 0 | 0 | routed netlist | once |
| Leakage into `in` (own row) | within 40 fA | +1.2 to +8.6 fA over the 13 codes | at most 8.6 fA over the 13 codes | extracted array | ff_hot |
| Ramp leakage, mean over a ramp (own row) | within 2 pA | 0.09 to 0.54 pA over the 13 codes | at most 0.54 pA over the 13 codes | extracted array | ff_hot |
| Supply gain at k = 0 and 12 (own row) | at most 0.2% | 0.0071% | 0.0071% | extracted array | all, at 0 and 70 C |
| Power-up, longest reset (own row) | at most 3 us | 2.19 to 2.25 us | 2.19 to 2.26 us | extracted array | all |
| Power-up, period after settling (own row) | within 1% | 0.008% | 0.0055% | extracted array | all |
| Array alone: DRC, LVS, ratio at k = 0 | zero errors, match, within 2% | 0 errors, match, +0.010 to +0.023% | 0 errors, match, ratio met | extracted array | all |

The CI run of commit 4101a84 took 60 minutes on 8 cores and used 328.1
CPU minutes in all, against 112 minutes and 664 CPU minutes for b16db19
and against the aim of 30 minutes and 200 CPU minutes, so CI's time stays
an open item. The reading bench alone took 166.6 CPU minutes. The design
review, section 5, and the CI cost run document give the CPU table, the
step that each bench takes and the step study that proves it.

The readings use the firmware formula of the datasheet, section 7, which
takes a typical dead time of 6.4 us off each ramp (`tester/firmware.py`).
With the plain formula G[k] N / count the CI run of commit c6646ee read
0.32% at most on transistors and 1.07% on the model, which missed the 1%
stretch row at ss_cold, 70 C and 1.98 V (reading run document, section
8). At N = 4 one clock of the count is up to 0.78% of the reading. The open
items are the untraced rest of the 0-to-1 settling figure of the ranging
runs, CI's CPU time and the features not built yet (the other leaf cells
drawn, power-down, fast start and dark subtraction); `signoff/pending`
gives each with its best figure.

The design review's runs are in `doc/`: the mirror runs (ratio spread,
leakage, the 16 pA period, the test path, the cascodes from `vcas`), the
reset loop runs (with power-up), the ranging runs (settling, tau, the
hold-off table and the logic cases), the reading runs, the layout runs, the
CI cost runs (step rule, step study and CPU time), the corner crossings,
the review table and the design notes, which keep every failure with its
cause and fix. The layout of the array is plotted in
`doc/mirror_array_layout.png`.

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

The model starts the common gate from its power-up value, about 0.5 V
above its settled level, as the transistors do after a supply ramp, while
the transistor bench starts from its operating point. At 0.9 nA the model
therefore walks down to k = 5 before the gate has settled and converts
there, 356 ms after reset, where the transistor bench ends at k = 6.

Three longer runs stay outside CI and are recorded in `doc/`. `make layout`
draws the mirror array and prints each group's centroid, `make crossings`
runs each block's shortest bench at the corner crossings, and `make
settling` runs the range-change settling transient of the core.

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
| `layout/` | the Magic Tcl script and placement table of the mirror array, and its plot script |
| `alc_core.spice` | the level above the leaves, with estimated wire loads |
| `benches/` | ngspice decks, the model's parameter benches, their bench sources and the arithmetic behind their figures |
| `model/` | the real-number model of the analog core, and the model conversion of `make convert_model` |
| `rtl/` | conversion control in SystemVerilog |
| `tester/` | the tester procedure in cocotb, shared by its test and the model sweep |
| `flow/` | the stock OpenROAD flow script, configuration and constraints of the conversion control |
| `signoff/` | the sign-off configuration, its locked limits and the open list |
| `tests/` | tests of the measurement code, the logic benches, the tester procedure and the planted faults |
| `tools/` | the bench time summary and CPU minutes that CI prints, and the step study's comparison |
| `doc/` | the datasheet, the design review table, the record of attempts and the plots |

# stilllight-counter: ALC ambient-light-to-digital converter

## 1 Design

The ALC converts 16 pA to 128 nA of photodiode current into a range code and
a period count for a SKY130 microcontroller. It runs from one 1.8 V supply
(1.62 to 1.98 V, 0 to 70 C) with at most 100 nW of analog power.

The photocurrent enters a reconfigurable PMOS mirror built from 160 unit
cells, 32 on the input side and 128 on the output side. Each unit has its own
select switch, and each group of units reaches the input or output node
through a series switch of its own, so the leakage of unused cells is blocked
from both nodes. The copy ratio is 2^(7-k) for a range code k of 0 to 12,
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

The table below gives each row of the specification with its figure on the
schematic netlists of `make cells`, and the run that made it. Every run is
`signoff sim signoff/alc.toml BENCH --corner CORNER` on this repository, and
`signoff run signoff/alc.toml` in CI repeats all of them. A row that is not
met stands on the open list in `signoff/pending` with its best figure.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Conversion from reset, tt | within 10% | +4.14% (15 nA, k = 9), +3.55% (0.9 nA, k = 6) | chip, tt |
| Conversion from reset, every corner | within 30% | +16.7% (ss_cold), -9.6% (ff_hot), right codes | chip, ss_cold and ff_hot, with the first hold-off table |
| Linearity at ratio 128 | within 1% | +0.45% | linearity, ff_hot |
| Reading error after trim | at most 2% | 2.16%, not met (ss_cold, 70 C, 1.98 V) | reading, every corner, `--samples 0` |
| Reading error, 5 mismatch samples | at most 2% | 2.01% in one of 19 runs, one run lost a pulse | reading, tt |
| Untrimmed ratio sigma | at most 2% | 0.77% (k = 7) | ratio, tt, 30 samples |
| Reset time | at most 10 us | 7.38 us | reset, ss_cold |
| Reset residue | within 2 mV | -0.76 mV | reset, ss_cold |
| Test mode against normal mode | within 0.2% | -0.11% (tt), -0.02% (ss_cold), -0.06% (ff_hot) | testmode |
| Analog power at 1.6 nA | at most 100 nW | 65.5 nW | power, tt |
| Noise over 32 ramps (stretch) | at most 0.2% | 0.024% (estimate) | noise, every corner |
| Leakage into `in`, own row | within 40 fA | 11.0 fA (k = 12) | leakage, ff_hot, every code |
| Model agreement, model reading | within 0.5%, 2% | the model is not built yet | none |
| Logic benches and flow | 0 failures, slack at least 0 | not built as benches yet | none |

The design review's runs are in `doc/`: the mirror runs (ratio spread,
leakage, the 16 pA period), the reset loop runs, the ranging runs
(settling, the hold-off table and the logic cases), the review table and the
design notes, which keep every failure with its cause and fix.

## 3 Use

Two commands do all the set-up on a fresh machine. The first passes the
tests and runs the whole sign-off, and the second runs one conversion of the
whole circuit at the typical corner and prints the code and count of each
chip input.

    bash .ci/run
    make convert

The project needs `signoff`, the sign-off command of this machine. `.ci/run`
runs the tests (`make test`) and `signoff run` on each configuration in
`signoff/`. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN`
means that every failed item is on the open list in `signoff/pending`.

## 4 Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `alc_core.spice` | the level above the leaves, with estimated wire loads |
| `benches/` | ngspice decks, their bench sources and the arithmetic behind their figures |
| `rtl/` | conversion control in SystemVerilog |
| `signoff/` | the sign-off configuration, its locked limits and the open list |
| `tests/` | tests of the measurement code and the logic benches |
| `doc/` | the design review table and the record of attempts |

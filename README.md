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

The table below gives the state of each row of the specification. No figure
has been measured on transistors yet, because the analog leaf cells are not
committed. Every row stands on the open list in `signoff/pending`.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Linearity at ratio 128 | within 1% | not measured | none yet |
| Reading error after trim | within 2% | not measured | none yet |
| Untrimmed ratio sigma | at most 2% | not measured | none yet |
| Reset time | at most 10 us | not measured | none yet |
| Reset residue | within 2 mV | not measured | none yet |
| Test mode against normal mode | within 0.2% | not measured | none yet |
| Analog power | at most 100 nW | not measured | none yet |
| Model agreement | within 0.5% | not measured | none yet |
| Conversion at tt | within 10% | not measured | none yet |

## 3 Use

Two commands do all the set-up on a fresh machine. The first passes the
tests, and the second runs one conversion of the whole circuit at the
typical corner and prints the code and count.

    bash .ci/run
    make convert

`make convert` needs the chip bench, which is not built yet, so it stops
with an error today.

The project needs `signoff`, the sign-off command of this machine. `.ci/run`
runs `signoff run` on each configuration in `signoff/`. Only a last line of
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failed item is
on the open list in `signoff/pending`.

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

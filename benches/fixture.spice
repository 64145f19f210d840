* ══════════════════════════════════════════════════════════════════════════
* fixture.spice
* Bench sources around the ALC core
* ══════════════════════════════════════════════════════════════════════════
* Parameters set by the deck: code, test, iph, itst.

* ─── Supply ────────────────────────────────────────────────────────────────
vsupply  supply  0       {vdd}
rsupply  supply  vdd     2
csupply  vdd     0       100p

* ─── Photodiode and test pin ───────────────────────────────────────────────
* 100 um x 100 um P+/N-well photodiode, no dark current
iphoto   pd      0       {iph}
cphoto   pd      0       2p
itester  itest   0       {itst}
* The unused test pin is tied to vss in normal mode, as a board would tie
* it. In test mode the tester forces it, and the tie is open: 1 Tohm there
* drew 1.1 pA, 5% of the 23 pA trim current at k = 0.
rtie     itest   0       {test ? 1e18 : 100}
ctester  itest   0       5p

* ─── Reference and bias ────────────────────────────────────────────────────
vrefsrc  refsrc  0       0.5
rref     refsrc  vref    10k
cref     vref    0       10p
ibench   ibias   0       5n
cbench   ibias   0       1p

* ─── Range code and mode, from the logic's pins ────────────────────────────
.param rdrive = 2k
vsi4 dsi4 0 {(code - 7 > 4) ? vdd : 0}
vsi3 dsi3 0 {(code - 7 > 3) ? vdd : 0}
vsi2 dsi2 0 {(code - 7 > 2) ? vdd : 0}
vsi1 dsi1 0 {(code - 7 > 1) ? vdd : 0}
vsi0 dsi0 0 {(code - 7 > 0) ? vdd : 0}
vso6 dso6 0 {(7 - code > 6) ? vdd : 0}
vso5 dso5 0 {(7 - code > 5) ? vdd : 0}
vso4 dso4 0 {(7 - code > 4) ? vdd : 0}
vso3 dso3 0 {(7 - code > 3) ? vdd : 0}
vso2 dso2 0 {(7 - code > 2) ? vdd : 0}
vso1 dso1 0 {(7 - code > 1) ? vdd : 0}
vso0 dso0 0 {(7 - code > 0) ? vdd : 0}
vtm  dtm  0 {test ? vdd : 0}
rsi4 dsi4 seli4 {rdrive}
rsi3 dsi3 seli3 {rdrive}
rsi2 dsi2 seli2 {rdrive}
rsi1 dsi1 seli1 {rdrive}
rsi0 dsi0 seli0 {rdrive}
rso6 dso6 selo6 {rdrive}
rso5 dso5 selo5 {rdrive}
rso4 dso4 selo4 {rdrive}
rso3 dso3 selo3 {rdrive}
rso2 dso2 selo2 {rdrive}
rso1 dso1 selo1 {rdrive}
rso0 dso0 selo0 {rdrive}
rtm  dtm  tm    {rdrive}

* ─── Step guide ───────────────────────────────────────────────────────────
.include $ROOT/benches/step_guide.spice

* ─── Core ──────────────────────────────────────────────────────────────────
xcore vdd 0 pd itest vref ibias seli4 seli3 seli2 seli1 seli0
+ selo6 selo5 selo4 selo3 selo2 selo1 selo0 tm ramp pulse alc_core
* logic input pin of sky130_fd_sc_hd plus its wire
cpulse pulse 0 5f

* The one-shot's latch and delays also balance at mid-rail, and the solver
* can settle there. A nodeset, which steers the solver and then lets go,
* still left fire at 0.75 V and armed at 0.74 V in the k = 12 trim of an ss
* mismatch sample, where gmin is 1e-14 S, and the first pulse then came
* 7% wide (design notes). The initial condition holds fire at 0 V through
* the operating point, where the idle latch is itself a DC solution, and
* the transient starts from that point with fire free.
.ic v(xcore.xpulse.fire) = 0

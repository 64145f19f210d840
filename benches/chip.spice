* ══════════════════════════════════════════════════════════════════════════
* chip.spice
* Whole ALC with its conversion control in d_cosim
* ══════════════════════════════════════════════════════════════════════════
* Set by the deck: parameter iph, and the models logic_in, control and
* logic_out, which need the supply and the path of the compiled logic.

* ─── Supply ────────────────────────────────────────────────────────────────
vsupply  supply  0       {vdd}
rsupply  supply  vdd     2
csupply  vdd     0       100p

* ─── Photodiode and test pin ───────────────────────────────────────────────
iphoto   pd      0       {iph}
cphoto   pd      0       2p
* unused test pin tied to vss, as a board would
rtie     itest   0       100
ctester  itest   0       5p

* ─── Reference and bias ────────────────────────────────────────────────────
vrefsrc  refsrc  0       0.5
rref     refsrc  vref    10k
cref     vref    0       10p
ibench   ibias   0       5n
cbench   ibias   0       1p

* ─── Conversion control ────────────────────────────────────────────────────
* The clock and the microcontroller's reset are made inside the logic. The
* pulse input switches at half the supply, with no unknown band, because
* an unknown on the way up reads as a second rising edge. Outputs have the
* edges of a register of the standard cells, then 2k of driver and wire to
* the select drivers.
ain   [pulse] [pulse_d] logic_in

alogic [pulse_d]
+ [si4_d si3_d si2_d si1_d si0_d so6_d so5_d so4_d so3_d so2_d so1_d so0_d tm_d done_d]
+ control

aout  [si4_d si3_d si2_d si1_d si0_d so6_d so5_d so4_d so3_d so2_d so1_d so0_d tm_d done_d]
+ [dsi4 dsi3 dsi2 dsi1 dsi0 dso6 dso5 dso4 dso3 dso2 dso1 dso0 dtm done]
+ logic_out

.param rdrive = 2k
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

* ─── Step guide ────────────────────────────────────────────────────────────
* Long steps up to the comparator crossing let the one-shot's latch jump: a
* 2 us step at ss_cold left a partial reset, and a 2.2 us step at ff_hot
* took the whole firing in one 258 ns step. Two capacitors off the circuit
* hold a sine and a cosine of the ramp over a window around the reference,
* and truncation-error control then keeps steps within about 1 us while
* the ramp crosses it (0.1 us at the fastest ramps). The sources sense the
* ramp without loading it.
.param guide_low = 0.498  guide_high = 0.503  guide_edge = 0.5m  guide_pitch = 0.2m
bwindow  window  0  v = (1 + tanh((v(ramp) - guide_low) / guide_edge))
+                     * (1 - tanh((v(ramp) - guide_high) / guide_edge)) / 4
bsine    gsine   0  v = 2 + v(window) * sin((v(ramp) - guide_low) / guide_pitch)
bcosine  gcosine 0  v = 2 + v(window) * cos((v(ramp) - guide_low) / guide_pitch)
csine    gsine   0  1p
ccosine  gcosine 0  1p

* ─── Core ──────────────────────────────────────────────────────────────────
xcore vdd 0 pd itest vref ibias seli4 seli3 seli2 seli1 seli0
+ selo6 selo5 selo4 selo3 selo2 selo1 selo0 tm ramp pulse alc_core
* logic input pin of sky130_fd_sc_hd plus its wire
cpulse pulse 0 5f

* The one-shot's latch and delays also balance at mid-rail, and the solver
* can settle there. With every leaf cell extracted, a nodeset on fire left
* the operating point at tt in a pulse, whose end 41 ns into the run set
* the ramp 1.03 mV below its start outside any whole pulse, which the pulse
* check refused. As in the fixture, the initial condition holds fire at 0 V
* through the operating point, where the idle latch is a DC solution.
.ic v(xcore.xpulse.fire) = 0

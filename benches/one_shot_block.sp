* one_shot_block: pulse width of the drawn one-shot alone
* ══════════════════════════════════════════════════════════════════════════
* one_shot_block.sp
* Pulse width and refiring of the one-shot alone
* ══════════════════════════════════════════════════════════════════════════

* ─── Sources ───────────────────────────────────────────────────────────────
vsupply  supply  0       {vdd}
rsupply  supply  vdd     2
csupply  vdd     0       100p

* trig high from 2 us on, 50 ns edges through the comparator's output stage
vtrig    trigsrc 0       pwl(0 0 2u 0 2.05u {vdd})
rtrig    trigsrc trig    10k

* ─── Bias diode in place of the bias cell ──────────────────────────────────
* The bias cell's diode and filter device, from the kit, so that pbias has
* the source impedance the one-shot sees in the core
ibench   pbias   0       5n
xdiode   pbias   pbias   vdd  vdd  sky130_fd_pr__pfet_01v8 L=8 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xfilter  vdd     pbias   vdd  vdd  sky130_fd_pr__pfet_01v8 L=5 W=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1

* ─── One-shot and its load ─────────────────────────────────────────────────
* rst drives the reset switch's 2/1 gate, here from the kit, into the eight
* 24.45 um MIM units of the ramp and 0.9 pF of drains and wiring. The ramp
* is preset to the threshold, so that the bench also times the discharge
xpulse   vdd 0 trig pbias rst pulse one_shot
xswitch  ramp    rst     0    0    sky130_fd_pr__nfet_01v8 L=1 W=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xramp0   ramp    0       sky130_fd_pr__cap_mim_m3_1 W=24.45 L=24.45
xramp1   ramp    0       sky130_fd_pr__cap_mim_m3_1 W=24.45 L=24.45
xramp2   ramp    0       sky130_fd_pr__cap_mim_m3_1 W=24.45 L=24.45
xramp3   ramp    0       sky130_fd_pr__cap_mim_m3_1 W=24.45 L=24.45
xramp4   ramp    0       sky130_fd_pr__cap_mim_m3_1 W=24.45 L=24.45
xramp5   ramp    0       sky130_fd_pr__cap_mim_m3_1 W=24.45 L=24.45
xramp6   ramp    0       sky130_fd_pr__cap_mim_m3_1 W=24.45 L=24.45
xramp7   ramp    0       sky130_fd_pr__cap_mim_m3_1 W=24.45 L=24.45
cw_ramp  ramp    0       0.9p
cw_pbias pbias   0       40f
cw_trig  trig    0       10f
cw_rst   rst     0       10f
cw_pulse pulse   0       25f

* The latch also balances at mid-rail; fire is held at 0 V through the
* operating point only, as in the core's fixture
.ic v(xpulse.fire) = 0 v(ramp) = 0.5
.save v(trig) v(rst) v(pulse) v(vdd) v(ramp)

.control
set num_threads=1

* 20 ns steps at most, so that the loop that ends each pulse is resolved
* and the latch cannot jump within a step
tran 10n 20u 0 20n
let half = v(vdd)[0] / 2

let t_on = -1
let t_off = -1
let t_again = -1
let t_again_off = -1
let t_empty = -1
meas tran t_on when v(rst)=half rise=1
meas tran t_off when v(rst)=half fall=1
meas tran t_again when v(rst)=half rise=2
meas tran t_again_off when v(rst)=half fall=2
meas tran t_empty when v(ramp)=2m fall=1
if t_on <= 2u | t_off <= t_on
  echo "error: no first pulse"
  quit 1
end
if t_again <= t_off | t_again_off <= t_again
  echo "error: no second pulse while trig stayed high"
  quit 1
end
if t_empty <= t_on | t_empty >= t_off
  echo "error: the ramp was not emptied within the pulse"
  quit 1
end

let pulse_us = (t_off - t_on) * 1e6
let gap_us = (t_again - t_off) * 1e6
let second_pulse_us = (t_again_off - t_again) * 1e6
let discharge_us = (t_empty - t_on) * 1e6
echo "pulse_us = $&pulse_us"
echo "gap_us = $&gap_us"
echo "second_pulse_us = $&second_pulse_us"
echo "discharge_us = $&discharge_us"
.endc
.end

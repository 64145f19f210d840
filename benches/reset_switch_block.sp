* reset_switch_block: ramp residue after one reset pulse of the switch alone
* ══════════════════════════════════════════════════════════════════════════
* reset_switch_block.sp
* Residue of the reset switch on a 10 pF ramp
* ══════════════════════════════════════════════════════════════════════════

* ─── Sources ───────────────────────────────────────────────────────────────
vsupply  supply   0     {vdd}
rsupply  supply   vdd   2
csupply  vdd      0     100p

* The one-shot's output inverter drives rst, so that the switch sees the
* edges and the source of the real driver. Its input falls at 1 us and
* rises 2.15 us later, the one-shot's pulse at ss_cold
vfire    fire_n   0     pwl(0 {vdd} 1u {vdd} 1.005u 0 3.15u 0 3.155u {vdd})
xdrivep  rst fire_n vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1.0 nf=1
+ ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0
xdriven  rst fire_n 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1
+ ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0
cw_rst   rst      0     10f

* 2 nA from the mirror, 16 pA on k = 0, into an ideal 10 pF ramp
imirror  vdd      ramp  2n
cramp    ramp     0     10p

* ─── Switch ────────────────────────────────────────────────────────────────
xreset   vdd 0 ramp rst reset_switch

.ic v(ramp) = 0.5
.save v(ramp) v(rst) v(vdd)

.control
set num_threads=1

* 5 ns steps at most, so that the release edge is resolved
tran 1n 8u 0 5n
let half = v(vdd)[0] / 2

* A failed meas keeps the value set here, which the checks below reject.
let t_on = -1
let t_off = -1
let t_start = -1
let v_start = 1
let v_held = 1
meas tran t_on when v(rst)=half rise=1
meas tran t_off when v(rst)=half fall=1
if t_on <= 0 | t_off <= t_on
  echo "error: no whole reset pulse"
  quit 1
end

* The next ramp starts at the lowest ramp voltage after rst has fallen
* through vdd/2, as in the reset bench of the core
meas tran v_held find v(ramp) at=t_off
meas tran v_start min v(ramp) from=t_off to=8u
meas tran t_start min_at v(ramp) from=t_off to=8u
if t_start <= t_off
  echo "error: no ramp start after the reset pulse"
  quit 1
end
let v_late = v(ramp)[length(v(ramp)) - 1]
if v_late <= v_start + 0.1m
  echo "error: the ramp did not rise again"
  quit 1
end

let residue_mv = v_start * 1e3
let held_mv = v_held * 1e3
let pulse_us = (t_off - t_on) * 1e6
echo "residue_mv = $&residue_mv"
echo "held_mv = $&held_mv"
echo "pulse_us = $&pulse_us"
.endc
.end

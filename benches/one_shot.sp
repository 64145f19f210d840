* one_shot: pulse width, refiring while trig stays high, short trigger
* ══════════════════════════════════════════════════════════════════════════
* one_shot.sp
* One-shot pulse width and refiring
* ══════════════════════════════════════════════════════════════════════════

* ─── Sources ───────────────────────────────────────────────────────────────
vsupply  supply  0       {vdd}
rsupply  supply  vdd     2
csupply  vdd     0       100p
ibench   ibias   0       5n
cbench   ibias   0       1p

* trig high from 2 to 30 us, then a 0.5 us trigger at 40 us, 50 ns edges
vtrig    trigsrc 0       pwl(0 0 2u 0 2.05u {vdd} 30u {vdd} 30.05u 0
+                            40u 0 40.05u {vdd} 40.5u {vdd} 40.55u 0)
rtrig    trigsrc trig    10k

* ─── One-shot with its real neighbours ─────────────────────────────────────
xbias    vdd 0 ibias pbias vcas bias
xpulse   vdd 0 trig pbias rst pulse one_shot
xreset   vdd 0 ramp rst reset_switch
xcap     ramp 0 ramp_cap
cw_pbias pbias   0       40f
cw_trig  trig    0       10f
cw_rst   rst     0       10f
cw_pulse pulse   0       25f

.nodeset v(xpulse.fire) = 0
.save v(trig) v(rst) v(pulse) v(vdd)

.control
set num_threads=1

* 20 ns steps at most, so that the loop that ends each pulse is resolved
tran 10n 60u 0 20n
let half = v(vdd)[0] / 2

let t_on = -1
let t_off = -1
let t_again = -1
let t_again_off = -1
let t_short = -1
let t_short_off = -1
meas tran t_on when v(rst)=half rise=1
meas tran t_off when v(rst)=half fall=1
meas tran t_again when v(rst)=half rise=2
meas tran t_again_off when v(rst)=half fall=2
meas tran t_short when v(rst)=half rise=1 from=40u
meas tran t_short_off when v(rst)=half fall=1 from=40u
if t_on <= 0 | t_off <= t_on
  echo "error: no first pulse"
  quit 1
end
if t_again <= t_off | t_again_off <= t_again | t_again >= 30u
  echo "error: no second pulse while trig stayed high"
  quit 1
end
if t_short <= 40u | t_short_off <= t_short
  echo "error: no pulse from the short trigger"
  quit 1
end

let pulse_us = (t_off - t_on) * 1e6
let gap_us = (t_again - t_off) * 1e6
let second_pulse_us = (t_again_off - t_again) * 1e6
let short_trigger_pulse_us = (t_short_off - t_short) * 1e6
echo "pulse_us = $&pulse_us"
echo "gap_us = $&gap_us"
echo "second_pulse_us = $&second_pulse_us"
echo "short_trigger_pulse_us = $&short_trigger_pulse_us"
.endc
.end

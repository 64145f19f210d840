* reset: dead time and residue from the threshold crossing to the next ramp
* ══════════════════════════════════════════════════════════════════════════
* reset.sp
* Reset dead time and residue of the ramp
* ══════════════════════════════════════════════════════════════════════════
.param code = 0  test = 0  iph = 16p  itst = 0
.param tmax = 10u
.csparam tmax = {tmax}
.include $ROOT/alc_core.spice
.include $ROOT/benches/fixture.spice

* Ramp preset 50 mV below threshold, so that the comparator starts far from
* balance. The fixture's initial condition holds the one-shot latch idle,
* because the operating point can otherwise settle on its metastable point,
* which a noiseless transient never leaves.
.ic v(ramp) = 0.45
.save v(ramp) v(vref) v(vdd) v(xcore.trip) v(xcore.rst)

.control
set num_threads=1

tran 20n 380u 0 $&tmax

let half = v(vdd)[0] / 2
let t_end = 380u

* A failed meas keeps the value set here, which the checks below reject.
let t_cross = -1
let t_trip = -1
let t_rst_on = -1
let t_rst_off = -1
let t_start = -1
let v_start = 1
let rst_late = 1

* ─── Threshold crossing and comparator ─────────────────────────────────────
meas tran t_cross when v(ramp)=v(vref) rise=1
if t_cross <= 0
  echo "error: the ramp never reached vref"
  quit 1
end
meas tran t_trip when v(xcore.trip)=half rise=1 from=t_cross
if t_trip <= t_cross
  echo "error: trip did not rise after the crossing"
  quit 1
end

* ─── Reset pulse ───────────────────────────────────────────────────────────
meas tran t_rst_on when v(xcore.rst)=half rise=1 from=t_cross
meas tran t_rst_off when v(xcore.rst)=half fall=1 from=t_rst_on
if t_rst_off <= t_rst_on
  echo "error: no whole reset pulse"
  quit 1
end

* ─── Next ramp ─────────────────────────────────────────────────────────────
* The next ramp starts at the lowest ramp voltage after rst has fallen
* through vdd/2: there the switch current drops below the mirror current
* and the ramp turns upward. The residue is the ramp voltage at that
* instant, with the charge that the switch injects on release.
meas tran v_start min v(ramp) from=t_rst_off to=t_end
meas tran t_start min_at v(ramp) from=t_rst_off to=t_end
if t_start <= t_rst_off
  echo "error: no ramp start after the reset pulse"
  quit 1
end
let v_late = v(ramp)[length(v(ramp)) - 1]
if v_late <= v_start + 1m
  echo "error: the ramp did not rise again"
  quit 1
end

* a second pulse or a stuck latch would make the start above meaningless
let t_check = t_rst_off + 0.2u
meas tran rst_late max v(xcore.rst) from=t_check to=t_end
if rst_late > 0.1 * v(vdd)[0]
  echo "error: rst rose again or stayed up after the pulse"
  quit 1
end

* ─── Figures ───────────────────────────────────────────────────────────────
let time_us = (t_start - t_cross) * 1e6
let residue_mv = v_start * 1e3
let delay_us = (t_trip - t_cross) * 1e6
let pulse_us = (t_rst_off - t_rst_on) * 1e6
let release_us = (t_start - t_rst_off) * 1e6
echo "time_us = $&time_us"
echo "residue_mv = $&residue_mv"
echo "comparator_delay_us = $&delay_us"
echo "pulse_us = $&pulse_us"
echo "release_us = $&release_us"
.endc
.end

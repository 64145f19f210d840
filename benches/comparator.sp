* comparator: delay on a slow ramp, offset and first-stage gain
* ══════════════════════════════════════════════════════════════════════════
* comparator.sp
* Comparator delay, offset and first-stage gain
* ══════════════════════════════════════════════════════════════════════════

* ─── Sources ───────────────────────────────────────────────────────────────
vsupply  supply  0       {vdd}
rsupply  supply  vdd     2
csupply  vdd     0       100p
ibench   ibias   0       5n
cbench   ibias   0       1p
vrefsrc  refsrc  0       0.5
rref     refsrc  vref    10k
cref     vref    0       10p

* 0.17 mV/us, the slowest ramp (2 nA into 12 pF), from 10 mV below vref
.param slope = 170
vramp    rampsrc 0       dc 0.49 pwl(0 0.49 100u {0.49 + slope * 100u})
rramp    rampsrc ramp    10k

* ─── Comparator with its real neighbours ───────────────────────────────────
xbias    vdd 0 ibias pbias vcas bias
xcap     ramp 0 ramp_cap
xcompare vdd 0 ramp vref pbias trip comparator
xpulse   vdd 0 trip pbias rst pulse one_shot
cw_ramp  ramp    0       200f
cw_pbias pbias   0       40f
cw_trip  trip    0       10f
cw_rst   rst     0       10f
cw_pulse pulse   0       25f

* ─── Copy for the static sweep ─────────────────────────────────────────────
* The one-shot oscillates while trip is high, so it has no operating point
* there. The sweep drives a second comparator and keeps the first one idle.
vsweep   sweep   0       0.5
xstatic  vdd 0 sweep vref pbias static comparator
cw_stat  static  0       10f

.nodeset v(xpulse.fire) = 0
.ic v(ramp) = 0.49
.save v(ramp) v(sweep) v(vref) v(vdd) v(trip) v(static) v(xcompare.first) v(xstatic.first)

.control
set num_threads=1

* ─── Offset and first-stage gain ───────────────────────────────────────────
dc vsweep 0.495 0.505 10u
let half = v(vdd)[0] / 2
let v_trip = -1
meas dc v_trip when v(static)=half rise=1
if v_trip <= 0
  echo "error: no trip point in the sweep"
  quit 1
end
let offset_mv = (v_trip - 0.5) * 1e3

* gain across 1 mV centred on the trip point
let v_low = v_trip - 0.5m
let v_high = v_trip + 0.5m
let first_low = -1
let first_high = -1
let first_balance = -1
meas dc first_low find v(xstatic.first) at=v_low
meas dc first_high find v(xstatic.first) at=v_high
meas dc first_balance find v(xstatic.first) at=v_trip
if first_low <= 0 | first_high <= 0 | first_balance <= 0
  echo "error: first stage not measured"
  quit 1
end
let first_stage_gain = (first_high - first_low) / 1m
echo "offset_mv = $&offset_mv"
echo "first_stage_gain = $&first_stage_gain"

* carried into the transient plot, which cannot see these vectors
set first_balance = "$&first_balance"

* ─── Delay on the ramp ─────────────────────────────────────────────────────
tran 20n 100u 0 50n
let half = v(vdd)[0] / 2
let first_balance = $first_balance
let t_cross = -1
let t_trip = -1
meas tran t_cross when v(ramp)=v(vref) rise=1
meas tran t_trip when v(trip)=half rise=1
if t_cross <= 0 | t_trip <= 0
  echo "error: no crossing or no trip"
  quit 1
end
let delay_us = (t_trip - t_cross) * 1e6

* how far first sits from its balance value 5 us before the crossing
let t_before = t_cross - 5u
let first_before = -1
meas tran first_before find v(xcompare.first) at=t_before
if first_before <= 0
  echo "error: first stage not measured on the ramp"
  quit 1
end
let first_from_balance_mv = (first_before - first_balance) * 1e3

echo "delay_us = $&delay_us"
echo "first_from_balance_mv = $&first_from_balance_mv"
.endc
.end

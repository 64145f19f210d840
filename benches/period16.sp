* period16: ramp period at 16 pA on ratio 128, against the 128-clock timeout
* ══════════════════════════════════════════════════════════════════════════
* period16.sp
* Ramp period at 16 pA, k = 0
* ══════════════════════════════════════════════════════════════════════════
.param code = 0  test = 0  iph = 16p  itst = 0
.param tmax = 10u
.csparam tmax = {tmax}
.include $ROOT/alc_core.spice
.include $ROOT/benches/fixture.spice

* logic threshold for the pulse edges
vhalf  half  0  {vdd / 2}

.ic v(ramp) = 0.45
.save v(pulse) v(half)

.control
set num_threads=1

* The preset ramp ends at the first pulse. Two whole ramps follow, each up to
* about 4 ms at the slow corner, so that a sample past the timeout still reads.
tran 1u 9.5m 0 $&tmax

let first  = -1
let second = -1
let third  = -1
meas tran first  when v(pulse) = v(half) rise = 1
meas tran second when v(pulse) = v(half) rise = 2
meas tran third  when v(pulse) = v(half) rise = 3
if (first <= 0) | (second <= first) | (third <= second)
  echo "period16 bench: fewer than three pulses"
  quit 1
end

let period_us     = 1e6 * (third - first) / 2
let period_clocks = (third - first) / 2 * 32768
let spread_pct    = 100 * ((third - second) / (second - first) - 1)
echo "period_us = $&period_us"
echo "period_clocks = $&period_clocks"
echo "spread_pct = $&spread_pct"
.endc
.end

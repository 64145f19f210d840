* supply: change of the mirror copy ratio over the supply range
* ══════════════════════════════════════════════════════════════════════════
* supply.sp
* Copy-ratio change over the supply range
* ══════════════════════════════════════════════════════════════════════════
.param code  = 0
.param gain  = {pow(2, 7 - code)}
.param iin   = {3n / gain}
.include $ROOT/benches/mirror_fixture.spice

.control
set num_threads=1
save i(vout) v(iin_ref) v(gain_ref)

* ─── Ratio at 1.62, 1.8 and 1.98 V ─────────────────────────────────────────
* The corner's own supply is overridden, so that the row covers the whole
* range at each process corner and temperature. The select levels follow.
alterparam vdd = 1.8
reset
op
let ratio_ppm = 1e6 * (i(vout) / v(iin_ref) / v(gain_ref) - 1)
set ratio_mid = "$&ratio_ppm"
alterparam vdd = 1.62
reset
op
let ratio_ppm = 1e6 * (i(vout) / v(iin_ref) / v(gain_ref) - 1)
set ratio_low = "$&ratio_ppm"
alterparam vdd = 1.98
reset
op
let ratio_ppm = 1e6 * (i(vout) / v(iin_ref) / v(gain_ref) - 1)
set ratio_high = "$&ratio_ppm"

* The plots of the earlier points are gone, so their ratios are kept as
* strings, in ppm of the ideal ratio to hold their precision.
let low_pct  = 100 * ((1e6 + $ratio_low) / (1e6 + $ratio_mid) - 1)
let high_pct = 100 * ((1e6 + $ratio_high) / (1e6 + $ratio_mid) - 1)
if $ratio_mid <= -1e6 | $ratio_low <= -1e6 | $ratio_high <= -1e6
  echo "supply bench: no output current"
  quit 1
end
let gain_pct = max(abs(low_pct), abs(high_pct))
echo "low_pct = $&low_pct"
echo "high_pct = $&high_pct"
echo "gain_pct = $&gain_pct"
.endc
.end

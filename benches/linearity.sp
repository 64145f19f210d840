* linearity: periods at 16 pA and 32 pA on ratio 128
* ══════════════════════════════════════════════════════════════════════════
* linearity.sp
* Within-range linearity at ratio 128
* ══════════════════════════════════════════════════════════════════════════
.param code = 0  test = 0  iph = 16p  itst = 0
.param tmax = 10u
.csparam tmax = {tmax}
.include $ROOT/alc_core.spice
.include $ROOT/benches/fixture.spice

.ic v(ramp) = 0.45
.save v(pulse) v(ramp) v(xcore.rst) @iphoto[current] @itester[current]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt = 9

stop when v(pulse) > 0.9
tran 1u 3.6m 0 $&tmax
delete all
stop when v(pulse) < 0.9
resume
delete all
stop when v(pulse) > 0.9
resume
delete all
stop when v(pulse) < 0.9
resume
delete all
let points = length(time)
let tail = time[points - 1] + 10u
stop when time > $&tail
resume
delete all
wrdata low.txt v(pulse) v(ramp) v(xcore.rst) @iphoto[current] @itester[current]
destroy all

alterparam iph = 32p
reset
stop when v(pulse) > 0.9
tran 1u 1.8m 0 $&tmax
delete all
stop when v(pulse) < 0.9
resume
delete all
stop when v(pulse) > 0.9
resume
delete all
stop when v(pulse) < 0.9
resume
delete all
let points = length(time)
let tail = time[points - 1] + 10u
stop when time > $&tail
resume
delete all
wrdata high.txt v(pulse) v(ramp) v(xcore.rst) @iphoto[current] @itester[current]
.endc
.end

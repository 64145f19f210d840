* testmode: periods at 1.6 nA from the photodiode and from the test pin
* ══════════════════════════════════════════════════════════════════════════
* testmode.sp
* Test-mode period against normal mode
* ══════════════════════════════════════════════════════════════════════════
.param code = 6  test = 0  iph = 1.6n  itst = 0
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
tran 1u 2.4m 0 $&tmax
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
wrdata normal.txt v(pulse) v(ramp) v(xcore.rst) @iphoto[current] @itester[current]
destroy all

* photodiode still lit while the tester forces its current
alterparam test = 1
alterparam itst = 1.6n
reset
stop when v(pulse) > 0.9
tran 1u 2.4m 0 $&tmax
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
wrdata forced.txt v(pulse) v(ramp) v(xcore.rst) @iphoto[current] @itester[current]
.endc
.end

* testmode: periods at 1.6 nA from the photodiode and from the test pin
* ══════════════════════════════════════════════════════════════════════════
* testmode.sp
* Test-mode period against normal mode
* ══════════════════════════════════════════════════════════════════════════
.param code = 6  test = 0  iph = 1.6n  itst = 0
.include $ROOT/alc_core.spice
.include $ROOT/benches/fixture.spice

.ic v(ramp) = 0.45
.save v(pulse) @iphoto[current] @itester[current]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt = 9

tran 1u 2.4m
wrdata normal.txt v(pulse) @iphoto[current] @itester[current]
destroy all

* photodiode still lit while the tester forces its current
alterparam test = 1
alterparam itst = 1.6n
reset
tran 1u 2.4m
wrdata forced.txt v(pulse) @iphoto[current] @itester[current]
.endc
.end

* linearity: periods at 16 pA and 32 pA on ratio 128
* ══════════════════════════════════════════════════════════════════════════
* linearity.sp
* Within-range linearity at ratio 128
* ══════════════════════════════════════════════════════════════════════════
.param code = 0  test = 0  iph = 16p  itst = 0
.include $ROOT/alc_core.spice
.include $ROOT/benches/fixture.spice

.ic v(ramp) = 0.45
.save v(pulse) @iphoto[current] @itester[current]

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt = 9

tran 1u 3.6m
wrdata low.txt v(pulse) @iphoto[current] @itester[current]
destroy all

alterparam iph = 32p
reset
tran 1u 1.8m
wrdata high.txt v(pulse) @iphoto[current] @itester[current]
.endc
.end

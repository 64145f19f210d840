* power: analog supply power over whole periods at 1.6 nA
* ══════════════════════════════════════════════════════════════════════════
* power.sp
* Analog power at 1.6 nA input
* ══════════════════════════════════════════════════════════════════════════
.param code = 6  test = 0  iph = 1.6n  itst = 0
.param tmax = 10u
.csparam tmax = {tmax}
.include $ROOT/alc_core.spice
.include $ROOT/benches/fixture.spice

.ic v(ramp) = 0.45
.save v(pulse) v(ramp) v(xcore.rst) i(vsupply) v(supply)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt = 9

tran 1u 3.6m 0 $&tmax
wrdata supply.txt v(pulse) v(ramp) v(xcore.rst) i(vsupply) v(supply)
.endc
.end

* input_switch_block: net leakage into in of the drawn input switch alone
* ══════════════════════════════════════════════════════════════════════════
* input_switch_block.sp
* Leakage into in of the input switch alone, normal mode
* ══════════════════════════════════════════════════════════════════════════

* in is held at the diode voltage that the mirror gives at the bottom of
* the range; at ff_hot that is 1.42 V at k = 0 and 1.18 V from k = 7 on
.param vin = 1.42

* ─── Supply and mode ───────────────────────────────────────────────────────
* Normal mode as the select driver sets it: tm at vss, tm_n at vdd
vsupply  vdd    0      {vdd}
vtm      tm     0      0
vtm_n    tm_n   0      {vdd}

* ─── Photodiode and test pin ───────────────────────────────────────────────
* The photodiode carries no current here. The unused test pin is tied to
* vss through 100 ohm, as the core's fixture ties it
cphoto   pd     0      2p
rtie     itest  0      100
ctester  itest  0      5p

* ─── Input switch, in held ─────────────────────────────────────────────────
* The holding source takes whatever the switch's junctions and channels
* deliver to in, pd included, since the switch joins pd to in
xinput   vdd 0 pd itest in tm tm_n input_switch
vhold    in     0      {vin}

.control
set num_threads=1
op
if abs(v(pd) - v(in)) > 1m
  echo "error: pd is not joined to in"
  quit 1
end
let in_fa = 1e15 * i(vhold)
let pd_mv = 1e3 * v(pd)
let mid_mv = 1e3 * v(xinput.mid)
echo "in_fa = $&in_fa"
echo "pd_mv = $&pd_mv"
echo "mid_mv = $&mid_mv"
.endc
.end

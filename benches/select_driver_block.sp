* select_driver_block: levels that the drawn select driver gives its lines
* ══════════════════════════════════════════════════════════════════════════
* select_driver_block.sp
* Select, complement and cas line levels of the select driver alone
* ══════════════════════════════════════════════════════════════════════════

* ─── Supply and cascode level ─────────────────────────────────────────────
* vcas about a diode drop below vdd, as the bias cell makes it
vsupply  vdd   0  {vdd}
vvcas    vcas  0  {vdd - 0.9}

* ─── Logic pins ────────────────────────────────────────────────────────────
* First k = 0 in normal mode: every output group on, every input group off.
* The control section then turns every pin over, to k = 12 in test mode
vsi0   si0   0  0
vsi1   si1   0  0
vsi2   si2   0  0
vsi3   si3   0  0
vsi4   si4   0  0
vso0   so0   0  {vdd}
vso1   so1   0  {vdd}
vso2   so2   0  {vdd}
vso3   so3   0  {vdd}
vso4   so4   0  {vdd}
vso5   so5   0  {vdd}
vso6   so6   0  {vdd}
vtm    tm    0  0

* ─── Select driver ─────────────────────────────────────────────────────────
xselect vdd 0 si4 si3 si2 si1 si0
+ so6 so5 so4 so3 so2 so1 so0 tm
+ ti4 ti3 ti2 ti1 ti0 ti_n4 ti_n3 ti_n2 ti_n1 ti_n0
+ to6 to5 to4 to3 to2 to1 to0
+ to_n6 to_n5 to_n4 to_n3 to_n2 to_n1 to_n0
+ tm_on tm_off vcas ci4 ci3 ci2 ci1 ci0
+ co6 co5 co4 co3 co2 co1 co0 select_driver

.control
set num_threads=1

* ─── Levels ───────────────────────────────────────────────────────────────
* Each line against its target: a rail for the selects and their
* complements, vcas or vdd for the cas lines. The worst of both states
* is kept
let worst = 0
let top = 0
foreach state 0 1
  op
  let top = v(vdd)
  let on = $state
  let off = 1 - $state
  let errors = vector(38)
  let errors[0] = abs(v(ti0) - on * top)
  let errors[1] = abs(v(ti_n0) - off * top)
  let errors[2] = abs(v(ci0) - (on * v(vcas) + off * top))
  let errors[3] = abs(v(ti1) - on * top)
  let errors[4] = abs(v(ti_n1) - off * top)
  let errors[5] = abs(v(ci1) - (on * v(vcas) + off * top))
  let errors[6] = abs(v(ti2) - on * top)
  let errors[7] = abs(v(ti_n2) - off * top)
  let errors[8] = abs(v(ci2) - (on * v(vcas) + off * top))
  let errors[9] = abs(v(ti3) - on * top)
  let errors[10] = abs(v(ti_n3) - off * top)
  let errors[11] = abs(v(ci3) - (on * v(vcas) + off * top))
  let errors[12] = abs(v(ti4) - on * top)
  let errors[13] = abs(v(ti_n4) - off * top)
  let errors[14] = abs(v(ci4) - (on * v(vcas) + off * top))
  let errors[15] = abs(v(to0) - off * top)
  let errors[16] = abs(v(to_n0) - on * top)
  let errors[17] = abs(v(co0) - (off * v(vcas) + on * top))
  let errors[18] = abs(v(to1) - off * top)
  let errors[19] = abs(v(to_n1) - on * top)
  let errors[20] = abs(v(co1) - (off * v(vcas) + on * top))
  let errors[21] = abs(v(to2) - off * top)
  let errors[22] = abs(v(to_n2) - on * top)
  let errors[23] = abs(v(co2) - (off * v(vcas) + on * top))
  let errors[24] = abs(v(to3) - off * top)
  let errors[25] = abs(v(to_n3) - on * top)
  let errors[26] = abs(v(co3) - (off * v(vcas) + on * top))
  let errors[27] = abs(v(to4) - off * top)
  let errors[28] = abs(v(to_n4) - on * top)
  let errors[29] = abs(v(co4) - (off * v(vcas) + on * top))
  let errors[30] = abs(v(to5) - off * top)
  let errors[31] = abs(v(to_n5) - on * top)
  let errors[32] = abs(v(co5) - (off * v(vcas) + on * top))
  let errors[33] = abs(v(to6) - off * top)
  let errors[34] = abs(v(to_n6) - on * top)
  let errors[35] = abs(v(co6) - (off * v(vcas) + on * top))
  let errors[36] = abs(v(tm_on) - on * top)
  let errors[37] = abs(v(tm_off) - off * top)
  let worst = max(worst, vecmax(errors))
  alter vsi0 dc = $&top
  alter vsi1 dc = $&top
  alter vsi2 dc = $&top
  alter vsi3 dc = $&top
  alter vsi4 dc = $&top
  alter vso0 dc = 0
  alter vso1 dc = 0
  alter vso2 dc = 0
  alter vso3 dc = 0
  alter vso4 dc = 0
  alter vso5 dc = 0
  alter vso6 dc = 0
  alter vtm dc = $&top
end

let level_error_uv = worst * 1e6
echo "level_error_uv = $&level_error_uv"
.endc
.end

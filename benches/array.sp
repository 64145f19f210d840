* array: copy ratio of the mirror array alone at one range code
* ══════════════════════════════════════
* array.sp
* Copy ratio of the mirror array alone
* ══════════════════════════════════════

* range code; a group is on when its select is 1
.param code  = 0
.param gain  = {pow(2, 7 - code)}
.param iin   = {3n / gain}
.param vcas  = {vdd - 1.0}
.param si0   = {(code - 7 > 0) ? 1 : 0}
.param si1   = {(code - 7 > 1) ? 1 : 0}
.param si2   = {(code - 7 > 2) ? 1 : 0}
.param si3   = {(code - 7 > 3) ? 1 : 0}
.param si4   = {(code - 7 > 4) ? 1 : 0}
.param so0   = {(7 - code > 0) ? 1 : 0}
.param so1   = {(7 - code > 1) ? 1 : 0}
.param so2   = {(7 - code > 2) ? 1 : 0}
.param so3   = {(7 - code > 3) ? 1 : 0}
.param so4   = {(7 - code > 4) ? 1 : 0}
.param so5   = {(7 - code > 5) ? 1 : 0}
.param so6   = {(7 - code > 6) ? 1 : 0}

* supply and cascode level
vsupply  vdd   0  {vdd}
vvcas    vcas  0  {vcas}

* group gates: select, its complement, and the unit switches at vcas or off
vsi0   si0   0  {si0 * vdd}
vsi1   si1   0  {si1 * vdd}
vsi2   si2   0  {si2 * vdd}
vsi3   si3   0  {si3 * vdd}
vsi4   si4   0  {si4 * vdd}
vsin0  sin0  0  {vdd - si0 * vdd}
vsin1  sin1  0  {vdd - si1 * vdd}
vsin2  sin2  0  {vdd - si2 * vdd}
vsin3  sin3  0  {vdd - si3 * vdd}
vsin4  sin4  0  {vdd - si4 * vdd}
vci0   ci0   0  {si0 ? vcas : vdd}
vci1   ci1   0  {si1 ? vcas : vdd}
vci2   ci2   0  {si2 ? vcas : vdd}
vci3   ci3   0  {si3 ? vcas : vdd}
vci4   ci4   0  {si4 ? vcas : vdd}
vso0   so0   0  {so0 * vdd}
vso1   so1   0  {so1 * vdd}
vso2   so2   0  {so2 * vdd}
vso3   so3   0  {so3 * vdd}
vso4   so4   0  {so4 * vdd}
vso5   so5   0  {so5 * vdd}
vso6   so6   0  {so6 * vdd}
vson0  son0  0  {vdd - so0 * vdd}
vson1  son1  0  {vdd - so1 * vdd}
vson2  son2  0  {vdd - so2 * vdd}
vson3  son3  0  {vdd - so3 * vdd}
vson4  son4  0  {vdd - so4 * vdd}
vson5  son5  0  {vdd - so5 * vdd}
vson6  son6  0  {vdd - so6 * vdd}
vco0   co0   0  {so0 ? vcas : vdd}
vco1   co1   0  {so1 ? vcas : vdd}
vco2   co2   0  {so2 ? vcas : vdd}
vco3   co3   0  {so3 ? vcas : vdd}
vco4   co4   0  {so4 ? vcas : vdd}
vco5   co5   0  {so5 ? vcas : vdd}
vco6   co6   0  {so6 ? vcas : vdd}

* photodiode
ipd   in  0  {iin}
cpd   in  0  10p

* mirror, output held at 0.25 V
xmirror vdd 0 in out si4 si3 si2 si1 si0 sin4 sin3 sin2 sin1 sin0
+ so6 so5 so4 so3 so2 so1 so0 son6 son5 son4 son3 son2 son1 son0
+ vcas ci4 ci3 ci2 ci1 ci0 co6 co5 co4 co3 co2 co1 co0 mirror_array
vout  out  0  0.25

* ideal ratio and input as node voltages for the control block
vgain  gain_ref  0  {gain}
viin   iin_ref   0  {iin}

.control
set num_threads=1
save v(in) i(vout) v(gain_ref) v(iin_ref)
op
let iout    = i(vout)
let iout_na = iout * 1e9
let error   = 100 * ((iout / v(iin_ref)) / v(gain_ref) - 1)
if iout <= 0
  echo "array bench: no output current"
  quit 1
end
echo "vin = $&v(in)"
echo "iout_na = $&iout_na"
echo "error_pct = $&error"
.endc
.end

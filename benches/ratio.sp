* ratio: mirror copy ratio at one range code, output at 0.25 V
* ══════════════════════════════════════
* ratio.sp
* Mirror copy ratio at one range code
* ══════════════════════════════════════

* range code and its selects
.param code  = 7
.param gain  = {pow(2, 7 - code)}
.param iin   = {3n / gain}
.param si0   = {(code - 7 > 0) ? vdd : 0}
.param si1   = {(code - 7 > 1) ? vdd : 0}
.param si2   = {(code - 7 > 2) ? vdd : 0}
.param si3   = {(code - 7 > 3) ? vdd : 0}
.param si4   = {(code - 7 > 4) ? vdd : 0}
.param so0   = {(7 - code > 0) ? vdd : 0}
.param so1   = {(7 - code > 1) ? vdd : 0}
.param so2   = {(7 - code > 2) ? vdd : 0}
.param so3   = {(7 - code > 3) ? vdd : 0}
.param so4   = {(7 - code > 4) ? vdd : 0}
.param so5   = {(7 - code > 5) ? vdd : 0}
.param so6   = {(7 - code > 6) ? vdd : 0}

* supply
vsupply  vdd  0  {vdd}

* select levels from the logic
vsi0  si0  0  {si0}
vsi1  si1  0  {si1}
vsi2  si2  0  {si2}
vsi3  si3  0  {si3}
vsi4  si4  0  {si4}
vso0  so0  0  {so0}
vso1  so1  0  {so1}
vso2  so2  0  {so2}
vso3  so3  0  {so3}
vso4  so4  0  {so4}
vso5  so5  0  {so5}
vso6  so6  0  {so6}
vtm   tm   0  0

xdriver vdd 0 si4 si3 si2 si1 si0 so6 so5 so4 so3 so2 so1 so0 tm
+ seli4 seli3 seli2 seli1 seli0 selin4 selin3 selin2 selin1 selin0
+ selo6 selo5 selo4 selo3 selo2 selo1 selo0 selon6 selon5 selon4 selon3 selon2 selon1 selon0
+ tm_out tm_out_n select_driver

* photodiode
ipd   in  0  {iin}
cpd   in  0  10p

* mirror, output held at 0.25 V
xmirror vdd 0 in out seli4 seli3 seli2 seli1 seli0 selin4 selin3 selin2 selin1 selin0
+ selo6 selo5 selo4 selo3 selo2 selo1 selo0 selon6 selon5 selon4 selon3 selon2 selon1 selon0 mirror_array
vout  out  0  0.25

* ideal ratio and input as node voltages for the control block
vgain  gain_ref  0  {gain}
viin   iin_ref   0  {iin}

.control
set num_threads=1
save v(in) i(vout) v(gain_ref) v(iin_ref) v(xmirror.odd)
op
let iout    = i(vout)
let iout_na = iout * 1e9
let error   = 100 * ((iout / v(iin_ref)) / v(gain_ref) - 1)
if iout <= 0
  echo "ratio bench: no output current"
  quit 1
end
set vin       = "$&v(in)"
set iout_na   = "$&iout_na"
set error     = "$&error"
set drain_out = "$&v(xmirror.odd)"

* The unit switch cascodes the output units, so their drains sit about a
* threshold above ground while the input drains sit at v(in). The second
* point holds the output at v(in) to show the error this difference makes.
alter vout dc = $vin
op
let matched = 100 * ((i(vout) / v(iin_ref)) / v(gain_ref) - 1)

echo "vin = $vin"
echo "iout_na = $iout_na"
echo "error_pct = $error"
echo "drain_out = $drain_out"
echo "error_matched_pct = $&matched"
.endc
.end

* leakage: net current into the mirror input and output at zero photocurrent
* ══════════════════════════════════════════════════════════════════════════
* leakage.sp
* Leakage bench circuit and steps, filled by leakage.py
* ══════════════════════════════════════════════════════════════════════════
.param code   = 0
.param rdrive = 2k

* Lines that begin with *@ are filled by leakage.py with the series gates of
* the mirror's groups, which it finds by their nets in the mirror netlist: the
* extraction renumbers its devices, so no device name is written here.

* Photocurrent at the bottom of the range, 16 pA at k = 0. At k = 12 a flat
* 16 pA falls below the junction leakage of the 32 input units at ff, 70 C.
.param iph = {16p * pow(2, code)}

* ─── Supply ────────────────────────────────────────────────────────────────
vsupply  vdd  0  {vdd}

* ─── Range code and normal mode, from the logic's pins ─────────────────────
vsi4 dsi4 0 {(code - 7 > 4) ? vdd : 0}
vsi3 dsi3 0 {(code - 7 > 3) ? vdd : 0}
vsi2 dsi2 0 {(code - 7 > 2) ? vdd : 0}
vsi1 dsi1 0 {(code - 7 > 1) ? vdd : 0}
vsi0 dsi0 0 {(code - 7 > 0) ? vdd : 0}
vso6 dso6 0 {(7 - code > 6) ? vdd : 0}
vso5 dso5 0 {(7 - code > 5) ? vdd : 0}
vso4 dso4 0 {(7 - code > 4) ? vdd : 0}
vso3 dso3 0 {(7 - code > 3) ? vdd : 0}
vso2 dso2 0 {(7 - code > 2) ? vdd : 0}
vso1 dso1 0 {(7 - code > 1) ? vdd : 0}
vso0 dso0 0 {(7 - code > 0) ? vdd : 0}
vtm  dtm  0 0
rsi4 dsi4 seli4 {rdrive}
rsi3 dsi3 seli3 {rdrive}
rsi2 dsi2 seli2 {rdrive}
rsi1 dsi1 seli1 {rdrive}
rsi0 dsi0 seli0 {rdrive}
rso6 dso6 selo6 {rdrive}
rso5 dso5 selo5 {rdrive}
rso4 dso4 selo4 {rdrive}
rso3 dso3 selo3 {rdrive}
rso2 dso2 selo2 {rdrive}
rso1 dso1 selo1 {rdrive}
rso0 dso0 selo0 {rdrive}
rtm  dtm  tm    {rdrive}

* ─── Select drivers, input switch and mirror ───────────────────────────────
xselect vdd 0 seli4 seli3 seli2 seli1 seli0
+ selo6 selo5 selo4 selo3 selo2 selo1 selo0 tm
+ si4 si3 si2 si1 si0 si_n4 si_n3 si_n2 si_n1 si_n0
+ so6 so5 so4 so3 so2 so1 so0 so_n6 so_n5 so_n4 so_n3 so_n2 so_n1 so_n0
+ tm_on tm_off vcas ci4 ci3 ci2 ci1 ci0 co6 co5 co4 co3 co2 co1 co0 select_driver
xinput vdd 0 pd itest in tm_on tm_off input_switch
xmirror vdd 0 in out si4 si3 si2 si1 si0 si_n4 si_n3 si_n2 si_n1 si_n0
+ so6 so5 so4 so3 so2 so1 so0 so_n6 so_n5 so_n4 so_n3 so_n2 so_n1 so_n0
+ vcas ci4 ci3 ci2 ci1 ci0 co6 co5 co4 co3 co2 co1 co0 mirror_array

* ─── Cascode gate level ────────────────────────────────────────────────────
ibench   ibias  0  5n
xbias    vdd 0 ibias pbias vcas bias

* ─── Photodiode and test pin ───────────────────────────────────────────────
iphoto   pd     0  {iph}
cphoto   pd     0  2p
* unused test pin tied to vss, as a board would
rtie     itest  0  100
ctester  itest  0  5p

* ─── Input hold and output ─────────────────────────────────────────────────
* The hold path starts open (1e21 ohm leaks below 1e-20 A), so that the first
* operating point finds the diode voltage at the photocurrent. It is then closed.
rhold  in    hold  1e21
vhold  hold  0     0
vout   out   0     0.25

.control
set num_threads=1

* diode voltage at the photocurrent
op
let vin = v(in)
if (vin < 0.2) | (vin > 1.7)
  echo "leakage bench: no diode voltage, v(in) = $&vin"
  quit 1
end
set vin = "$&vin"

* zero photocurrent, input held at that voltage
alter iphoto dc = 0
alter rhold resistance = 1
alter vhold dc = $vin
op
if abs(v(in) - $vin) > 1e-6
  echo "leakage bench: input not held"
  quit 1
end

* The mirror current leaves through the gates of the selected groups, weighted
* by their select level. What reaches the node by any other path is leakage.
*@ input_through
if through <= 0
  echo "leakage bench: no current through the input gates"
  quit 1
end
let in_fa = 1e15 * (i(vhold) - through)
set in_fa = "$&in_fa"

* Test mode joins mid and the test pin to in. The tester is taken as an
* ideal current source at zero current, so the pin is left open.
let vdd_level = v(vdd)
alter vtm dc = $&vdd_level
alter rtie resistance = 1e21
op
if v(tm_on) < 0.9 * v(vdd)
  echo "leakage bench: test mode not set"
  quit 1
end
if abs(v(in) - $vin) > 1e-6
  echo "leakage bench: input not held in test mode"
  quit 1
end
*@ input_through
if through <= 0
  echo "leakage bench: no current through the input gates in test mode"
  quit 1
end
let in_test_fa = 1e15 * (i(vhold) - through)
set in_test_fa = "$&in_test_fa"

* ─── Output over one ramp ──────────────────────────────────────────────────
* Back to normal mode, with the output swept from a reset to the threshold.
* The unused groups leak most near 0 V and several-fold less by 0.1 V, so the
* mean is a trapezoid over 10 mV steps. Each step costs a gmin stepping, and
* 5 mV steps moved the mean by 0.3% at twice the run time.
alter vtm dc = 0
alter rtie resistance = 100
save vout#branch v(vdd) v(tm_on) v(in)
+ v(so0) v(so1) v(so2) v(so3) v(so4) v(so5) v(so6)
*@ output_save
dc vout 0 0.5 10m
let steps = length(vout#branch)
if steps <> 51
  echo "leakage bench: output sweep stopped after $&steps points"
  quit 1
end
if vecmax(v(tm_on)) > 0.1 * v(vdd)[0]
  echo "leakage bench: test mode not cleared"
  quit 1
end
if vecmax(abs(v(in) - $vin)) > 1e-6
  echo "leakage bench: input not held over the output sweep"
  quit 1
end

*@ output_through
if vecmin(through) <= 0
  echo "leakage bench: no current through the output gates"
  quit 1
end
let out_fa      = 1e15 * (vout#branch - through)
let last        = steps - 1
let out_mean_fa = (mean(out_fa) * steps - (out_fa[0] + out_fa[last]) / 2) / last
let out_peak_fa = vecmax(abs(out_fa))
let out_fa_000  = out_fa[0]
let out_fa_025  = out_fa[25]
let out_fa_050  = out_fa[last]

echo "vin = $vin"
echo "in_fa = $in_fa"
echo "in_test_fa = $in_test_fa"
echo "out_fa_000 = $&out_fa_000"
echo "out_fa_025 = $&out_fa_025"
echo "out_fa_050 = $&out_fa_050"
echo "out_mean_fa = $&out_mean_fa"
echo "out_peak_fa = $&out_peak_fa"
.endc
.end

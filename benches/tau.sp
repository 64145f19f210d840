* tau: small-signal time constant of the mirror's common gate
* ══════════════════════════════════════════════════════════════════════════
* tau.sp
* Common-gate capacitance and time constant
* ══════════════════════════════════════════════════════════════════════════
.param code   = 0
.param iph    = 16p
.param rdrive = 2k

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
iphoto   pd     0  dc {iph} ac 1p
cphoto   pd     0  2p
rtie     itest  0  100
ctester  itest  0  5p

* ─── Output held mid-ramp ──────────────────────────────────────────────────
vout     out    0  0.25

.control
set num_threads=1
save v(in) v(tm_on) v(vdd) v(so0) v(si0)

* Two points: the bottom of the range at the run's code, then the 1.6 nA
* of the power-up case at k = 7. The time constant is measured at each,
* because the gate capacitance grows with the current and tau does not
* scale as 1 / I from one to the other.
foreach point 1 2
  set case = bottom
  if $point = 2
    set case = power_up
    alterparam code = 7
    alterparam iph = 1.6n
    reset
  end

  op
  let vin = v(in)
  if (vin < 0.2) | (vin > 1.7)
    echo "tau bench: no diode voltage, v(in) = $&vin"
    quit 1
  end
  if v(tm_on) > 0.1 * v(vdd)
    echo "tau bench: not in normal mode"
    quit 1
  end
  if $point = 2
    if (v(so0) > 0.1 * v(vdd)) | (v(si0) > 0.1 * v(vdd))
      echo "tau bench: range code 7 not set"
      quit 1
    end
  end
  set vin_$point = "$&vin"

  * ─── Input admittance ────────────────────────────────────────────────────
  * The photocurrent is drawn out of pd, so the admittance into in is
  * -i / v(in). Its real part is the diode conductance gm = dI/dV(in).
  ac dec 20 1m 10k
  let admittance = -1e-12 / v(in)
  let points     = length(admittance)
  if points <> 141
    echo "tau bench: ac sweep stopped after $&points points"
    quit 1
  end
  let omega = 2 * pi * real(frequency)
  let gm    = real(admittance[0])
  let c_in  = imag(admittance[0]) / omega[0]
  let c_10  = imag(admittance[20]) / omega[20]
  if (gm <= 0) | (c_in <= 0)
    echo "tau bench: no conductance or capacitance at 1 mHz"
    quit 1
  end

  * Stop if the capacitance moves between 1 mHz and 10 mHz, because
  * C_in / gm is then no single time constant of the settling.
  if abs(c_10 / c_in - 1) > 0.01
    echo "tau bench: capacitance moves from 1 mHz to 10 mHz"
    quit 1
  end

  * ─── Pole of v(in) ───────────────────────────────────────────────────────
  let level = abs(v(in)[0]) / sqrt(2)
  let pole_hz_$case = -1
  meas ac pole_hz_$case when vm(in)=$&level fall=1
  let pole = pole_hz_$case
  if pole <= 0
    echo "tau bench: no pole below 10 kHz"
    quit 1
  end

  let gm_ns   = 1e9 * gm
  let c_in_pf = 1e12 * c_in
  let tau_ms  = 1000 * c_in / gm
  let pole_ms = 1000 / (2 * pi * pole)
  set gm_ns_$point   = "$&gm_ns"
  set c_in_pf_$point = "$&c_in_pf"
  set tau_ms_$point  = "$&tau_ms"
  set pole_ms_$point = "$&pole_ms"
end

echo "vin = $vin_1"
echo "gm_ns = $gm_ns_1"
echo "c_in_pf = $c_in_pf_1"
echo "tau_ms_16pa = $tau_ms_1"
echo "tau_pole_ms_16pa = $pole_ms_1"
echo "vin_1600pa = $vin_2"
echo "gm_ns_1600pa = $gm_ns_2"
echo "c_in_pf_1600pa = $c_in_pf_2"
echo "tau_ms_1600pa = $tau_ms_2"
echo "tau_pole_ms_1600pa = $pole_ms_2"
.endc
.end

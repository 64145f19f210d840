* powerup: whole core from a 0 V supply, no initial condition, k = 7 at 1.6 nA
* ══════════════════════════════════════════════════════════════════════════
* powerup.sp
* Start-up of the core from a 0 V supply
* ══════════════════════════════════════════════════════════════════════════
.param code   = 7  test = 0  iph = 1.6n  itst = 0
.param t_rise = 100u
.csparam t_rise = {t_rise}

* ─── Steps and stop ────────────────────────────────────────────────────────
* At 1.6 nA into 10 pF the ramp rises 0.16 V/ms, so a 20 us step moves it
* 3.2 mV and still puts three points in the last 10 mV below the threshold.
* The truncation-error control gives the short steps at the one-shot and the
* reset, and breakpoints a fine step apart cover each trip that a period
* is measured from. The run pauses every check interval and ends once
* enough whole pulses have followed the settling time.
.param tmax           = 20u
.param t_fine         = 1u
.param fine_before    = 20u
.param fine_after     = 5u
.param t_check        = 1m
.param t_limit        = 200m
.param settled_pulses = 4
.csparam tmax           = {tmax}
.csparam t_fine         = {t_fine}
.csparam fine_before    = {fine_before}
.csparam fine_after     = {fine_after}
.csparam t_check        = {t_check}
.csparam t_limit        = {t_limit}
.csparam settled_pulses = {settled_pulses}
.include $ROOT/alc_core.spice

* ─── Common gate ───────────────────────────────────────────────────────────
* Measured once by an .ac of this core, schematic array, k = 7, 1.6 nA, tt,
* 27 C, from 1 to 100 Hz: 164 pF and 20.8 nS on in. The slope factor is the
* one that gives that conductance, n = I / (g UT).
.param c_in  = 164p
.param slope = 3.0
.csparam c_in  = {c_in}
.csparam slope = {slope}
.csparam iph   = {iph}

* ─── Supply ────────────────────────────────────────────────────────────────
vsupply  supply  0       pwl(0 0 {t_rise} {vdd})
rsupply  supply  vdd     2
csupply  vdd     0       100p

* ─── Photodiode and test pin ───────────────────────────────────────────────
* The light is on before the supply, so the operating point at 0 V finds pd
* already pulled onto the junctions of the core.
iphoto   pd      0       {iph}
cphoto   pd      0       2p
itester  itest   0       {itst}
rtie     itest   0       {test ? 1e18 : 100}
ctester  itest   0       5p

* ─── Reference and bias ────────────────────────────────────────────────────
* Both come up with the supply, as sources on the same supply would. A
* fixed 5 nA into the unpowered bias diode would pull ibias below ground.
vrefsrc  refsrc  0       pwl(0 0 {t_rise} 0.5)
rref     refsrc  vref    10k
cref     vref    0       10p
ibench   ibias   0       pwl(0 0 {t_rise} 5n)
cbench   ibias   0       1p

* ─── Range code and mode, from the logic's pins ────────────────────────────
.param rdrive = 2k
vsi4 dsi4 0 pwl(0 0 {t_rise} {(code - 7 > 4) ? vdd : 0})
vsi3 dsi3 0 pwl(0 0 {t_rise} {(code - 7 > 3) ? vdd : 0})
vsi2 dsi2 0 pwl(0 0 {t_rise} {(code - 7 > 2) ? vdd : 0})
vsi1 dsi1 0 pwl(0 0 {t_rise} {(code - 7 > 1) ? vdd : 0})
vsi0 dsi0 0 pwl(0 0 {t_rise} {(code - 7 > 0) ? vdd : 0})
vso6 dso6 0 pwl(0 0 {t_rise} {(7 - code > 6) ? vdd : 0})
vso5 dso5 0 pwl(0 0 {t_rise} {(7 - code > 5) ? vdd : 0})
vso4 dso4 0 pwl(0 0 {t_rise} {(7 - code > 4) ? vdd : 0})
vso3 dso3 0 pwl(0 0 {t_rise} {(7 - code > 3) ? vdd : 0})
vso2 dso2 0 pwl(0 0 {t_rise} {(7 - code > 2) ? vdd : 0})
vso1 dso1 0 pwl(0 0 {t_rise} {(7 - code > 1) ? vdd : 0})
vso0 dso0 0 pwl(0 0 {t_rise} {(7 - code > 0) ? vdd : 0})
vtm  dtm  0 pwl(0 0 {t_rise} {test ? vdd : 0})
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

* ─── Core ──────────────────────────────────────────────────────────────────
xcore vdd 0 pd itest vref ibias seli4 seli3 seli2 seli1 seli0
+ selo6 selo5 selo4 selo3 selo2 selo1 selo0 tm ramp pulse alc_core
cpulse pulse 0 5f

* temperature probe for UT
btemp tprobe 0 v = temper
rtemp tprobe 0 1meg

* No .ic or .nodeset anywhere: with every source at 0 V the operating point
* has no latch state to choose, and the transient alone decides the start.
.save v(vdd) v(pulse) v(ramp) v(xcore.rst) v(xcore.pbias) v(xcore.in) v(tprobe)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt = 9

* ─── Supply ramp ───────────────────────────────────────────────────────────
let t_next = t_rise + t_check
stop when time = $&t_next
tran 1u $&t_limit 0 $&tmax

let temp_c  = v(tprobe)[0]
let thermal = 1.380649e-23 * (temp_c + 273.15) / 1.602176634e-19
let tau     = c_in * slope * thermal / iph
let in_up   = -1
meas tran in_up find v(xcore.in) at=$&t_rise
if in_up < 0
  echo "error: no common gate at the end of the supply ramp"
  quit 1
end

* ─── Pulses after the settling time ────────────────────────────────────────
* The settling time is the slew of in at the photocurrent, then five time
* constants C_in n UT / I, counted from the end of the supply ramp. Each
* pause measures the settled levels over the last millisecond and counts
* the pulses that rose after the settling time and at least half a check
* interval before the pause.
*
* A step of 10 us or more can carry the comparator past its trip point and
* fire the one-shot about 3 us early, which moves a period by 0.1%. From one
* period before the settling time on, breakpoints a fine step apart around
* each expected rise keep the steps short there. Stop times are whole
* microseconds, because they are passed on with six digits.
let t_planned = 0
let counted   = 0
while counted < settled_pulses - 0.5
  let points  = length(time)
  let t_now   = time[points - 1]
  let t_last  = t_now - 1m
  let vdd_end = -1
  let in_end  = -1
  meas tran vdd_end avg v(vdd)      from=$&t_last to=$&t_now
  meas tran in_end  avg v(xcore.in) from=$&t_last to=$&t_now
  if vdd_end <= 0 | in_end <= 0
    echo "error: no settled supply or common gate"
    quit 1
  end
  let swing    = abs(in_end - in_up)
  let t_settle = t_rise + c_in * swing / iph + 5 * tau

  let moments = time[1, points - 1]
  let high    = v(pulse) gt vdd_end / 2
  let rising  = high[1, points - 1] * (1 - high[0, points - 2])
  let late    = (moments ge t_settle) * (moments le t_now - t_check / 2)
  let counted = mean(rising * late) * (points - 1)

  * fine steps around the next rise
  let last_rise  = vecmax(rising * moments)
  let prior_rise = vecmax(rising * moments * (moments lt last_rise))
  let period     = last_rise - prior_rise
  let t_rise_due = last_rise + period
  if prior_rise > 0 & t_rise_due > t_planned + period / 2 & t_rise_due > t_settle - period
    let t_fine_at = 1u * floor((t_rise_due - fine_before) / 1u)
    while t_fine_at < t_rise_due + fine_after
      if t_fine_at > t_now
        stop when time = $&t_fine_at
      end
      let t_fine_at = t_fine_at + t_fine
    end
    let t_planned = t_rise_due
  end

  if counted < settled_pulses - 0.5
    if t_now > t_next - 0.5u
      let t_next = t_now + t_check
      if t_next < t_settle
        let t_next = t_settle
      end
      let t_next = 1u * ceil(t_next / 1u)
      if t_next > t_limit
        echo "error: fewer than $&settled_pulses pulses after the settling time by $&t_limit s"
        quit 1
      end
      stop when time = $&t_next
    end
    resume
  end
end
let t_stop = t_now

* ─── Bias settled ──────────────────────────────────────────────────────────
* pbias counts as settled from its last exit from a band of 1% of its
* final value.
let pbias_end = -1
meas tran pbias_end avg v(xcore.pbias) from=$&t_last to=$&t_stop
if pbias_end <= 0
  echo "error: no settled bias"
  quit 1
end
let band   = abs(v(xcore.pbias) / pbias_end - 1)
let t_bias = -1
meas tran t_bias when band=0.01 cross=last
if t_bias <= 0
  echo "error: pbias never entered its 1% band"
  quit 1
end

* ─── Figures and records ───────────────────────────────────────────────────
let bias_us   = t_bias * 1e6
let swing_mv  = swing * 1e3
let tau_ms    = tau * 1e3
let settle_ms = t_settle * 1e3
let stop_ms   = t_stop * 1e3
echo "bias_settled_us = $&bias_us"
echo "in_swing_mv = $&swing_mv"
echo "tau_ms = $&tau_ms"
echo "settle_ms = $&settle_ms"
echo "stop_ms = $&stop_ms"
echo "time_points = $&points"
print t_bias t_settle vdd_end > times.txt
wrdata record.txt v(pulse) v(ramp) v(xcore.rst)
.endc
.end

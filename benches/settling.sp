* settling: mirror gain step and recovery when k steps from 1 to 0 and back at 16 pA
* ══════════════════════════════════════════════════════════════════════════
* settling.sp
* Mirror settling after a change of range code
* ══════════════════════════════════════════════════════════════════════════
.param iph    = 16p
.param t_down = 1m
.param t_up   = 151m
.param t_stop = 251m
.param edge   = 1n
.csparam t_down = {t_down}
.csparam t_up   = {t_up}
.csparam t_stop = {t_stop}
.include $ROOT/alc_core.spice

* ─── Supply ────────────────────────────────────────────────────────────────
vsupply  supply  0       {vdd}
rsupply  supply  vdd     2
csupply  vdd     0       100p

* ─── Photodiode and test pin ───────────────────────────────────────────────
iphoto   pd      0       {iph}
cphoto   pd      0       2p
rtie     itest   0       100
ctester  itest   0       5p

* ─── Reference and bias ────────────────────────────────────────────────────
vrefsrc  refsrc  0       0.5
rref     refsrc  vref    10k
cref     vref    0       10p
ibench   ibias   0       5n
cbench   ibias   0       1p

* ─── Range code 1, then 0, then 1 ──────────────────────────────────────────
* Only selo[6] differs between k = 1 and k = 0.
.param rdrive = 2k
vlow  dlow  0 0
vhigh dhigh 0 {vdd}
vso6  dso6  0 pwl(0 0 {t_down} 0 {t_down + edge} {vdd} {t_up} {vdd} {t_up + edge} 0)
rsi4 dlow  seli4 {rdrive}
rsi3 dlow  seli3 {rdrive}
rsi2 dlow  seli2 {rdrive}
rsi1 dlow  seli1 {rdrive}
rsi0 dlow  seli0 {rdrive}
rso6 dso6  selo6 {rdrive}
rso5 dhigh selo5 {rdrive}
rso4 dhigh selo4 {rdrive}
rso3 dhigh selo3 {rdrive}
rso2 dhigh selo2 {rdrive}
rso1 dhigh selo1 {rdrive}
rso0 dhigh selo0 {rdrive}
rtm  dlow  tm    {rdrive}

* ─── Core ──────────────────────────────────────────────────────────────────
xcore vdd 0 pd itest vref ibias seli4 seli3 seli2 seli1 seli0
+ selo6 selo5 selo4 selo3 selo2 selo1 selo0 tm ramp pulse alc_core
cpulse pulse 0 5f

* The operating point alone can leave the one-shot firing with the ramp
* held at ground, so the ramp starts part-way up.
.ic v(ramp) = 0.45
.nodeset v(xcore.xpulse.fire) = 0

* Tight truncation error on slow ramps. At the default trtol of 7 the 1 nA
* ramps of k = 1 fell from 0.5 V to -20 mV in one step without a reset pulse
* at ff_hot, and at ss_cold one such step left the one-shot latch half-way.
* A reltol of 1e-4 cures it too, but then the operating point fails at ss_cold.
.option trtol=1
.save v(pulse) v(xcore.in)

.control
set num_threads=1
tran 20u $&t_stop 0 20u

* ─── Ramp ends ─────────────────────────────────────────────────────────────
let high   = v(pulse) gt 0.9
let points = length(high)
let rises  = high[1,points-1] - high[0,points-2]
let pulses = floor(mean(rises gt 0.5) * (points - 1) + 0.5)
if pulses < 20
  echo "settling: only $&pulses ramp ends"
  quit 1
end

* A second rise within 20 us belongs to the same reset and is counted apart.
let t_pulse = vector(pulses)
let kept    = 0
let split   = 0
let t_prev  = -1
let n = 1
while n <= pulses
  let t_rise = -1
  meas tran t_rise when v(pulse)=0.9 rise=$&n
  if t_rise < 0
    echo "settling: ramp end $&n not found"
    quit 1
  end
  if t_rise - t_prev > 20u
    let t_pulse[kept] = t_rise
    let kept   = kept + 1
    let t_prev = t_rise
  else
    let split = split + 1
  end
  let n = n + 1
end
let pulses = kept

* ─── Period and mean gate voltage of each ramp ─────────────────────────────
* The gate carries ripple from the ramp through the drain overlap, so it is
* averaged over whole ramps.
let periods = pulses - 1
let t_mid   = vector(periods)
let period  = vector(periods)
let v_gate  = vector(periods)
let i = 0
while i < periods
  let t_from = t_pulse[i]
  let t_to   = t_pulse[i+1]
  let v_mean = -1
  meas tran v_mean avg v(xcore.in) from=$&t_from to=$&t_to
  if v_mean < 0
    echo "settling: no gate average over ramp $&i"
    quit 1
  end
  let t_mid[i]  = (t_from + t_to) / 2
  let period[i] = t_to - t_from
  let v_gate[i] = v_mean
  let i = i + 1
end

* ─── Step and time constant after each change ──────────────────────────────
let clock = 1 / 32768
foreach change 1 2
  if $change = 1
    let t_step = t_down
    let t_end  = t_up
  else
    let t_step = t_up
    let t_end  = t_stop
  end

  * whole ramps between this change and the next
  let first = -1
  let count = 0
  let n = 0
  while n < periods
    if t_pulse[n] > t_step
      if t_pulse[n+1] < t_end
        if first < 0
          let first = n
        end
        let count = count + 1
      end
    end
    let n = n + 1
  end
  if count < 12
    echo "settling: $&count whole ramps after change $change, 12 needed"
    quit 1
  end
  let last = first + count - 1

  * gate slopes over two halves, first ramp left out
  let half    = floor((count - 1) / 2)
  let t_a     = t_mid[first+1,first+half]
  let v_a     = v_gate[first+1,first+half]
  let t_b     = t_mid[last-half+1,last]
  let v_b     = v_gate[last-half+1,last]
  let centre_a = mean(t_a)
  let centre_b = mean(t_b)
  let slope_a = mean((t_a - centre_a) * (v_a - mean(v_a))) / mean((t_a - centre_a) * (t_a - centre_a))
  let slope_b = mean((t_b - centre_b) * (v_b - mean(v_b))) / mean((t_b - centre_b) * (t_b - centre_b))
  let ratio   = slope_a / slope_b
  if ratio <= 1.01
    echo "settling: no exponential recovery after change $change"
    quit 1
  end
  let tau_gate = (centre_b - centre_a) / ln(ratio)

  * The gate recovers at a rate that scales with the momentary mirror gain,
  * while the period recovers exactly with the small-signal constant. Passes
  * of a period fit correct the gate figure to that constant. Ramps off the
  * fit by more than 5 %, then 1 %, are left out, because a stray reset pulls
  * the extrapolated settled period far more than its own share.
  let tau   = tau_gate
  let span  = period[first,last]
  let keep  = span * 0 + 1
  let limit = 0.05
  let pass  = 1
  while pass <= 3
    let weight  = exp(-(t_mid[first,last] - t_step) / tau)
    let share   = mean(keep)
    let w_mean  = mean(keep * weight) / share
    let p_mean  = mean(keep * span) / share
    let excess  = mean(keep * (weight - w_mean) * (span - p_mean)) / mean(keep * (weight - w_mean) * (weight - w_mean))
    let settled = p_mean - excess * w_mean
    let keep    = abs(span - settled - excess * weight) lt (limit * settled)
    let centre  = (centre_a + centre_b) / 2
    let deviation = settled / (settled + excess * exp(-(centre - t_step) / tau)) - 1
    let tau     = tau_gate * (1 + deviation)
    let limit   = 0.01
    let pass    = pass + 1
  end

  let weight  = exp(-(t_mid[first,last] - t_step) / tau)
  let share   = mean(keep)
  if share < 0.8
    echo "settling: only $&share of the ramps after change $change fit"
    quit 1
  end
  let w_mean  = mean(keep * weight) / share
  let p_mean  = mean(keep * span) / share
  let excess  = mean(keep * (weight - w_mean) * (span - p_mean)) / mean(keep * (weight - w_mean) * (weight - w_mean))
  let settled = p_mean - excess * w_mean
  let odd_out    = floor(count * (1 - share) + 0.5)
  let step_out   = 100 * (settled / (settled + excess) - 1)
  let tau_out    = 1000 * tau
  let clocks_out = settled / clock
  let ramps_out  = tau / settled
  if $change = 1
    echo "step_pct = $&step_out"
    echo "tau_ms = $&tau_out"
    echo "settled_clocks = $&clocks_out"
    echo "tau_ramps = $&ramps_out"
    echo "odd_ramps = $&odd_out"
  else
    echo "step_back_pct = $&step_out"
    echo "tau_back_ms = $&tau_out"
    echo "settled_back_clocks = $&clocks_out"
    echo "tau_back_ramps = $&ramps_out"
    echo "odd_back_ramps = $&odd_out"
  end
end
echo "split_pulses = $&split"
.endc
.end

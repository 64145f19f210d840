* noise: estimated rms conversion error at 16 pA over 32 ramps, from .noise
* ══════════════════════════════════════════════════════════════════════════
* noise.sp
* Conversion noise estimate at 16 pA
* ══════════════════════════════════════════════════════════════════════════
.param code = 0  test = 0  iph = 16p  itst = 0
.include $ROOT/alc_core.spice
.include $ROOT/benches/fixture.spice

* ─── Mirror output held for .noise ─────────────────────────────────────────
* rhold is opened for the slope transient and closed to 1 ohm for .noise,
* where hsense turns the output current into a voltage (1 V per A).
vhold    hold    0       0.25
rhold    hold    ramp    1e15
hsense   sense   0       vhold 1

* ─── Comparator at balance ─────────────────────────────────────────────────
* A second comparator with its own bias, so that it can sit at its trip
* point while the core comparator is held idle.
ibench2  ibias2  0       5n
cbench2  ibias2  0       1p
xbias2   vdd 0 ibias2 pbias2 vcas2 bias
vsweep   sweep   0       dc 0.5 ac 1
xstatic  vdd 0 sweep vref pbias2 static comparator
cw_pb2   pbias2  0       40f
cw_stat  static  0       10f

.ic v(ramp) = 0.25

.control
set num_threads=1

* ─── Ramp slope and period ─────────────────────────────────────────────────
tran 1u 200u
let v_begin = -1
let v_end = -1
meas tran v_begin find v(ramp) at=10u
meas tran v_end find v(ramp) at=190u
if v_end <= v_begin | v_begin <= 0
  echo "error: the ramp did not rise"
  quit 1
end
let slope = (v_end - v_begin) / 180u
let period = 0.5 / slope
set period = "$&period"
set slope = "$&slope"

* ─── Comparator trip point and gain ────────────────────────────────────────
* 0.1 mV steps, because every point solves the whole core again
alter rhold = 1
dc vsweep 0.498 0.502 0.1m
let half = v(vdd)[0] / 2
let v_trip = -1
meas dc v_trip when v(static)=half rise=1
if v_trip <= 0
  echo "error: no comparator trip point"
  quit 1
end
set v_trip = "$&v_trip"
alter vsweep = $v_trip
ac dec 5 1m 10m
let gain = mag(v(xstatic.second)[0])
if gain < 10
  echo "error: comparator gain too low to refer its noise"
  quit 1
end
set gain = "$&gain"

* ─── Mirror output noise ───────────────────────────────────────────────────
* vsweep is named as the input only because .noise needs one with an ac
* value. The input-referred spectrum is not used.
op
let i_out = abs(v(sense))
set i_out = "$&i_out"
noise v(sense) vsweep dec 20 1m 10meg
setplot noise1
let count = length(frequency)
let f_low = frequency[0, count - 2]
let f_high = frequency[1, count - 1]

* A reading is the mean over 32 ramps, about 32 periods of continuous
* charge. Its sinc^2 window is replaced by a single pole with the same
* noise bandwidth, which the log-spaced points can integrate. Wander
* slower than the 1 mHz start is left out.
let conversion = 32 * $period
let window = 1 / (1 + (3.14159265 * frequency * conversion)^2)
let density = onoise_spectrum^2 * window
let mirror_var = mean((density[0, count - 2] + density[1, count - 1]) / 2 * (f_high - f_low)) * (count - 1)
let mirror_rel = sqrt(mirror_var) / $i_out
set mirror_rel = "$&mirror_rel"

* ─── Comparator input noise as timing jitter ───────────────────────────────
* Output noise at second, referred to the input by the gain at 1 mHz, so the
* comparator's own response sets the band. Each ramp ends on one sample of
* it, and the 32 samples average as a comb, taken here by its envelope:
* the conversion window below 1/conversion and 1/32 above.
noise v(xstatic.second) vsweep dec 20 1m 10meg
setplot noise3
let count = length(frequency)
let f_low = frequency[0, count - 2]
let f_high = frequency[1, count - 1]
let conversion = 32 * $period
let window = 1 / (1 + (3.14159265 * frequency * conversion)^2)
let comb = window + (1 - window) / 32
let density = (onoise_spectrum / $gain)^2 * comb
let comparator_var = mean((density[0, count - 2] + density[1, count - 1]) / 2 * (f_high - f_low)) * (count - 1)
let comparator_rel = sqrt(comparator_var) / 0.5

* ─── Figures ───────────────────────────────────────────────────────────────
let mirror_pct = $mirror_rel * 100
let comparator_pct = comparator_rel * 100
let rms_error_pct = sqrt(mirror_pct^2 + comparator_pct^2)
let period_ms = $period * 1e3
echo "period_ms = $&period_ms"
echo "mirror_pct = $&mirror_pct"
echo "comparator_pct = $&comparator_pct"
echo "rms_error_pct = $&rms_error_pct"
.endc
.end

* reading: trim at 27 C and 1.8 V, then readings at the row's supply and temperature
* ══════════════════════════════════════════════════════════════════════════
* reading.sp
* Reading error after trim, ratios 128, 1 and 1/32
* ══════════════════════════════════════════════════════════════════════════
.param code = 0  test = 1  iph = 0  itst = 1n
.param tmax = 10u
.csparam tmax = {tmax}
.include $ROOT/alc_core.spice
.include $ROOT/benches/fixture.spice

* temperature probe, so that the row's temperature can be restored after the trim
btemp tprobe 0 v = temper
rtemp tprobe 0 1meg

* ramp preset 50 mV below threshold, so that a point costs about 1.1 ramps
.ic v(ramp) = 0.45
.save v(pulse) v(ramp) v(xcore.rst) @iphoto[current] @itester[current] v(supply) v(tprobe)

.control
set num_threads=1

* On the extracted array the operating points at k = 7 and 12 failed at
* 0 C and 1.98 V. A 1e15 ohm shunt on every node lets them solve at tt, and
* takes about 1 fA from in, under 0.01% of the 16 pA reading. At ff_hot with
* k = 7 they also need up to 500 Newton iterations a step (itl1, 100 by
* default) for the gmin stepping to complete. Stepping gmin in 20 fixed
* steps solved that point too, but failed on three mismatch samples at tt.
* reset restores the options, so both are set again after every reset.
* At ff, 0 C and 1.98 V the operating point still failed every gmin and
* source step and fell back to a transient one, which lost the ramp's
* preset, at k = 12 and, with every leaf cell extracted, at k = 7 and 2 nA.
* A gmin of 1e-14 S at k = 7 and 12 solves both. There the input and the
* ramp carry at least 2 nA, against 20 fA through such a conductance across
* a junction at 2 V, and the trim at the same code takes the same gmin.
option rshunt = 1e15
option itl1 = 500
set wr_singlescale
set wr_vecnames
option numdgt = 9

* Row conditions, kept as variables because destroy takes the vectors. A
* short transient reads them, because a bare op ignores the ramp's preset
* and the loop has no idle DC point with the mirror charging a free ramp.
tran 0.1u 1u
let row_vdd  = v(supply)[0]
let row_temp = v(tprobe)[0]
set row_vdd  = "$&row_vdd"
set row_temp = "$&row_temp"
destroy all

* trim in test mode at 27 C and 1.8 V, output mid-range at 3 nA
alterparam vdd = 1.8
alterparam test = 1
alterparam iph = 0
foreach k 0 7 12
  alterparam code = $k
  let trim = 3e-9 / 2^(7 - $k)
  alterparam itst = $&trim
  reset
  option rshunt = 1e15
  option itl1 = 500
  option temp = 27
  if $k >= 7
    option gmin = 1e-14
  end
  * Room for two pulses of 3 nA on 12.6 pF (MIM high at ss) after the
  * preset, with the few per cent of a mismatch sample's mirror and offset;
  * 2.4 ms cut the second pulse of two ss samples at k = 0.
  let stop = 1.5 * 10e-12 * 0.55 / 3e-9
  stop when v(pulse) > 0.9
  tran 1u $&stop 0 $&tmax
  delete all
  stop when v(pulse) < 0.9
  resume
  delete all
  stop when v(pulse) > 0.9
  resume
  delete all
  stop when v(pulse) < 0.9
  resume
  delete all
  let points = length(time)
  let tail = time[points - 1] + 10u
  stop when time > $&tail
  resume
  delete all
  wrdata trim_{$k}.txt v(pulse) v(ramp) v(xcore.rst) @iphoto[current] @itester[current]
  destroy all
end

* normal mode at both ends of each range
alterparam vdd = $row_vdd
alterparam test = 0
alterparam itst = 0
foreach k 0 7 12
  foreach end 2 4
    alterparam code = $k
    let photo = $end * 1e-9 / 2^(7 - $k)
    alterparam iph = $&photo
    reset
    option rshunt = 1e15
    option itl1 = 500
    option temp = $row_temp
    if $k >= 7
      option gmin = 1e-14
    end
    * Room for two pulses with 12.6 pF on the ramp at ss_cold (MIM high and
    * the drawn group straps at k = 0); 1.3 ramps of 10 pF cut the second.
    let stop = 1.5 * 10e-12 * 0.55 / ($end * 1e-9)
    stop when v(pulse) > 0.9
    tran 1u $&stop 0 $&tmax
    delete all
    stop when v(pulse) < 0.9
    resume
    delete all
    stop when v(pulse) > 0.9
    resume
    delete all
    stop when v(pulse) < 0.9
    resume
    delete all
    let points = length(time)
    let tail = time[points - 1] + 10u
    stop when time > $&tail
    resume
    delete all
    wrdata normal_{$k}_{$end}.txt v(pulse) v(ramp) v(xcore.rst) @iphoto[current] @itester[current]
    destroy all
  end
end

.endc
.end

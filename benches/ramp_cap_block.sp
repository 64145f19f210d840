* ramp_cap_block: capacitance at the ramp port of the ramp capacitor alone
* ══════════════════════════════════════════════════════════════════════════
* ramp_cap_block.sp
* Ramp capacitance of the drawn capacitor
* ══════════════════════════════════════════════════════════════════════════

* ramp driven at mid-ramp, bottom plate on vss
vramp  ramp  0  dc 0.25 ac 1
xcap   ramp  0  ramp_cap

.control
set num_threads=1
save i(vramp)
ac lin 1 10k 10k
let cap_pf = imag(i(vramp)) / (2 * pi * real(frequency)) * -1e12
if cap_pf <= 0
  echo "ramp_cap bench: no capacitance at the ramp port"
  quit 1
end
echo "cap_pf = $&cap_pf"
.endc
.end

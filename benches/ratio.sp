* ratio: mirror copy ratio at one range code, output at 0.25 V
* ══════════════════════════════════════════════════════════════════════════
* ratio.sp
* Mirror copy ratio at one range code
* ══════════════════════════════════════════════════════════════════════════
.param code  = 7
.param gain  = {pow(2, 7 - code)}
.param iin   = {3n / gain}
.include $ROOT/benches/mirror_fixture.spice

.control
set num_threads=1
save v(in) i(vout) v(gain_ref) v(iin_ref) v(xmirror.idd) v(xmirror.odd) v(vcas)
op
let iout    = i(vout)
let iout_na = iout * 1e9
let error   = 100 * ((iout / v(iin_ref)) / v(gain_ref) - 1)
if iout <= 0
  echo "ratio bench: no output current"
  quit 1
end

* Both unit drains sit one switch drop above vcas, so they match by design
echo "vin = $&v(in)"
echo "vcas = $&v(vcas)"
echo "drain_in = $&v(xmirror.idd)"
echo "drain_out = $&v(xmirror.odd)"
echo "iout_na = $&iout_na"
echo "error_pct = $&error"
.endc
.end

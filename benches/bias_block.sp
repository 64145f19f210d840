* bias_block: cascode level of the bias cell alone against its bias diode
* ══════════════════════════════════════════════════════════════════════════
* bias_block.sp
* Cascode level of the drawn bias cell
* ══════════════════════════════════════════════════════════════════════════

* ─── Sources ───────────────────────────────────────────────────────────────
vsupply  supply  0      {vdd}
rsupply  supply  vdd    2
csupply  vdd     0      100p
ibench   ibias   0      5n
cbench   ibias   0      1p

* ─── Bias cell ─────────────────────────────────────────────────────────────
xbias    vdd 0 ibias pbias vcas bias
cw_pbias pbias   0      40f

.save v(vdd) v(pbias) v(vcas) i(vsupply)

.control
set num_threads=1
op

let supply_na = -i(vsupply) * 1e9
let copy_na = (supply_na - 5) / 2
let offset_mv = (v(vcas) - v(pbias)) * 1e3
let below_vdd_v = v(vdd) - v(vcas)
if copy_na <= 0
  echo "error: no current in the cascode branch"
  quit 1
end
echo "offset_mv = $&offset_mv"
echo "pbias_v = $&v(pbias)"
echo "vcas_v = $&v(vcas)"
echo "below_vdd_v = $&below_vdd_v"
echo "copy_na = $&copy_na"
.endc
.end

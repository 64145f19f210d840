* comparator_block: delay of the comparator alone on the slowest ramp
* ══════════════════════════════════════════════════════════════════════════
* comparator_block.sp
* Comparator delay at the slowest ramp
* ══════════════════════════════════════════════════════════════════════════

* ─── Supply and reference ──────────────────────────────────────────────────
vsupply  supply  0       {vdd}
rsupply  supply  vdd     2
csupply  vdd     0       100p
vrefsrc  refsrc  0       0.5
rref     refsrc  vref    10k
cref     vref    0       10p

* ─── Bias ──────────────────────────────────────────────────────────────────
* The core's bias diode and gate filter on 5 nA, drawn here from the kit's
* devices since the bias block is not part of this configuration
ibench   ibias   0       5n
xdiode   ibias   ibias   vdd vdd sky130_fd_pr__pfet_01v8 l=8 w=2 nf=1
+ ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
xfilter  vdd     pbias   vdd vdd sky130_fd_pr__pfet_01v8 l=5 w=5 nf=1
+ ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 mult=1 m=1
rjoin    ibias   pbias   10
cw_pbias pbias   0       40f

* ─── Ramp ──────────────────────────────────────────────────────────────────
* 2 nA into 10 pF is 0.2 mV/us, the slowest ramp. It starts 20 mV below
* vref; a start 50 mV below gave the schematic the same delay within 0.1 ns
iramp    0       ramp    2n
cramp    ramp    0       10p
cw_ramp  ramp    0       200f
.ic v(ramp) = 0.48

* ─── Comparator ────────────────────────────────────────────────────────────
* the one-shot's set input and the trip wire as its load
xcompare vdd 0 ramp vref pbias trip comparator
cw_trip  trip    0       15f

.save v(ramp) v(vref) v(vdd) v(trip)

.control
set num_threads=1

tran 20n 130u 0 50n

let half = v(vdd)[0] / 2
let t_cross = -1
let t_trip = -1
let trip_before = 1
meas tran t_cross when v(ramp)=v(vref) rise=1
if t_cross <= 0
  echo "error: the ramp never reached vref"
  quit 1
end

* trip must sit low on the approach, or its first rise is no decision
let t_before = t_cross - 10u
meas tran trip_before max v(trip) from=0 to=t_before
if trip_before >= half
  echo "error: trip was not low before the crossing"
  quit 1
end
meas tran t_trip when v(trip)=half rise=1 from=t_before
if t_trip <= 0
  echo "error: trip did not rise"
  quit 1
end

let delay_us = (t_trip - t_cross) * 1e6
echo "delay_us = $&delay_us"
.endc
.end

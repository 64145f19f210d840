v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {══════════════════════════════════
bias.sch
Bench bias diode and cascode gate level
══════════════════════════════════} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=ibias}
C {devices/iopin.sym} -200 -70 0 0 {name=p4 lab=pbias}
C {devices/iopin.sym} -200 -40 0 0 {name=p5 lab=vcas}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MDIODE L=8 W=2 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {unit source, W 2 L 8} 50 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MFILTER L=5 W=5 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {gate capacitor on pbias} 310 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 600 0 0 0 {name=RJOIN W=1 L=1 model=res_generic_m1 mult=1}
C {devices/lab_pin.sym} 600 -30 0 1 {name=l9 sig_type=std_logic lab=ibias}
C {devices/lab_pin.sym} 600 30 0 1 {name=l10 sig_type=std_logic lab=pbias}
T {metal strap joining ibias and pbias} 620 -10 0 0 0.2 0.2 {}
T {cascode gate level: a copy of the bias diode at 2 nA
in a branch of its own, so that select edges dump
their line charge on vcas and not on pbias} 0 120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MCOPY L=20 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l102 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 330 0 0 {name=l103 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 300 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 450 0 0 {name=MNDIODE L=8 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l105 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} -20 450 0 0 {name=l106 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 20 480 0 0 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 450 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 450 0 0 {name=MNSINK L=8 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 420 0 0 {name=l109 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 180 450 0 0 {name=l110 sig_type=std_logic lab=nbias}
C {devices/lab_pin.sym} 220 480 0 0 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 450 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 300 0 0 {name=MVCAS L=20 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 270 0 0 {name=l113 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 180 300 0 0 {name=l114 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 220 330 0 0 {name=l115 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 220 300 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MVDECAP L=20 W=20 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l117 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 380 300 0 0 {name=l118 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 420 330 0 0 {name=l119 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 300 0 0 {name=l120 sig_type=std_logic lab=vdd}
T {about 2 nA, W 1 L 20} 50 335 0 0 0.2 0.2 {}
T {same size as MCOPY, so vcas sits at pbias} 250 335 0 0 0.2 0.2 {}
T {gate capacitor on vcas, 400 um2} 450 335 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {══════════════════════════════════
bias.sch
PMOS diode for the 5 nA bench bias
══════════════════════════════════} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=ibias}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=pbias}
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

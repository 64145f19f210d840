v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {══════════════════════════════════
reset_switch.sch
NMOS ramp reset with leakage balance
══════════════════════════════════} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=ramp}
C {devices/iopin.sym} -200 -70 0 0 {name=p4 lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MRESET L=1 W=2 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vss}
T {discharge in about 0.1 us} 50 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MBALANCE L=0.5 W=1.0 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 30 0 1 {name=l5 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l7 sig_type=std_logic lab=ramp}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
T {always off, its p+ leakage offsets the n+ drain} 310 35 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {══════════════════════════════════
comparator.sch
Two-stage PMOS-input comparator
══════════════════════════════════} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=inp}
C {devices/iopin.sym} -200 -70 0 0 {name=p4 lab=inn}
C {devices/iopin.sym} -200 -40 0 0 {name=p5 lab=pbias}
C {devices/iopin.sym} -200 -10 0 0 {name=p6 lab=out}
T {tail and input pair} -40 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MTAIL[3:0] L=8 W=2 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
T {four bias units, 20 nA} 50 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MINP L=2 W=4 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=inp}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=tail}
T {well on tail for headroom} 310 35 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=MINN L=2 W=4 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=inn}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=tail}
T {first stage load} -40 100 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MLEFT[3:0] L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l13 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 20 190 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l16 sig_type=std_logic lab=vss}
T {four-unit diode} 50 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=MMIRROR[2:0] L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 1 {name=l17 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 240 160 0 0 {name=l18 sig_type=std_logic lab=left}
C {devices/lab_pin.sym} 280 190 0 1 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 160 0 1 {name=l20 sig_type=std_logic lab=vss}
T {three units mirrored} 310 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 160 0 0 {name=MLOAD L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 130 0 1 {name=l21 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 500 160 0 0 {name=l22 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 540 190 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 160 0 1 {name=l24 sig_type=std_logic lab=vss}
T {one diode unit, gain near 3} 570 195 0 0 0.2 0.2 {}
T {second stage} -40 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MSOURCE[1:0] L=8 W=2 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l25 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l26 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 350 0 1 {name=l27 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 20 320 0 1 {name=l28 sig_type=std_logic lab=vdd}
T {two bias units, 10 nA} 50 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MGAIN[3:0] L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 1 {name=l29 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 240 320 0 0 {name=l30 sig_type=std_logic lab=first}
C {devices/lab_pin.sym} 280 350 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 320 0 1 {name=l32 sig_type=std_logic lab=vss}
T {four load units} 310 355 0 0 0.2 0.2 {}
T {level sense} -40 420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MSENSEP[1:0] L=8 W=2 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l34 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 510 0 1 {name=l35 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 480 0 1 {name=l36 sig_type=std_logic lab=vdd}
T {two bias units, 10 nA} 50 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MSENSEN[1:0] L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l37 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 240 480 0 0 {name=l38 sig_type=std_logic lab=second}
C {devices/lab_pin.sym} 280 510 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 480 0 1 {name=l40 sig_type=std_logic lab=vss}
T {Load units at twice the current density of MLOAD. Sense then reaches
half supply with second within a few mV of first, where one bias unit let
second fall 68 mV below it, and it rises faster. A plain inverter here let
the offset move with the corner.} 310 515 0 0 0.2 0.2 {}
T {output buffer} -40 600 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MBUFP L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 630 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 660 0 0 {name=l42 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 20 690 0 1 {name=l43 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 20 660 0 1 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 660 0 0 {name=MBUFN L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 630 0 1 {name=l45 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 240 660 0 0 {name=l46 sig_type=std_logic lab=sense}
C {devices/lab_pin.sym} 280 690 0 1 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 660 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 660 0 0 {name=MOUTP L=0.15 W=0.84 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 630 0 1 {name=l49 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 660 0 0 {name=l50 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 540 690 0 1 {name=l51 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 540 660 0 1 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 660 0 0 {name=MOUTN L=0.15 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 630 0 1 {name=l53 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 760 660 0 0 {name=l54 sig_type=std_logic lab=buffer}
C {devices/lab_pin.sym} 800 690 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 660 0 1 {name=l56 sig_type=std_logic lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {══════════════════════════════════
one_shot.sch
Current-starved one-shot with re-fire
══════════════════════════════════} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -200 -100 0 0 {name=p3 lab=trig}
C {devices/iopin.sym} -200 -70 0 0 {name=p4 lab=pbias}
C {devices/iopin.sym} -200 -40 0 0 {name=p5 lab=rst}
C {devices/iopin.sym} -200 -10 0 0 {name=p6 lab=pulse}
T {set-reset latch} -40 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPSETA L=0.5 W=0.84 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 sig_type=std_logic lab=armed_stack}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 260 0 0 0 {name=MPSETB L=0.5 W=0.84 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 -30 0 1 {name=l5 sig_type=std_logic lab=armed_stack}
C {devices/lab_pin.sym} 240 0 0 0 {name=l6 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 280 30 0 1 {name=l7 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 280 0 0 1 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MNSETA L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 1 {name=l9 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 500 0 0 0 {name=l10 sig_type=std_logic lab=trig}
C {devices/lab_pin.sym} 540 30 0 1 {name=l11 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 0 0 1 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 780 0 0 0 {name=MNSETB L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 760 0 0 0 {name=l14 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 800 30 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 0 0 1 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1040 0 0 0 {name=MPRESETA L=0.5 W=0.84 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -30 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 0 0 0 {name=l18 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1060 30 0 1 {name=l19 sig_type=std_logic lab=fire_stack}
C {devices/lab_pin.sym} 1060 0 0 1 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=MPRESETB L=0.5 W=0.84 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l21 sig_type=std_logic lab=fire_stack}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l22 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l23 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=MNRESETA L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 1 {name=l25 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} -20 160 0 0 {name=l26 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 20 190 0 1 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 160 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 260 160 0 0 {name=MNRESETB L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 130 0 1 {name=l29 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 240 160 0 0 {name=l30 sig_type=std_logic lab=armed}
C {devices/lab_pin.sym} 280 190 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 160 0 1 {name=l32 sig_type=std_logic lab=vss}
T {pulse width delay} -40 260 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 320 0 0 {name=MPFIRE L=0.5 W=0.84 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 290 0 1 {name=l33 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 320 0 0 {name=l34 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 20 350 0 1 {name=l35 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 20 320 0 1 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 320 0 0 {name=MNFIRE L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 290 0 1 {name=l37 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 240 320 0 0 {name=l38 sig_type=std_logic lab=fire}
C {devices/lab_pin.sym} 280 350 0 1 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 320 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 320 0 0 {name=MSTARVEWIDTH[1:0] L=8 W=2 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 290 0 1 {name=l41 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 320 0 0 {name=l42 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 540 350 0 1 {name=l43 sig_type=std_logic lab=width_ramp_source}
C {devices/lab_pin.sym} 540 320 0 1 {name=l44 sig_type=std_logic lab=vdd}
T {two bias units, 10 nA} 570 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 780 320 0 0 {name=MPWIDTH L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 290 0 1 {name=l45 sig_type=std_logic lab=width_ramp_source}
C {devices/lab_pin.sym} 760 320 0 0 {name=l46 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 800 350 0 1 {name=l47 sig_type=std_logic lab=width_ramp}
C {devices/lab_pin.sym} 800 320 0 1 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1040 320 0 0 {name=MNWIDTH L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 1 {name=l49 sig_type=std_logic lab=width_ramp}
C {devices/lab_pin.sym} 1020 320 0 0 {name=l50 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 1060 350 0 1 {name=l51 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1060 320 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 320 0 0 {name=CWIDTH model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 290 0 0 {name=l53 sig_type=std_logic lab=width_ramp}
C {devices/lab_pin.sym} 1300 350 0 0 {name=l54 sig_type=std_logic lab=vss}
T {timing capacitor} 1350 355 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPWIDTHDET L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 450 0 1 {name=l55 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 480 0 0 {name=l56 sig_type=std_logic lab=width_ramp}
C {devices/lab_pin.sym} 20 510 0 1 {name=l57 sig_type=std_logic lab=width_n}
C {devices/lab_pin.sym} 20 480 0 1 {name=l58 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 480 0 0 {name=MNWIDTHDET L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 450 0 1 {name=l59 sig_type=std_logic lab=width_n}
C {devices/lab_pin.sym} 240 480 0 0 {name=l60 sig_type=std_logic lab=width_ramp}
C {devices/lab_pin.sym} 280 510 0 1 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 480 0 1 {name=l62 sig_type=std_logic lab=vss}
T {long to limit crowbar current} 310 515 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 480 0 0 {name=MPWIDTHBUF L=0.5 W=0.84 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 450 0 1 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 480 0 0 {name=l64 sig_type=std_logic lab=width_n}
C {devices/lab_pin.sym} 540 510 0 1 {name=l65 sig_type=std_logic lab=width_end}
C {devices/lab_pin.sym} 540 480 0 1 {name=l66 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 480 0 0 {name=MNWIDTHBUF L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 450 0 1 {name=l67 sig_type=std_logic lab=width_end}
C {devices/lab_pin.sym} 760 480 0 0 {name=l68 sig_type=std_logic lab=width_n}
C {devices/lab_pin.sym} 800 510 0 1 {name=l69 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 480 0 1 {name=l70 sig_type=std_logic lab=vss}
T {low interval delay} -40 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 640 0 0 {name=MSTARVEGAP L=8 W=2 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l71 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 640 0 0 {name=l72 sig_type=std_logic lab=pbias}
C {devices/lab_pin.sym} 20 670 0 1 {name=l73 sig_type=std_logic lab=gap_ramp_source}
C {devices/lab_pin.sym} 20 640 0 1 {name=l74 sig_type=std_logic lab=vdd}
T {one bias unit, 5 nA} 50 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 260 640 0 0 {name=MPGAP L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 610 0 1 {name=l75 sig_type=std_logic lab=gap_ramp_source}
C {devices/lab_pin.sym} 240 640 0 0 {name=l76 sig_type=std_logic lab=width_end}
C {devices/lab_pin.sym} 280 670 0 1 {name=l77 sig_type=std_logic lab=gap_ramp}
C {devices/lab_pin.sym} 280 640 0 1 {name=l78 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 520 640 0 0 {name=MNGAP L=0.5 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 610 0 1 {name=l79 sig_type=std_logic lab=gap_ramp}
C {devices/lab_pin.sym} 500 640 0 0 {name=l80 sig_type=std_logic lab=width_end}
C {devices/lab_pin.sym} 540 670 0 1 {name=l81 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 540 640 0 1 {name=l82 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 780 640 0 0 {name=CGAP model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 780 610 0 0 {name=l83 sig_type=std_logic lab=gap_ramp}
C {devices/lab_pin.sym} 780 670 0 0 {name=l84 sig_type=std_logic lab=vss}
T {timing capacitor} 830 675 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 640 0 0 {name=MPGAPDET L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 610 0 1 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 640 0 0 {name=l86 sig_type=std_logic lab=gap_ramp}
C {devices/lab_pin.sym} 1060 670 0 1 {name=l87 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1060 640 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 640 0 0 {name=MNGAPDET L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 610 0 1 {name=l89 sig_type=std_logic lab=done}
C {devices/lab_pin.sym} 1280 640 0 0 {name=l90 sig_type=std_logic lab=gap_ramp}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l91 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1320 640 0 1 {name=l92 sig_type=std_logic lab=vss}
T {long to limit crowbar current} 1350 675 0 0 0.2 0.2 {}
T {output drivers} -40 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPRST L=0.15 W=1.0 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 770 0 1 {name=l93 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 800 0 0 {name=l94 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 20 830 0 1 {name=l95 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 20 800 0 1 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 260 800 0 0 {name=MNRST L=0.15 W=0.5 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 280 770 0 1 {name=l97 sig_type=std_logic lab=rst}
C {devices/lab_pin.sym} 240 800 0 0 {name=l98 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 280 830 0 1 {name=l99 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 280 800 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 520 800 0 0 {name=MPPULSE L=0.15 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 770 0 1 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 500 800 0 0 {name=l102 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 540 830 0 1 {name=l103 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 540 800 0 1 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 780 800 0 0 {name=MNPULSE L=0.15 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0
model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 800 770 0 1 {name=l105 sig_type=std_logic lab=pulse}
C {devices/lab_pin.sym} 760 800 0 0 {name=l106 sig_type=std_logic lab=fire_n}
C {devices/lab_pin.sym} 800 830 0 1 {name=l107 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 800 800 0 1 {name=l108 sig_type=std_logic lab=vss}

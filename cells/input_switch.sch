v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {══════════════════════════════════════
input_switch.sch
Photodiode and test-pin selection
══════════════════════════════════════} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -470 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=pd}
C {devices/iopin.sym} -400 -410 0 0 {name=p3 lab=itest}
C {devices/iopin.sym} -400 -380 0 0 {name=p4 lab=in}
C {devices/iopin.sym} -400 -350 0 0 {name=p5 lab=tm}
C {devices/iopin.sym} -400 -320 0 0 {name=p6 lab=tm_n}
T {photodiode to in, normal mode. The p gates on in, pd and mid\nare 0.52 wide to match the n+ leakage of the 0.42 n gates} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MPDP L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 -100 0 0 {name=MPDN L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 -130 0 0 {name=l5 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 130 -100 0 0 {name=l6 sig_type=std_logic lab=tm_n}
C {devices/lab_pin.sym} 170 -70 0 0 {name=l7 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 170 -100 0 0 {name=l8 sig_type=std_logic lab=vss}
T {test pin to in, two gates in series} 400 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MTIP L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -130 0 0 {name=l9 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l10 sig_type=std_logic lab=tm_n}
C {devices/lab_pin.sym} 420 -70 0 0 {name=l11 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 420 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 -100 0 0 {name=MTIN L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 -130 0 0 {name=l13 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 530 -100 0 0 {name=l14 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 570 -70 0 0 {name=l15 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 570 -100 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MTOP L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l17 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 380 100 0 0 {name=l18 sig_type=std_logic lab=tm_n}
C {devices/lab_pin.sym} 420 130 0 0 {name=l19 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 420 100 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=MTON L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 70 0 0 {name=l21 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 530 100 0 0 {name=l22 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 570 130 0 0 {name=l23 sig_type=std_logic lab=itest}
C {devices/lab_pin.sym} 570 100 0 0 {name=l24 sig_type=std_logic lab=vss}
T {mid held on the replica unit in normal mode, so that\nthe off gate into the grounded test pin draws its\nleakage from the replica and not from in} 800 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -100 0 0 {name=MHOLDP L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -130 0 0 {name=l25 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l26 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 820 -70 0 0 {name=l27 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 820 -100 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 -100 0 0 {name=MHOLDN L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 -130 0 0 {name=l29 sig_type=std_logic lab=mid}
C {devices/lab_pin.sym} 930 -100 0 0 {name=l30 sig_type=std_logic lab=tm_n}
C {devices/lab_pin.sym} 970 -70 0 0 {name=l31 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 970 -100 0 0 {name=l32 sig_type=std_logic lab=vss}
T {pd parked on a replica unit in test mode} 1200 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MPARKP L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l33 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l34 sig_type=std_logic lab=tm_n}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l35 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 -100 0 0 {name=MPARKN L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 -130 0 0 {name=l37 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1330 -100 0 0 {name=l38 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 1370 -70 0 0 {name=l39 sig_type=std_logic lab=pd}
C {devices/lab_pin.sym} 1370 -100 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=MRT L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -130 0 0 {name=l41 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l42 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1620 -70 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 -100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 50 0 0 {name=MRB L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l45 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1580 50 0 0 {name=l46 sig_type=std_logic lab=park}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l47 sig_type=std_logic lab=rmid}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l48 sig_type=std_logic lab=vdd}
T {same 8/20 stacked pair as a mirror unit} 1700 -100 0 0 0.25 0.25 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {══════════════════════════════════════
mirror_array.sch
Leakage-blocked unit-cell PMOS mirror
══════════════════════════════════════} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -470 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=in}
C {devices/iopin.sym} -400 -410 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -400 -380 0 0 {name=p4 lab=seli[4:0]}
C {devices/iopin.sym} -400 -350 0 0 {name=p5 lab=seli_n[4:0]}
C {devices/iopin.sym} -400 -320 0 0 {name=p6 lab=selo[6:0]}
C {devices/iopin.sym} -400 -290 0 0 {name=p7 lab=selo_n[6:0]}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=vcas}
C {devices/iopin.sym} -400 -230 0 0 {name=p9 lab=casi[4:0]}
C {devices/iopin.sym} -400 -200 0 0 {name=p10 lab=caso[6:0]}
T {Unit: two stacked 8/20 pfets, 320 um2 of gate
for 1.5% ratio sigma at k = 7} -400 -200 0 0 0.25 0.25 {}
T {Unit switch 1/1 pfet, gate at vcas when selected, so that
it cascodes input and output units alike: both drains sit
at vcas plus one switch drop, which tracks vdd} -400 -140 0 0 0.25 0.25 {}
T {Group gates are 4 long with 0.42 n gates. The input p gates are
0.52 wide, so that at ff and 70 C their p+ junction feeds in as much
as the n+ junction draws. Equal widths left 6 fA a gate} -400 -80 0 0 0.25 0.25 {}
T {Output group p gates are 0.6 wide. At 0.42 each off gate drew
1.7 pA of GIDL into out at ss and 1.98 V} -400 -20 0 0 0.25 0.25 {}
T {input side, diode connected through its own switches} 0 -260 0 0 0.3 0.3 {}
T {always on} -60 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MIDT L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=imd}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 150 0 0 {name=MIDB L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 sig_type=std_logic lab=idd}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 sig_type=std_logic lab=imd}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MIDS L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l9 sig_type=std_logic lab=igd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l10 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 330 0 0 {name=l11 sig_type=std_logic lab=idd}
C {devices/lab_pin.sym} 20 300 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MIDP L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l13 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} -20 450 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 480 0 0 {name=l15 sig_type=std_logic lab=igd}
C {devices/lab_pin.sym} 20 450 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 450 0 0 {name=MIDN L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 420 0 0 {name=l17 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 130 450 0 0 {name=l18 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 480 0 0 {name=l19 sig_type=std_logic lab=igd}
C {devices/lab_pin.sym} 170 450 0 0 {name=l20 sig_type=std_logic lab=vss}
T {group 0, 1 units} 340 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MI0T L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -30 0 0 {name=l21 sig_type=std_logic lab=im0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l22 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 150 0 0 {name=MI0B L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 120 0 0 {name=l25 sig_type=std_logic lab=id0}
C {devices/lab_pin.sym} 380 150 0 0 {name=l26 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 180 0 0 {name=l27 sig_type=std_logic lab=im0}
C {devices/lab_pin.sym} 420 150 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MI0S L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l29 sig_type=std_logic lab=ig0}
C {devices/lab_pin.sym} 380 300 0 0 {name=l30 sig_type=std_logic lab=casi[0]}
C {devices/lab_pin.sym} 420 330 0 0 {name=l31 sig_type=std_logic lab=id0}
C {devices/lab_pin.sym} 420 300 0 0 {name=l32 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 450 0 0 {name=MI0P L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 0 {name=l33 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 380 450 0 0 {name=l34 sig_type=std_logic lab=seli_n[0]}
C {devices/lab_pin.sym} 420 480 0 0 {name=l35 sig_type=std_logic lab=ig0}
C {devices/lab_pin.sym} 420 450 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 450 0 0 {name=MI0N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 420 0 0 {name=l37 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 530 450 0 0 {name=l38 sig_type=std_logic lab=seli[0]}
C {devices/lab_pin.sym} 570 480 0 0 {name=l39 sig_type=std_logic lab=ig0}
C {devices/lab_pin.sym} 570 450 0 0 {name=l40 sig_type=std_logic lab=vss}
T {group 1, 2 units} 740 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=MI1T[1:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 -30 0 0 {name=l41 sig_type=std_logic lab=im1[1:0]}
C {devices/lab_pin.sym} 780 0 0 0 {name=l42 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 30 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 0 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 150 0 0 {name=MI1B[1:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 120 0 0 {name=l45 sig_type=std_logic lab=id1[1:0]}
C {devices/lab_pin.sym} 780 150 0 0 {name=l46 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 180 0 0 {name=l47 sig_type=std_logic lab=im1[1:0]}
C {devices/lab_pin.sym} 820 150 0 0 {name=l48 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=MI1S[1:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 270 0 0 {name=l49 sig_type=std_logic lab=ig1}
C {devices/lab_pin.sym} 780 300 0 0 {name=l50 sig_type=std_logic lab=casi[1]}
C {devices/lab_pin.sym} 820 330 0 0 {name=l51 sig_type=std_logic lab=id1[1:0]}
C {devices/lab_pin.sym} 820 300 0 0 {name=l52 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 450 0 0 {name=MI1P L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 420 0 0 {name=l53 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 780 450 0 0 {name=l54 sig_type=std_logic lab=seli_n[1]}
C {devices/lab_pin.sym} 820 480 0 0 {name=l55 sig_type=std_logic lab=ig1}
C {devices/lab_pin.sym} 820 450 0 0 {name=l56 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 450 0 0 {name=MI1N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 420 0 0 {name=l57 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 930 450 0 0 {name=l58 sig_type=std_logic lab=seli[1]}
C {devices/lab_pin.sym} 970 480 0 0 {name=l59 sig_type=std_logic lab=ig1}
C {devices/lab_pin.sym} 970 450 0 0 {name=l60 sig_type=std_logic lab=vss}
T {group 2, 4 units} 1140 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=MI2T[3:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -30 0 0 {name=l61 sig_type=std_logic lab=im2[3:0]}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l62 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1220 30 0 0 {name=l63 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 0 0 0 {name=l64 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 150 0 0 {name=MI2B[3:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 120 0 0 {name=l65 sig_type=std_logic lab=id2[3:0]}
C {devices/lab_pin.sym} 1180 150 0 0 {name=l66 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1220 180 0 0 {name=l67 sig_type=std_logic lab=im2[3:0]}
C {devices/lab_pin.sym} 1220 150 0 0 {name=l68 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=MI2S[3:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 270 0 0 {name=l69 sig_type=std_logic lab=ig2}
C {devices/lab_pin.sym} 1180 300 0 0 {name=l70 sig_type=std_logic lab=casi[2]}
C {devices/lab_pin.sym} 1220 330 0 0 {name=l71 sig_type=std_logic lab=id2[3:0]}
C {devices/lab_pin.sym} 1220 300 0 0 {name=l72 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 450 0 0 {name=MI2P L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 420 0 0 {name=l73 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1180 450 0 0 {name=l74 sig_type=std_logic lab=seli_n[2]}
C {devices/lab_pin.sym} 1220 480 0 0 {name=l75 sig_type=std_logic lab=ig2}
C {devices/lab_pin.sym} 1220 450 0 0 {name=l76 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 450 0 0 {name=MI2N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 420 0 0 {name=l77 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1330 450 0 0 {name=l78 sig_type=std_logic lab=seli[2]}
C {devices/lab_pin.sym} 1370 480 0 0 {name=l79 sig_type=std_logic lab=ig2}
C {devices/lab_pin.sym} 1370 450 0 0 {name=l80 sig_type=std_logic lab=vss}
T {group 3, 8 units} 1540 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=MI3T[7:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l81 sig_type=std_logic lab=im3[7:0]}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l82 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l84 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MI3B[7:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 120 0 0 {name=l85 sig_type=std_logic lab=id3[7:0]}
C {devices/lab_pin.sym} 1580 150 0 0 {name=l86 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1620 180 0 0 {name=l87 sig_type=std_logic lab=im3[7:0]}
C {devices/lab_pin.sym} 1620 150 0 0 {name=l88 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=MI3S[7:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l89 sig_type=std_logic lab=ig3}
C {devices/lab_pin.sym} 1580 300 0 0 {name=l90 sig_type=std_logic lab=casi[3]}
C {devices/lab_pin.sym} 1620 330 0 0 {name=l91 sig_type=std_logic lab=id3[7:0]}
C {devices/lab_pin.sym} 1620 300 0 0 {name=l92 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 450 0 0 {name=MI3P L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 0 {name=l93 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l94 sig_type=std_logic lab=seli_n[3]}
C {devices/lab_pin.sym} 1620 480 0 0 {name=l95 sig_type=std_logic lab=ig3}
C {devices/lab_pin.sym} 1620 450 0 0 {name=l96 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 450 0 0 {name=MI3N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 420 0 0 {name=l97 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1730 450 0 0 {name=l98 sig_type=std_logic lab=seli[3]}
C {devices/lab_pin.sym} 1770 480 0 0 {name=l99 sig_type=std_logic lab=ig3}
C {devices/lab_pin.sym} 1770 450 0 0 {name=l100 sig_type=std_logic lab=vss}
T {group 4, 16 units} 1940 -120 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MI4T[15:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -30 0 0 {name=l101 sig_type=std_logic lab=im4[15:0]}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l102 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2020 30 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 0 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 150 0 0 {name=MI4B[15:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 120 0 0 {name=l105 sig_type=std_logic lab=id4[15:0]}
C {devices/lab_pin.sym} 1980 150 0 0 {name=l106 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2020 180 0 0 {name=l107 sig_type=std_logic lab=im4[15:0]}
C {devices/lab_pin.sym} 2020 150 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MI4S[15:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 270 0 0 {name=l109 sig_type=std_logic lab=ig4}
C {devices/lab_pin.sym} 1980 300 0 0 {name=l110 sig_type=std_logic lab=casi[4]}
C {devices/lab_pin.sym} 2020 330 0 0 {name=l111 sig_type=std_logic lab=id4[15:0]}
C {devices/lab_pin.sym} 2020 300 0 0 {name=l112 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 450 0 0 {name=MI4P L=4 W=0.52 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 420 0 0 {name=l113 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1980 450 0 0 {name=l114 sig_type=std_logic lab=seli_n[4]}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l115 sig_type=std_logic lab=ig4}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 450 0 0 {name=MI4N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 420 0 0 {name=l117 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2130 450 0 0 {name=l118 sig_type=std_logic lab=seli[4]}
C {devices/lab_pin.sym} 2170 480 0 0 {name=l119 sig_type=std_logic lab=ig4}
C {devices/lab_pin.sym} 2170 450 0 0 {name=l120 sig_type=std_logic lab=vss}
T {output side} 0 640 0 0 0.3 0.3 {}
T {always on} -60 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MODT L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 0 {name=l121 sig_type=std_logic lab=omd}
C {devices/lab_pin.sym} -20 900 0 0 {name=l122 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 930 0 0 {name=l123 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 900 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1050 0 0 {name=MODB L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1020 0 0 {name=l125 sig_type=std_logic lab=odd}
C {devices/lab_pin.sym} -20 1050 0 0 {name=l126 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 20 1080 0 0 {name=l127 sig_type=std_logic lab=omd}
C {devices/lab_pin.sym} 20 1050 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MODS L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1170 0 0 {name=l129 sig_type=std_logic lab=ogd}
C {devices/lab_pin.sym} -20 1200 0 0 {name=l130 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 1230 0 0 {name=l131 sig_type=std_logic lab=odd}
C {devices/lab_pin.sym} 20 1200 0 0 {name=l132 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1350 0 0 {name=MODP L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1320 0 0 {name=l133 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} -20 1350 0 0 {name=l134 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 1380 0 0 {name=l135 sig_type=std_logic lab=ogd}
C {devices/lab_pin.sym} 20 1350 0 0 {name=l136 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 150 1350 0 0 {name=MODN L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 170 1320 0 0 {name=l137 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 130 1350 0 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 170 1380 0 0 {name=l139 sig_type=std_logic lab=ogd}
C {devices/lab_pin.sym} 170 1350 0 0 {name=l140 sig_type=std_logic lab=vss}
T {group 0, 1 units} 340 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MO0T L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 870 0 0 {name=l141 sig_type=std_logic lab=om0}
C {devices/lab_pin.sym} 380 900 0 0 {name=l142 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 930 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 420 900 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1050 0 0 {name=MO0B L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1020 0 0 {name=l145 sig_type=std_logic lab=od0}
C {devices/lab_pin.sym} 380 1050 0 0 {name=l146 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 420 1080 0 0 {name=l147 sig_type=std_logic lab=om0}
C {devices/lab_pin.sym} 420 1050 0 0 {name=l148 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MO0S L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 0 {name=l149 sig_type=std_logic lab=og0}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l150 sig_type=std_logic lab=caso[0]}
C {devices/lab_pin.sym} 420 1230 0 0 {name=l151 sig_type=std_logic lab=od0}
C {devices/lab_pin.sym} 420 1200 0 0 {name=l152 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 400 1350 0 0 {name=MO0P L=4 W=0.6 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1320 0 0 {name=l153 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 380 1350 0 0 {name=l154 sig_type=std_logic lab=selo_n[0]}
C {devices/lab_pin.sym} 420 1380 0 0 {name=l155 sig_type=std_logic lab=og0}
C {devices/lab_pin.sym} 420 1350 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 550 1350 0 0 {name=MO0N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 570 1320 0 0 {name=l157 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 530 1350 0 0 {name=l158 sig_type=std_logic lab=selo[0]}
C {devices/lab_pin.sym} 570 1380 0 0 {name=l159 sig_type=std_logic lab=og0}
C {devices/lab_pin.sym} 570 1350 0 0 {name=l160 sig_type=std_logic lab=vss}
T {group 1, 2 units} 740 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=MO1T[1:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 870 0 0 {name=l161 sig_type=std_logic lab=om1[1:0]}
C {devices/lab_pin.sym} 780 900 0 0 {name=l162 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 930 0 0 {name=l163 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 820 900 0 0 {name=l164 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1050 0 0 {name=MO1B[1:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1020 0 0 {name=l165 sig_type=std_logic lab=od1[1:0]}
C {devices/lab_pin.sym} 780 1050 0 0 {name=l166 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 820 1080 0 0 {name=l167 sig_type=std_logic lab=om1[1:0]}
C {devices/lab_pin.sym} 820 1050 0 0 {name=l168 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=MO1S[1:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1170 0 0 {name=l169 sig_type=std_logic lab=og1}
C {devices/lab_pin.sym} 780 1200 0 0 {name=l170 sig_type=std_logic lab=caso[1]}
C {devices/lab_pin.sym} 820 1230 0 0 {name=l171 sig_type=std_logic lab=od1[1:0]}
C {devices/lab_pin.sym} 820 1200 0 0 {name=l172 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 800 1350 0 0 {name=MO1P L=4 W=0.6 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1320 0 0 {name=l173 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 780 1350 0 0 {name=l174 sig_type=std_logic lab=selo_n[1]}
C {devices/lab_pin.sym} 820 1380 0 0 {name=l175 sig_type=std_logic lab=og1}
C {devices/lab_pin.sym} 820 1350 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 950 1350 0 0 {name=MO1N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 970 1320 0 0 {name=l177 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 930 1350 0 0 {name=l178 sig_type=std_logic lab=selo[1]}
C {devices/lab_pin.sym} 970 1380 0 0 {name=l179 sig_type=std_logic lab=og1}
C {devices/lab_pin.sym} 970 1350 0 0 {name=l180 sig_type=std_logic lab=vss}
T {group 2, 4 units} 1140 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MO2T[3:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 870 0 0 {name=l181 sig_type=std_logic lab=om2[3:0]}
C {devices/lab_pin.sym} 1180 900 0 0 {name=l182 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1220 930 0 0 {name=l183 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 900 0 0 {name=l184 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1050 0 0 {name=MO2B[3:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1020 0 0 {name=l185 sig_type=std_logic lab=od2[3:0]}
C {devices/lab_pin.sym} 1180 1050 0 0 {name=l186 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1220 1080 0 0 {name=l187 sig_type=std_logic lab=om2[3:0]}
C {devices/lab_pin.sym} 1220 1050 0 0 {name=l188 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MO2S[3:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1170 0 0 {name=l189 sig_type=std_logic lab=og2}
C {devices/lab_pin.sym} 1180 1200 0 0 {name=l190 sig_type=std_logic lab=caso[2]}
C {devices/lab_pin.sym} 1220 1230 0 0 {name=l191 sig_type=std_logic lab=od2[3:0]}
C {devices/lab_pin.sym} 1220 1200 0 0 {name=l192 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1350 0 0 {name=MO2P L=4 W=0.6 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 1320 0 0 {name=l193 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1180 1350 0 0 {name=l194 sig_type=std_logic lab=selo_n[2]}
C {devices/lab_pin.sym} 1220 1380 0 0 {name=l195 sig_type=std_logic lab=og2}
C {devices/lab_pin.sym} 1220 1350 0 0 {name=l196 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1350 1350 0 0 {name=MO2N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1370 1320 0 0 {name=l197 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1330 1350 0 0 {name=l198 sig_type=std_logic lab=selo[2]}
C {devices/lab_pin.sym} 1370 1380 0 0 {name=l199 sig_type=std_logic lab=og2}
C {devices/lab_pin.sym} 1370 1350 0 0 {name=l200 sig_type=std_logic lab=vss}
T {group 3, 8 units} 1540 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=MO3T[7:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l201 sig_type=std_logic lab=om3[7:0]}
C {devices/lab_pin.sym} 1580 900 0 0 {name=l202 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1620 930 0 0 {name=l203 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1620 900 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1050 0 0 {name=MO3B[7:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1020 0 0 {name=l205 sig_type=std_logic lab=od3[7:0]}
C {devices/lab_pin.sym} 1580 1050 0 0 {name=l206 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 1620 1080 0 0 {name=l207 sig_type=std_logic lab=om3[7:0]}
C {devices/lab_pin.sym} 1620 1050 0 0 {name=l208 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=MO3S[7:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 0 {name=l209 sig_type=std_logic lab=og3}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l210 sig_type=std_logic lab=caso[3]}
C {devices/lab_pin.sym} 1620 1230 0 0 {name=l211 sig_type=std_logic lab=od3[7:0]}
C {devices/lab_pin.sym} 1620 1200 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1350 0 0 {name=MO3P L=4 W=0.6 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1320 0 0 {name=l213 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1580 1350 0 0 {name=l214 sig_type=std_logic lab=selo_n[3]}
C {devices/lab_pin.sym} 1620 1380 0 0 {name=l215 sig_type=std_logic lab=og3}
C {devices/lab_pin.sym} 1620 1350 0 0 {name=l216 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1350 0 0 {name=MO3N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1770 1320 0 0 {name=l217 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1730 1350 0 0 {name=l218 sig_type=std_logic lab=selo[3]}
C {devices/lab_pin.sym} 1770 1380 0 0 {name=l219 sig_type=std_logic lab=og3}
C {devices/lab_pin.sym} 1770 1350 0 0 {name=l220 sig_type=std_logic lab=vss}
T {group 4, 16 units} 1940 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MO4T[15:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 870 0 0 {name=l221 sig_type=std_logic lab=om4[15:0]}
C {devices/lab_pin.sym} 1980 900 0 0 {name=l222 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2020 930 0 0 {name=l223 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2020 900 0 0 {name=l224 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1050 0 0 {name=MO4B[15:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1020 0 0 {name=l225 sig_type=std_logic lab=od4[15:0]}
C {devices/lab_pin.sym} 1980 1050 0 0 {name=l226 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2020 1080 0 0 {name=l227 sig_type=std_logic lab=om4[15:0]}
C {devices/lab_pin.sym} 2020 1050 0 0 {name=l228 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=MO4S[15:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1170 0 0 {name=l229 sig_type=std_logic lab=og4}
C {devices/lab_pin.sym} 1980 1200 0 0 {name=l230 sig_type=std_logic lab=caso[4]}
C {devices/lab_pin.sym} 2020 1230 0 0 {name=l231 sig_type=std_logic lab=od4[15:0]}
C {devices/lab_pin.sym} 2020 1200 0 0 {name=l232 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1350 0 0 {name=MO4P L=4 W=0.6 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 1320 0 0 {name=l233 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 1980 1350 0 0 {name=l234 sig_type=std_logic lab=selo_n[4]}
C {devices/lab_pin.sym} 2020 1380 0 0 {name=l235 sig_type=std_logic lab=og4}
C {devices/lab_pin.sym} 2020 1350 0 0 {name=l236 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2150 1350 0 0 {name=MO4N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2170 1320 0 0 {name=l237 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2130 1350 0 0 {name=l238 sig_type=std_logic lab=selo[4]}
C {devices/lab_pin.sym} 2170 1380 0 0 {name=l239 sig_type=std_logic lab=og4}
C {devices/lab_pin.sym} 2170 1350 0 0 {name=l240 sig_type=std_logic lab=vss}
T {group 5, 32 units} 2340 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 900 0 0 {name=MO5T[31:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 870 0 0 {name=l241 sig_type=std_logic lab=om5[31:0]}
C {devices/lab_pin.sym} 2380 900 0 0 {name=l242 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2420 930 0 0 {name=l243 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2420 900 0 0 {name=l244 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1050 0 0 {name=MO5B[31:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1020 0 0 {name=l245 sig_type=std_logic lab=od5[31:0]}
C {devices/lab_pin.sym} 2380 1050 0 0 {name=l246 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2420 1080 0 0 {name=l247 sig_type=std_logic lab=om5[31:0]}
C {devices/lab_pin.sym} 2420 1050 0 0 {name=l248 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1200 0 0 {name=MO5S[31:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1170 0 0 {name=l249 sig_type=std_logic lab=og5}
C {devices/lab_pin.sym} 2380 1200 0 0 {name=l250 sig_type=std_logic lab=caso[5]}
C {devices/lab_pin.sym} 2420 1230 0 0 {name=l251 sig_type=std_logic lab=od5[31:0]}
C {devices/lab_pin.sym} 2420 1200 0 0 {name=l252 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1350 0 0 {name=MO5P L=4 W=0.6 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 1320 0 0 {name=l253 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2380 1350 0 0 {name=l254 sig_type=std_logic lab=selo_n[5]}
C {devices/lab_pin.sym} 2420 1380 0 0 {name=l255 sig_type=std_logic lab=og5}
C {devices/lab_pin.sym} 2420 1350 0 0 {name=l256 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 1350 0 0 {name=MO5N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2570 1320 0 0 {name=l257 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2530 1350 0 0 {name=l258 sig_type=std_logic lab=selo[5]}
C {devices/lab_pin.sym} 2570 1380 0 0 {name=l259 sig_type=std_logic lab=og5}
C {devices/lab_pin.sym} 2570 1350 0 0 {name=l260 sig_type=std_logic lab=vss}
T {group 6, 64 units} 2740 780 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MO6T[63:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 870 0 0 {name=l261 sig_type=std_logic lab=om6[63:0]}
C {devices/lab_pin.sym} 2780 900 0 0 {name=l262 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2820 930 0 0 {name=l263 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2820 900 0 0 {name=l264 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1050 0 0 {name=MO6B[63:0] L=20 W=8 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1020 0 0 {name=l265 sig_type=std_logic lab=od6[63:0]}
C {devices/lab_pin.sym} 2780 1050 0 0 {name=l266 sig_type=std_logic lab=in}
C {devices/lab_pin.sym} 2820 1080 0 0 {name=l267 sig_type=std_logic lab=om6[63:0]}
C {devices/lab_pin.sym} 2820 1050 0 0 {name=l268 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1200 0 0 {name=MO6S[63:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1170 0 0 {name=l269 sig_type=std_logic lab=og6}
C {devices/lab_pin.sym} 2780 1200 0 0 {name=l270 sig_type=std_logic lab=caso[6]}
C {devices/lab_pin.sym} 2820 1230 0 0 {name=l271 sig_type=std_logic lab=od6[63:0]}
C {devices/lab_pin.sym} 2820 1200 0 0 {name=l272 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2800 1350 0 0 {name=MO6P L=4 W=0.6 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 1320 0 0 {name=l273 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2780 1350 0 0 {name=l274 sig_type=std_logic lab=selo_n[6]}
C {devices/lab_pin.sym} 2820 1380 0 0 {name=l275 sig_type=std_logic lab=og6}
C {devices/lab_pin.sym} 2820 1350 0 0 {name=l276 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2950 1350 0 0 {name=MO6N L=4 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2970 1320 0 0 {name=l277 sig_type=std_logic lab=out}
C {devices/lab_pin.sym} 2930 1350 0 0 {name=l278 sig_type=std_logic lab=selo[6]}
C {devices/lab_pin.sym} 2970 1380 0 0 {name=l279 sig_type=std_logic lab=og6}
C {devices/lab_pin.sym} 2970 1350 0 0 {name=l280 sig_type=std_logic lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {══════════════════════════════════════
select_driver.sch
Select and test-mode gate drivers
══════════════════════════════════════} -400 -700 0 0 0.4 0.4 {}
C {devices/iopin.sym} -400 -500 0 0 {name=p0 lab=vdd}
C {devices/iopin.sym} -400 -470 0 0 {name=p1 lab=vss}
C {devices/iopin.sym} -400 -440 0 0 {name=p2 lab=seli[4:0]}
C {devices/iopin.sym} -400 -410 0 0 {name=p3 lab=selo[6:0]}
C {devices/iopin.sym} -400 -380 0 0 {name=p4 lab=tm}
C {devices/iopin.sym} -400 -350 0 0 {name=p5 lab=seli_out[4:0]}
C {devices/iopin.sym} -400 -320 0 0 {name=p6 lab=seli_out_n[4:0]}
C {devices/iopin.sym} -400 -290 0 0 {name=p7 lab=selo_out[6:0]}
C {devices/iopin.sym} -400 -260 0 0 {name=p8 lab=selo_out_n[6:0]}
C {devices/iopin.sym} -400 -230 0 0 {name=p9 lab=tm_out}
C {devices/iopin.sym} -400 -200 0 0 {name=p10 lab=tm_out_n}
C {devices/iopin.sym} -400 -170 0 0 {name=p11 lab=vcas}
C {devices/iopin.sym} -400 -140 0 0 {name=p12 lab=casi_out[4:0]}
C {devices/iopin.sym} -400 -110 0 0 {name=p13 lab=caso_out[6:0]}
T {two inverters a signal, long L for low leakage} 0 -250 0 0 0.25 0.25 {}
T {seli} 0 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -100 0 0 {name=MSELI1P[4:0] L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -130 0 0 {name=l1 sig_type=std_logic lab=seli_out_n[4:0]}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l2 sig_type=std_logic lab=seli[4:0]}
C {devices/lab_pin.sym} 20 -70 0 0 {name=l3 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 20 -100 0 0 {name=l4 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 50 0 0 {name=MSELI1N[4:0] L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 20 0 0 {name=l5 sig_type=std_logic lab=seli_out_n[4:0]}
C {devices/lab_pin.sym} -20 50 0 0 {name=l6 sig_type=std_logic lab=seli[4:0]}
C {devices/lab_pin.sym} 20 80 0 0 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 50 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=MSELI2P[4:0] L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 -130 0 0 {name=l9 sig_type=std_logic lab=seli_out[4:0]}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l10 sig_type=std_logic lab=seli_out_n[4:0]}
C {devices/lab_pin.sym} 220 -70 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 220 -100 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 50 0 0 {name=MSELI2N[4:0] L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 20 0 0 {name=l13 sig_type=std_logic lab=seli_out[4:0]}
C {devices/lab_pin.sym} 180 50 0 0 {name=l14 sig_type=std_logic lab=seli_out_n[4:0]}
C {devices/lab_pin.sym} 220 80 0 0 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 50 0 0 {name=l16 sig_type=std_logic lab=vss}
T {selo} 500 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -100 0 0 {name=MSELO1P[6:0] L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 -130 0 0 {name=l17 sig_type=std_logic lab=selo_out_n[6:0]}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l18 sig_type=std_logic lab=selo[6:0]}
C {devices/lab_pin.sym} 520 -70 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 520 -100 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 50 0 0 {name=MSELO1N[6:0] L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 20 0 0 {name=l21 sig_type=std_logic lab=selo_out_n[6:0]}
C {devices/lab_pin.sym} 480 50 0 0 {name=l22 sig_type=std_logic lab=selo[6:0]}
C {devices/lab_pin.sym} 520 80 0 0 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 50 0 0 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MSELO2P[6:0] L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 -130 0 0 {name=l25 sig_type=std_logic lab=selo_out[6:0]}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l26 sig_type=std_logic lab=selo_out_n[6:0]}
C {devices/lab_pin.sym} 720 -70 0 0 {name=l27 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 50 0 0 {name=MSELO2N[6:0] L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 20 0 0 {name=l29 sig_type=std_logic lab=selo_out[6:0]}
C {devices/lab_pin.sym} 680 50 0 0 {name=l30 sig_type=std_logic lab=selo_out_n[6:0]}
C {devices/lab_pin.sym} 720 80 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 50 0 0 {name=l32 sig_type=std_logic lab=vss}
T {tm} 1000 -200 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -100 0 0 {name=MTM1P L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 -130 0 0 {name=l33 sig_type=std_logic lab=tm_out_n}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l34 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 1020 -70 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1020 -100 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 50 0 0 {name=MTM1N L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l37 sig_type=std_logic lab=tm_out_n}
C {devices/lab_pin.sym} 980 50 0 0 {name=l38 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 1020 80 0 0 {name=l39 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l40 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -100 0 0 {name=MTM2P L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 -130 0 0 {name=l41 sig_type=std_logic lab=tm_out}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l42 sig_type=std_logic lab=tm_out_n}
C {devices/lab_pin.sym} 1220 -70 0 0 {name=l43 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1220 -100 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 50 0 0 {name=MTM2N L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l45 sig_type=std_logic lab=tm_out}
C {devices/lab_pin.sym} 1180 50 0 0 {name=l46 sig_type=std_logic lab=tm_out_n}
C {devices/lab_pin.sym} 1220 80 0 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l48 sig_type=std_logic lab=vss}
T {cascode gate lines: vcas when selected, vdd when not} 0 250 0 0 0.25 0.25 {}
T {The n device works with its source at vcas, about 0.9 V,
so it is 1 um wide to settle a 64-unit line within 2 us} 0 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 450 0 0 {name=MCASIP[4:0] L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 420 0 0 {name=l201 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -20 450 0 0 {name=l202 sig_type=std_logic lab=seli_out[4:0]}
C {devices/lab_pin.sym} 20 480 0 0 {name=l203 sig_type=std_logic lab=casi_out[4:0]}
C {devices/lab_pin.sym} 20 450 0 0 {name=l204 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MCASIN[4:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 0 {name=l205 sig_type=std_logic lab=casi_out[4:0]}
C {devices/lab_pin.sym} -20 600 0 0 {name=l206 sig_type=std_logic lab=seli_out[4:0]}
C {devices/lab_pin.sym} 20 630 0 0 {name=l207 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 20 600 0 0 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 450 0 0 {name=MCASOP[6:0] L=2 W=0.42 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 420 0 0 {name=l209 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 480 450 0 0 {name=l210 sig_type=std_logic lab=selo_out[6:0]}
C {devices/lab_pin.sym} 520 480 0 0 {name=l211 sig_type=std_logic lab=caso_out[6:0]}
C {devices/lab_pin.sym} 520 450 0 0 {name=l212 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MCASON[6:0] L=1 W=1 nf=1 mult=1
ad="'W*0.29'" pd="'2*(W+0.29)'" as="'W*0.29'" ps="'2*(W+0.29)'"
nrd="'0.29/W'" nrs="'0.29/W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 520 570 0 0 {name=l213 sig_type=std_logic lab=caso_out[6:0]}
C {devices/lab_pin.sym} 480 600 0 0 {name=l214 sig_type=std_logic lab=selo_out[6:0]}
C {devices/lab_pin.sym} 520 630 0 0 {name=l215 sig_type=std_logic lab=vcas}
C {devices/lab_pin.sym} 520 600 0 0 {name=l216 sig_type=std_logic lab=vss}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {══════════════════════════════════
ramp_cap.sch
10 pF MIM ramp capacitor
══════════════════════════════════} -40 -260 0 0 0.4 0.4 {}
C {devices/iopin.sym} -200 -160 0 0 {name=p1 lab=top}
C {devices/iopin.sym} -200 -130 0 0 {name=p2 lab=bot}
T {eight 24.45 um squares, 1.27 pF each as drawn} -40 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CRAMP[7:0] model=cap_mim_m3_1 W=24.45 L=24.45 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 -30 0 0 {name=l1 sig_type=std_logic lab=top}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 sig_type=std_logic lab=bot}
T {square units, 10.15 pF in all} 50 35 0 0 0.2 0.2 {}

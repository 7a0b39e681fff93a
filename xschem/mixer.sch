v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vss}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=o1}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=o2}
C {ipin.sym} -400 -280 0 0 {name=p4 lab=lop}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=lon}
C {iopin.sym} -400 -200 0 0 {name=p6 lab=inp}
C {iopin.sym} -400 -160 0 0 {name=p7 lab=inn}
C {ipin.sym} -400 -120 0 0 {name=p8 lab=disable}
T {PORTS} -420 -460 0 0 0.3 0.3 {}
T {DC BLOCKING} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -300 0 0 {name=C1 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -330 0 1 {name=l1 lab=o1}
C {lab_pin.sym} 0 -270 0 1 {name=l2 lab=a1}
T {Cdc 5 pF a side, three 28.7 um units: keeps DC out of the switches} -60 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -300 0 0 {name=C2 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -330 0 1 {name=l3 lab=o1}
C {lab_pin.sym} 400 -270 0 1 {name=l4 lab=a1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -300 0 0 {name=C3 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -330 0 1 {name=l5 lab=o1}
C {lab_pin.sym} 800 -270 0 1 {name=l6 lab=a1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -50 0 0 {name=C4 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -80 0 1 {name=l7 lab=o2}
C {lab_pin.sym} 0 -20 0 1 {name=l8 lab=a2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -50 0 0 {name=C5 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -80 0 1 {name=l9 lab=o2}
C {lab_pin.sym} 400 -20 0 1 {name=l10 lab=a2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 -50 0 0 {name=C6 model=cap_mim_m3_1 W=28.7 L=28.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -80 0 1 {name=l11 lab=o2}
C {lab_pin.sym} 800 -20 0 1 {name=l12 lab=a2}
T {SWITCH QUAD} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l13 lab=a1}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=inp}
C {lab_pin.sym} 20 300 0 1 {name=l15 lab=vss}
C {lab_pin.sym} -20 300 0 0 {name=l16 lab=lop}
T {100 um: 13 ohm at ss_cold 1.62 V, source at 0.37 V; 0.1 to 0.2 pF a gate on the 50 ohm LO} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 1 {name=l17 lab=a1}
C {lab_pin.sym} 420 330 0 1 {name=l18 lab=inn}
C {lab_pin.sym} 420 300 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 380 300 0 0 {name=l20 lab=lon}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M3 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l21 lab=a2}
C {lab_pin.sym} 820 330 0 1 {name=l22 lab=inp}
C {lab_pin.sym} 820 300 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l24 lab=lon}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M4 L=0.15 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 1 {name=l25 lab=a2}
C {lab_pin.sym} 1220 330 0 1 {name=l26 lab=inn}
C {lab_pin.sym} 1220 300 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l28 lab=lop}
T {POWER-DOWN CLAMPS} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l29 lab=a1}
C {lab_pin.sym} 20 630 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l31 lab=vss}
C {lab_pin.sym} -20 600 0 0 {name=l32 lab=disable}
T {switch side of Cdc to ground while disabled; small, leakage only} -60 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 570 0 1 {name=l33 lab=a2}
C {lab_pin.sym} 420 630 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 420 600 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 380 600 0 0 {name=l36 lab=disable}

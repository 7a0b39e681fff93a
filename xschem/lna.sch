v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rfin}
C {opin.sym} -400 120 0 0 {name=p4 lab=o1}
C {opin.sym} -400 160 0 0 {name=p5 lab=o2}
C {iopin.sym} -400 200 0 0 {name=p6 lab=ibcg}
C {iopin.sym} -400 240 0 0 {name=p7 lab=idac}
C {ipin.sym} -400 280 0 0 {name=p8 lab=enable}
C {ipin.sym} -400 320 0 0 {name=p9 lab=disable}
T {COMMON GATE} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C2 model=cap_mim_m3_1 W=30 L=30 MF=20 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=s}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=rfin}
T {Cin 36 pF, 4.4 ohm at 1 GHz: S11 at ff_cold; bottom plate on rfin, the low side} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 0 0 0 {name=M1 L=0.15 W=48 nf=16 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -30 0 1 {name=l3 lab=o1}
C {lab_pin.sym} 230 0 0 0 {name=l4 lab=ibcg}
C {lab_pin.sym} 270 30 0 1 {name=l5 lab=s}
C {lab_pin.sym} 270 0 0 1 {name=l6 lab=s}
T {16 fingers of M5 at 80 uA each; body on s in its own p-well: no gmb1, and Vb1 0.06 V lower at ss} 310 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=R2 W=5.73 L=4.13 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l7 lab=s}
C {lab_pin.sym} 500 30 0 1 {name=l8 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l9 lab=vss}
T {sink 330 ohm, F - 1 near Rs / R2} 540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 0 0 0 {name=M3 L=0.15 W=24 nf=12 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 730 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 770 30 0 1 {name=l12 lab=o1}
C {lab_pin.sym} 770 0 0 1 {name=l13 lab=vdd}
T {triode load, Idsat 1.6 x DC at ss_cold; 2 um fingers as drawn} 810 -20 0 0 0.2 0.2 {}
T {VB1 REPLICA} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l14 lab=ibcg}
C {lab_pin.sym} -20 300 0 0 {name=l15 lab=ibcg}
C {lab_pin.sym} 20 330 0 1 {name=l16 lab=rep1}
C {lab_pin.sym} 20 300 0 1 {name=l17 lab=rep1}
T {1/16 of M1, one finger, body on rep1 as M1's on s} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 300 0 0 {name=R3 W=1.41 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 270 0 1 {name=l18 lab=rep1}
C {lab_pin.sym} 250 330 0 1 {name=l19 lab=vss}
C {lab_pin.sym} 230 300 0 0 {name=l20 lab=vss}
T {4.9 kohm, 16 x sink with the heads} 290 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 300 0 0 {name=C3 model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 500 270 0 1 {name=l21 lab=ibcg}
C {lab_pin.sym} 500 330 0 1 {name=l22 lab=vss}
T {Vb1 decoupling 1.8 pF} 540 280 0 0 0.2 0.2 {}
T {COMMON SOURCE} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C1 model=cap_mim_m3_1 W=30 L=30 MF=6 spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l23 lab=s}
C {lab_pin.sym} 0 630 0 1 {name=l24 lab=g2}
T {10.9 pF, over 20 x Cgg2} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 250 600 0 0 {name=R1 W=1.41 L=5.0 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 250 570 0 1 {name=l25 lab=g2}
C {lab_pin.sym} 250 630 0 1 {name=l26 lab=vb2}
C {lab_pin.sym} 230 600 0 0 {name=l27 lab=vss}
T {1.4 kohm, R1 C1 16 ns} 290 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M2 L=0.15 W=600 nf=120 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l28 lab=o2}
C {lab_pin.sym} 480 600 0 0 {name=l29 lab=g2}
C {lab_pin.sym} 520 630 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l31 lab=vss}
T {gm2 near 75 mS at 5 mA; with the drawn core, 700 um loses S11 at ff_cold} 560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=M4 L=0.15 W=60 nf=30 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 570 0 1 {name=l32 lab=vdd}
C {lab_pin.sym} 730 600 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 770 630 0 1 {name=l34 lab=o2}
C {lab_pin.sym} 770 600 0 1 {name=l35 lab=vdd}
T {triode load, 60 um; 2 um fingers as drawn} 810 580 0 0 0.2 0.2 {}
T {CS REPLICA} 0 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=M6 L=0.15 W=30 nf=6 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 1 {name=l36 lab=idac}
C {lab_pin.sym} -20 900 0 0 {name=l37 lab=vb2}
C {lab_pin.sym} 20 930 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 20 900 0 1 {name=l39 lab=vss}
T {1/20 of M2, drain held at o2} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 900 0 0 {name=M7 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 870 0 1 {name=l40 lab=idac}
C {lab_pin.sym} 230 900 0 0 {name=l41 lab=z}
C {lab_pin.sym} 270 930 0 1 {name=l42 lab=vb2}
C {lab_pin.sym} 270 900 0 1 {name=l43 lab=vdd}
T {level shift back up, holds idac near o2} 310 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M8 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 870 0 1 {name=l44 lab=vb2}
C {lab_pin.sym} 480 900 0 0 {name=l45 lab=vb2}
C {lab_pin.sym} 520 930 0 1 {name=l46 lab=vss}
C {lab_pin.sym} 520 900 0 1 {name=l47 lab=vss}
T {diode, 7% of I_dac, closes the replica loop} 560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M10 L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l48 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 20 1230 0 1 {name=l50 lab=y}
C {lab_pin.sym} 20 1200 0 1 {name=l51 lab=vdd}
T {3 um, one finger of M4, y follows o2} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1200 0 0 {name=M9 L=0.15 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 1170 0 1 {name=l52 lab=y}
C {lab_pin.sym} 230 1200 0 0 {name=l53 lab=z}
C {lab_pin.sym} 270 1230 0 1 {name=l54 lab=z}
C {lab_pin.sym} 270 1200 0 1 {name=l55 lab=vdd}
T {level shift down, sized so idac sits at o2 at tt} 310 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=M11 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1170 0 1 {name=l56 lab=z}
C {lab_pin.sym} 480 1200 0 0 {name=l57 lab=ibcg}
C {lab_pin.sym} 520 1230 0 1 {name=l58 lab=rep2}
C {lab_pin.sym} 520 1200 0 1 {name=l59 lab=rep2}
T {copy of M5 with its body on rep2, 80 uA from ibcg} 560 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 750 1200 0 0 {name=R4 W=1.41 L=20.1 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 750 1170 0 1 {name=l60 lab=rep2}
C {lab_pin.sym} 750 1230 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 730 1200 0 0 {name=l62 lab=vss}
T {copy of R3} 790 1180 0 0 0.2 0.2 {}
T {The level shift runs from ibcg, not from vb2, so the replica loop has no off state.} -20 1330 0 0 0.2 0.2 {}
T {POWER-DOWN CLAMPS} 0 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 1 {name=l63 lab=ibcg}
C {lab_pin.sym} -20 1500 0 0 {name=l64 lab=disable}
C {lab_pin.sym} 20 1530 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l66 lab=vss}
T {M1 gate to ground} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 250 1500 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 1470 0 1 {name=l67 lab=g2}
C {lab_pin.sym} 230 1500 0 0 {name=l68 lab=disable}
C {lab_pin.sym} 270 1530 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 270 1500 0 1 {name=l70 lab=vss}
T {M2 gate to ground} 310 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1470 0 1 {name=l71 lab=vb2}
C {lab_pin.sym} 480 1500 0 0 {name=l72 lab=disable}
C {lab_pin.sym} 520 1530 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 520 1500 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 750 1500 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 1470 0 1 {name=l75 lab=idac}
C {lab_pin.sym} 730 1500 0 0 {name=l76 lab=disable}
C {lab_pin.sym} 770 1530 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 770 1500 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1470 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 980 1500 0 0 {name=l80 lab=enable}
C {lab_pin.sym} 1020 1530 0 1 {name=l81 lab=z}
C {lab_pin.sym} 1020 1500 0 1 {name=l82 lab=vdd}
T {M7, M9 off} 1060 1480 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -600 -320 0 0 {name=p3 lab=inp}
C {ipin.sym} -600 -280 0 0 {name=p4 lab=inn}
C {opin.sym} -600 -240 0 0 {name=p5 lab=outp}
C {opin.sym} -600 -200 0 0 {name=p6 lab=outn}
C {ipin.sym} -600 -160 0 0 {name=p7 lab=vcm}
C {iopin.sym} -600 -120 0 0 {name=p8 lab=ibias}
C {opin.sym} -600 -80 0 0 {name=p9 lab=cm_drive}
C {ipin.sym} -600 -40 0 0 {name=p10 lab=cm_control}
C {ipin.sym} -600 0 0 0 {name=p11 lab=enable}
C {ipin.sym} -600 40 0 0 {name=p12 lab=disable}
T {PORTS} -620 -460 0 0 0.3 0.3 {}
T {BIAS AND FIRST STAGE} 0 -160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=ibias}
T {diode, 50 uA from ibias: the PMOS unit} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=160 nf=32 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=ibias}
T {tail, 8 units, 400 uA} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.2 W=480 nf=96 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=x1}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=inp}
T {pair, weak inversion; L 0.2: gm/gds 30, L 0.15 gives 8} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.2 W=480 nf=96 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=x2}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.2 W=24 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=x1}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=vcm}
T {anti-latch, 1/20 of the pair: feeds x if the inputs rise} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.2 W=24 nf=5 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=x2}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1980 0 0 0 {name=l24 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M7 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=vss}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=mid}
T {load, 30 uA, gate on the x midpoint: low CM impedance at x} 2340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M8 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=x2}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l32 lab=mid}
C {sky130_fd_pr/nfet_01v8.sym} 3200 0 0 0 {name=M9 L=0.5 W=17 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 -30 0 1 {name=l33 lab=x1}
C {lab_pin.sym} 3220 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 3220 0 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 3180 0 0 0 {name=l36 lab=cm_control}
T {load, 170 uA under CMFB: 3.4 x M19} 3140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3600 0 0 0 {name=M10 L=0.5 W=17 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 -30 0 1 {name=l37 lab=x2}
C {lab_pin.sym} 3620 30 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 3620 0 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l40 lab=cm_control}
C {sky130_fd_pr/res_high_po.sym} 4000 0 0 0 {name=R1 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -30 0 1 {name=l41 lab=x1}
C {lab_pin.sym} 4000 30 0 1 {name=l42 lab=mid}
C {lab_pin.sym} 3980 0 0 0 {name=l43 lab=vss}
T {midpoint, 44 kohm: light DM load} 3940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 0 0 0 {name=R2 W=0.35 L=43 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -30 0 1 {name=l44 lab=x2}
C {lab_pin.sym} 4400 30 0 1 {name=l45 lab=mid}
C {lab_pin.sym} 4380 0 0 0 {name=l46 lab=vss}
T {SECOND STAGE} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M11 L=0.25 W=75 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 20 330 0 1 {name=l48 lab=outp}
C {lab_pin.sym} 20 300 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l50 lab=ibias}
T {source, 750 uA; L 0.25 keeps ibias light} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M12 L=0.25 W=75 nf=15 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 420 330 0 1 {name=l52 lab=outn}
C {lab_pin.sym} 420 300 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l54 lab=ibias}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M13 L=0.15 W=150 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l55 lab=outp}
C {lab_pin.sym} 820 330 0 1 {name=l56 lab=vss}
C {lab_pin.sym} 820 300 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l58 lab=x1}
T {driver, gm2 near 12 mS into 3 pF} 740 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M14 L=0.15 W=150 nf=30 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 1 {name=l59 lab=outn}
C {lab_pin.sym} 1220 330 0 1 {name=l60 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l62 lab=x2}
T {COMPENSATION} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R3 W=5.73 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l63 lab=x1}
C {lab_pin.sym} 0 630 0 1 {name=l64 lab=z1}
C {lab_pin.sym} -20 600 0 0 {name=l65 lab=vss}
T {Rz 640 ohm: zero near p2} -60 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R4 W=5.73 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l66 lab=x2}
C {lab_pin.sym} 400 630 0 1 {name=l67 lab=z2}
C {lab_pin.sym} 380 600 0 0 {name=l68 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C1 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l69 lab=z1}
C {lab_pin.sym} 800 630 0 1 {name=l70 lab=outp}
T {Cc 1.2 pF: crossover near 80 MHz, room for the Cf series resistor} 740 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C2 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l71 lab=z2}
C {lab_pin.sym} 1200 630 0 1 {name=l72 lab=outn}
T {COMMON-MODE FEEDBACK} 0 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 0 930 0 1 {name=l74 lab=sense}
C {lab_pin.sym} -20 900 0 0 {name=l75 lab=vss}
T {sense, 50 kohm: no load on Rf} -60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 1 {name=l76 lab=outn}
C {lab_pin.sym} 400 930 0 1 {name=l77 lab=sense}
C {lab_pin.sym} 380 900 0 0 {name=l78 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l79 lab=outp}
C {lab_pin.sym} 800 930 0 1 {name=l80 lab=sense}
T {bypass 0.1 pF: sense pole out of the loop} 740 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l81 lab=outn}
C {lab_pin.sym} 1200 930 0 1 {name=l82 lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M15 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l84 lab=s1}
C {lab_pin.sym} 20 1200 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l86 lab=ibias}
T {tails, one unit each} -60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M16 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1170 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l88 lab=s2}
C {lab_pin.sym} 420 1200 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l90 lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M17 L=0.15 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1170 0 1 {name=l91 lab=s1}
C {lab_pin.sym} 820 1230 0 1 {name=l92 lab=cm_drive}
C {lab_pin.sym} 820 1200 0 1 {name=l93 lab=s1}
C {lab_pin.sym} 780 1200 0 0 {name=l94 lab=sense}
T {pair; L 0.15 for headroom at ss_cold} 740 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M18 L=0.15 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1170 0 1 {name=l95 lab=s2}
C {lab_pin.sym} 1220 1230 0 1 {name=l96 lab=cmref}
C {lab_pin.sym} 1220 1200 0 1 {name=l97 lab=s2}
C {lab_pin.sym} 1180 1200 0 0 {name=l98 lab=vcm}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R7 W=0.69 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l99 lab=s1}
C {lab_pin.sym} 1600 1230 0 1 {name=l100 lab=s2}
C {lab_pin.sym} 1580 1200 0 0 {name=l101 lab=vss}
T {degeneration 2.4 kohm: CM crossover 125 to 190 MHz} 1540 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M19 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1170 0 1 {name=l102 lab=cm_drive}
C {lab_pin.sym} 2020 1230 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l104 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l105 lab=cm_drive}
T {diode, 50 uA} 1940 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M20 L=0.5 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1170 0 1 {name=l106 lab=cmref}
C {lab_pin.sym} 2420 1230 0 1 {name=l107 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l108 lab=vss}
C {lab_pin.sym} 2380 1200 0 0 {name=l109 lab=cmref}
T {balancing diode} 2340 1270 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 1 {name=l110 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l111 lab=ibias}
C {lab_pin.sym} 20 1500 0 1 {name=l112 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l113 lab=enable}
T {PMOS gates to vdd} -60 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1470 0 1 {name=l114 lab=cm_drive}
C {lab_pin.sym} 420 1530 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 380 1500 0 0 {name=l117 lab=disable}
T {NMOS gates and outputs to vss} 340 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1470 0 1 {name=l118 lab=cm_control}
C {lab_pin.sym} 820 1530 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l120 lab=vss}
C {lab_pin.sym} 780 1500 0 0 {name=l121 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1470 0 1 {name=l122 lab=cmref}
C {lab_pin.sym} 1220 1530 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l125 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1470 0 1 {name=l126 lab=x1}
C {lab_pin.sym} 1620 1530 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 1580 1500 0 0 {name=l129 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1470 0 1 {name=l130 lab=x2}
C {lab_pin.sym} 2020 1530 0 1 {name=l131 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1980 1500 0 0 {name=l133 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1470 0 1 {name=l134 lab=outp}
C {lab_pin.sym} 2420 1530 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2420 1500 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 2380 1500 0 0 {name=l137 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1470 0 1 {name=l138 lab=outn}
C {lab_pin.sym} 2820 1530 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 2820 1500 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2780 1500 0 0 {name=l141 lab=disable}

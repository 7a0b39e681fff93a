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
T {The loads M9 and M10 are degenerated sinks with their gates on mid, which follows the x midpoint: a current source to the difference and a diode to common mode. The CMFB sets them by taking current from mid.} 700 -150 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=ibias}
C {lab_pin.sym} 20 0 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l4 lab=ibias}
T {diode, 50 uA from ibias: the PMOS unit} -60 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=M2 L=0.5 W=360 nf=72 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l6 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l8 lab=ibias}
T {tail, 18 units, 0.84 mA: the pair current sets the noise} 340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 0 0 0 {name=M3 L=0.2 W=1440 nf=288 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 -30 0 1 {name=l9 lab=tail}
C {lab_pin.sym} 820 30 0 1 {name=l10 lab=x1}
C {lab_pin.sym} 820 0 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 780 0 0 0 {name=l12 lab=inp}
T {pair, 0.42 mA, weak inversion: 70% of the noise; L 0.2: gm/gds 30, L 0.15 gives 8} 740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 0 0 0 {name=M4 L=0.2 W=1440 nf=288 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1220 30 0 1 {name=l14 lab=x2}
C {lab_pin.sym} 1220 0 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 1180 0 0 0 {name=l16 lab=inn}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=M5 L=0.2 W=145 nf=29 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 -30 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 1620 30 0 1 {name=l18 lab=x1}
C {lab_pin.sym} 1620 0 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l20 lab=vcm}
T {anti-latch, 1/10 of the pair: feeds x if the inputs rise} 1540 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.2 W=145 nf=29 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 -30 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 2020 30 0 1 {name=l22 lab=x2}
C {lab_pin.sym} 2020 0 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1980 0 0 0 {name=l24 lab=vcm}
C {sky130_fd_pr/nfet_01v8.sym} 2400 0 0 0 {name=M9 L=0.5 W=72 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 -30 0 1 {name=l25 lab=x1}
C {lab_pin.sym} 2420 30 0 1 {name=l26 lab=s9}
C {lab_pin.sym} 2420 0 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 2380 0 0 0 {name=l28 lab=mid}
T {load, 0.44 mA: gate on mid} 2340 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=M10 L=0.5 W=72 nf=8 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 -30 0 1 {name=l29 lab=x2}
C {lab_pin.sym} 2820 30 0 1 {name=l30 lab=s10}
C {lab_pin.sym} 2820 0 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 2780 0 0 0 {name=l32 lab=mid}
C {sky130_fd_pr/res_high_po.sym} 3200 0 0 0 {name=R8 W=1.41 L=2.49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 -30 0 1 {name=l33 lab=s9}
C {lab_pin.sym} 3200 30 0 1 {name=l34 lab=vss}
C {lab_pin.sym} 3180 0 0 0 {name=l35 lab=vss}
T {degeneration 0.85 kohm, 0.37 V: load noise near 4kT/R} 3140 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3600 0 0 0 {name=R9 W=1.41 L=2.49 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 -30 0 1 {name=l36 lab=s10}
C {lab_pin.sym} 3600 30 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 3580 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 4000 0 0 0 {name=R1 W=0.35 L=25.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4000 -30 0 1 {name=l39 lab=x1}
C {lab_pin.sym} 4000 30 0 1 {name=l40 lab=mid}
C {lab_pin.sym} 3980 0 0 0 {name=l41 lab=vss}
T {25 kohm: mid 0.4 V above x, CM diode through M9, M10} 3940 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 4400 0 0 0 {name=R2 W=0.35 L=25.7 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 4400 -30 0 1 {name=l42 lab=x2}
C {lab_pin.sym} 4400 30 0 1 {name=l43 lab=mid}
C {lab_pin.sym} 4380 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 4800 0 0 0 {name=M29 L=0.5 W=30 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4820 -30 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 4820 30 0 1 {name=l46 lab=mid}
C {lab_pin.sym} 4820 0 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 4780 0 0 0 {name=l48 lab=ibias}
T {lifts mid, 1.5 units} 4740 70 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5200 0 0 0 {name=M30 L=0.5 W=7.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 5220 -30 0 1 {name=l49 lab=mid}
C {lab_pin.sym} 5220 30 0 1 {name=l50 lab=vss}
C {lab_pin.sym} 5220 0 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 5180 0 0 0 {name=l52 lab=cm_control}
T {CMFB, 3/4 of M19: takes current from mid} 5140 70 0 0 0.2 0.2 {}
T {SECOND STAGE} 0 140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M11 L=0.25 W=30.7 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l53 lab=sp}
C {lab_pin.sym} 20 330 0 1 {name=l54 lab=outp}
C {lab_pin.sym} 20 300 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l56 lab=pg1}
T {push-pull source, 0.2 mA: gate on pg, driven from x through Cq} -60 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M12 L=0.25 W=30.7 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 270 0 1 {name=l57 lab=sp}
C {lab_pin.sym} 420 330 0 1 {name=l58 lab=outn}
C {lab_pin.sym} 420 300 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 380 300 0 0 {name=l60 lab=pg2}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M13 L=0.2 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 270 0 1 {name=l61 lab=outp}
C {lab_pin.sym} 820 330 0 1 {name=l62 lab=sd1}
C {lab_pin.sym} 820 300 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 780 300 0 0 {name=l64 lab=x1}
T {driver, 0.2 mA; Rs brings its gm and curvature to the PMOS's} 740 370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M14 L=0.2 W=100 nf=20 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 270 0 1 {name=l65 lab=outn}
C {lab_pin.sym} 1220 330 0 1 {name=l66 lab=sd2}
C {lab_pin.sym} 1220 300 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 1180 300 0 0 {name=l68 lab=x2}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R10 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 1 {name=l69 lab=sd}
C {lab_pin.sym} 1600 330 0 1 {name=l70 lab=vss}
C {lab_pin.sym} 1580 300 0 0 {name=l71 lab=vss}
T {common source, 100 ohm: CM gain down 2.5 for the loop through Rf; difference untouched} 1540 370 0 0 0.2 0.2 {}
T {COMPENSATION} 0 440 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R3 W=5.73 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 1 {name=l72 lab=x1}
C {lab_pin.sym} 0 630 0 1 {name=l73 lab=z1}
C {lab_pin.sym} -20 600 0 0 {name=l74 lab=vss}
T {Rz 1.3 kohm: zero on p2 of the lighter output stage} -60 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R4 W=5.73 L=22 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l75 lab=x2}
C {lab_pin.sym} 400 630 0 1 {name=l76 lab=z2}
C {lab_pin.sym} 380 600 0 0 {name=l77 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 600 0 0 {name=C1 model=cap_mim_m3_1 W=34.7 L=34.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 570 0 1 {name=l78 lab=z1}
C {lab_pin.sym} 800 630 0 1 {name=l79 lab=outp}
T {Cc 2.4 pF: gm1 / Cc sets zin and the noise at 10 MHz} 740 670 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 600 0 0 {name=C2 model=cap_mim_m3_1 W=34.7 L=34.7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l80 lab=z2}
C {lab_pin.sym} 1200 630 0 1 {name=l81 lab=outn}
T {COMMON-MODE FEEDBACK} 0 740 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R5 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 1 {name=l82 lab=outp}
C {lab_pin.sym} 0 930 0 1 {name=l83 lab=sense}
C {lab_pin.sym} -20 900 0 0 {name=l84 lab=vss}
T {sense, 50 kohm: no load on Rf} -60 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R6 W=0.35 L=50 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 1 {name=l85 lab=outn}
C {lab_pin.sym} 400 930 0 1 {name=l86 lab=sense}
C {lab_pin.sym} 380 900 0 0 {name=l87 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 900 0 0 {name=C3 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 870 0 1 {name=l88 lab=outp}
C {lab_pin.sym} 800 930 0 1 {name=l89 lab=sense}
T {bypass 0.1 pF: sense pole out of the loop} 740 970 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 900 0 0 {name=C4 model=cap_mim_m3_1 W=7 L=7 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 870 0 1 {name=l90 lab=outn}
C {lab_pin.sym} 1200 930 0 1 {name=l91 lab=sense}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M15 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l92 lab=vdd}
C {lab_pin.sym} 20 1230 0 1 {name=l93 lab=s1}
C {lab_pin.sym} 20 1200 0 1 {name=l94 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l95 lab=ibias}
T {tails, one unit each} -60 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=M16 L=0.5 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1170 0 1 {name=l96 lab=vdd}
C {lab_pin.sym} 420 1230 0 1 {name=l97 lab=s2}
C {lab_pin.sym} 420 1200 0 1 {name=l98 lab=vdd}
C {lab_pin.sym} 380 1200 0 0 {name=l99 lab=ibias}
C {sky130_fd_pr/pfet_01v8.sym} 800 1200 0 0 {name=M17 L=0.15 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1170 0 1 {name=l100 lab=s1}
C {lab_pin.sym} 820 1230 0 1 {name=l101 lab=cm_drive}
C {lab_pin.sym} 820 1200 0 1 {name=l102 lab=s1}
C {lab_pin.sym} 780 1200 0 0 {name=l103 lab=vcm}
T {pair, gate on vcm; L 0.15 for headroom at ss_cold} 740 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=M18 L=0.15 W=40 nf=8 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1170 0 1 {name=l104 lab=s2}
C {lab_pin.sym} 1220 1230 0 1 {name=l105 lab=cmref}
C {lab_pin.sym} 1220 1200 0 1 {name=l106 lab=s2}
C {lab_pin.sym} 1180 1200 0 0 {name=l107 lab=sense}
T {senses: a high output CM raises cm_drive} 1140 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R7 W=0.69 L=4 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 1 {name=l108 lab=s1}
C {lab_pin.sym} 1600 1230 0 1 {name=l109 lab=s2}
C {lab_pin.sym} 1580 1200 0 0 {name=l110 lab=vss}
T {degeneration 2.4 kohm: CM crossover 21 to 36 MHz} 1540 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1200 0 0 {name=M19 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1170 0 1 {name=l111 lab=cm_drive}
C {lab_pin.sym} 2020 1230 0 1 {name=l112 lab=vss}
C {lab_pin.sym} 2020 1200 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 1980 1200 0 0 {name=l114 lab=cm_drive}
T {diode, 46 uA} 1940 1270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=M20 L=0.5 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1170 0 1 {name=l115 lab=cmref}
C {lab_pin.sym} 2420 1230 0 1 {name=l116 lab=vss}
C {lab_pin.sym} 2420 1200 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2380 1200 0 0 {name=l118 lab=cmref}
T {balancing diode} 2340 1270 0 0 0.2 0.2 {}
T {POWER-DOWN} 0 1340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 20 1530 0 1 {name=l120 lab=ibias}
C {lab_pin.sym} 20 1500 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l122 lab=enable}
T {PMOS gates to vdd} -60 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1500 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 1470 0 1 {name=l123 lab=cm_drive}
C {lab_pin.sym} 420 1530 0 1 {name=l124 lab=vss}
C {lab_pin.sym} 420 1500 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 380 1500 0 0 {name=l126 lab=disable}
T {NMOS gates and outputs to vss} 340 1570 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 1470 0 1 {name=l127 lab=cm_control}
C {lab_pin.sym} 820 1530 0 1 {name=l128 lab=vss}
C {lab_pin.sym} 820 1500 0 1 {name=l129 lab=vss}
C {lab_pin.sym} 780 1500 0 0 {name=l130 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1500 0 0 {name=M24 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 1470 0 1 {name=l131 lab=cmref}
C {lab_pin.sym} 1220 1530 0 1 {name=l132 lab=vss}
C {lab_pin.sym} 1220 1500 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1180 1500 0 0 {name=l134 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1470 0 1 {name=l135 lab=x1}
C {lab_pin.sym} 1620 1530 0 1 {name=l136 lab=vss}
C {lab_pin.sym} 1620 1500 0 1 {name=l137 lab=vss}
C {lab_pin.sym} 1580 1500 0 0 {name=l138 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1500 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1470 0 1 {name=l139 lab=x2}
C {lab_pin.sym} 2020 1530 0 1 {name=l140 lab=vss}
C {lab_pin.sym} 2020 1500 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 1980 1500 0 0 {name=l142 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1500 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2420 1470 0 1 {name=l143 lab=outp}
C {lab_pin.sym} 2420 1530 0 1 {name=l144 lab=vss}
C {lab_pin.sym} 2420 1500 0 1 {name=l145 lab=vss}
C {lab_pin.sym} 2380 1500 0 0 {name=l146 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 2800 1500 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 1470 0 1 {name=l147 lab=outn}
C {lab_pin.sym} 2820 1530 0 1 {name=l148 lab=vss}
C {lab_pin.sym} 2820 1500 0 1 {name=l149 lab=vss}
C {lab_pin.sym} 2780 1500 0 0 {name=l150 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 3200 1500 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 1470 0 1 {name=l151 lab=mid}
C {lab_pin.sym} 3220 1530 0 1 {name=l152 lab=vss}
C {lab_pin.sym} 3220 1500 0 1 {name=l153 lab=vss}
C {lab_pin.sym} 3180 1500 0 0 {name=l154 lab=disable}
T {PUSH-PULL DRIVE} 0 1640 0 0 0.3 0.3 {}
T {The output PMOS gates are biased from ibias through Rq and driven from x through Cq, so each side pushes and pulls with matched curvature. Rq Cq is 150 ns: the PMOS drive must hold its phase at the products near 10 MHz.} 700 1650 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=Rq1 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 1 {name=l1000 lab=pg1}
C {lab_pin.sym} 0 1830 0 1 {name=l1001 lab=pb}
C {lab_pin.sym} -20 1800 0 0 {name=l1002 lab=vss}
T {Rq 120 kohm: noise on pg filtered by Cq} -60 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=Rq2 W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1770 0 1 {name=l1003 lab=pg2}
C {lab_pin.sym} 400 1830 0 1 {name=l1004 lab=pb}
C {lab_pin.sym} 380 1800 0 0 {name=l1005 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 1800 0 0 {name=Cq1 model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 1770 0 1 {name=l1006 lab=pg1}
C {lab_pin.sym} 800 1830 0 1 {name=l1007 lab=x1}
T {Cq 1.2 pF, ten times the PMOS gate} 740 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1800 0 0 {name=Cq2 model=cap_mim_m3_1 W=24.5 L=24.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 1770 0 1 {name=l1008 lab=pg2}
C {lab_pin.sym} 1200 1830 0 1 {name=l1009 lab=x2}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1800 0 0 {name=M32 L=0.5 W=100 nf=20 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1770 0 1 {name=l1010 lab=vdd}
C {lab_pin.sym} 1620 1830 0 1 {name=l1011 lab=sp}
C {lab_pin.sym} 1620 1800 0 1 {name=l1012 lab=vdd}
C {lab_pin.sym} 1580 1800 0 0 {name=l1013 lab=disable}
T {header, 100 ohm: common source that keeps the CM loop through Rf under 1 above the Cq corner} 1540 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1800 0 0 {name=Rs1 W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1770 0 1 {name=l1014 lab=sd1}
C {lab_pin.sym} 2000 1830 0 1 {name=l1015 lab=sd}
C {lab_pin.sym} 1980 1800 0 0 {name=l1016 lab=vss}
T {Rs 290 ohm a side} 1940 1870 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2400 1800 0 0 {name=Rs2 W=5.73 L=3.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2400 1770 0 1 {name=l1017 lab=sd2}
C {lab_pin.sym} 2400 1830 0 1 {name=l1018 lab=sd}
C {lab_pin.sym} 2380 1800 0 0 {name=l1019 lab=vss}
T {WAKE-UP} 0 2040 0 0 0.3 0.3 {}
T {In power-down pg and x sit at vss, so Cq holds no charge, and M41 empties Ct in about 2 ns, which re-arms the window after any power-down. For about 150 ns after enable rises, settle holds pg on ibias, so Cq takes its charge at once and not through Rq.} 700 2050 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 2170 0 1 {name=l1020 lab=pg1}
C {lab_pin.sym} 20 2230 0 1 {name=l1021 lab=vss}
C {lab_pin.sym} 20 2200 0 1 {name=l1022 lab=vss}
C {lab_pin.sym} -20 2200 0 0 {name=l1023 lab=disable}
T {pg to vss} -60 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 2200 0 0 {name=M34 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 420 2170 0 1 {name=l1024 lab=pg2}
C {lab_pin.sym} 420 2230 0 1 {name=l1025 lab=vss}
C {lab_pin.sym} 420 2200 0 1 {name=l1026 lab=vss}
C {lab_pin.sym} 380 2200 0 0 {name=l1027 lab=disable}
C {sky130_fd_pr/nfet_01v8.sym} 800 2200 0 0 {name=M35 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 820 2170 0 1 {name=l1028 lab=pb}
C {lab_pin.sym} 820 2230 0 1 {name=l1029 lab=ibias}
C {lab_pin.sym} 820 2200 0 1 {name=l1030 lab=vss}
C {lab_pin.sym} 780 2200 0 0 {name=l1031 lab=enable}
T {opens Rq in power-down} 740 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 2200 0 0 {name=M36 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1220 2170 0 1 {name=l1032 lab=pg1}
C {lab_pin.sym} 1220 2230 0 1 {name=l1033 lab=ibias}
C {lab_pin.sym} 1220 2200 0 1 {name=l1034 lab=vss}
C {lab_pin.sym} 1180 2200 0 0 {name=l1035 lab=settle}
T {settle switches} 1140 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2200 0 0 {name=M37 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2170 0 1 {name=l1036 lab=pg2}
C {lab_pin.sym} 1620 2230 0 1 {name=l1037 lab=ibias}
C {lab_pin.sym} 1620 2200 0 1 {name=l1038 lab=vss}
C {lab_pin.sym} 1580 2200 0 0 {name=l1039 lab=settle}
C {sky130_fd_pr/res_high_po.sym} 2000 2200 0 0 {name=Rt W=0.35 L=200 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2170 0 1 {name=l1040 lab=enable}
C {lab_pin.sym} 2000 2230 0 1 {name=l1041 lab=slow}
C {lab_pin.sym} 1980 2200 0 0 {name=l1042 lab=vss}
T {Rt 200 kohm, Ct 1 pF} 1940 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 2200 0 0 {name=Ct model=cap_mim_m3_1 W=22 L=22 MF=1 spiceprefix=X}
C {lab_pin.sym} 2400 2170 0 1 {name=l1043 lab=slow}
C {lab_pin.sym} 2400 2230 0 1 {name=l1044 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2800 2200 0 0 {name=M38 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2820 2170 0 1 {name=l1045 lab=enable}
C {lab_pin.sym} 2820 2230 0 1 {name=l1046 lab=settle}
C {lab_pin.sym} 2820 2200 0 1 {name=l1047 lab=vdd}
C {lab_pin.sym} 2780 2200 0 0 {name=l1048 lab=slow}
T {inverter fed from enable: settle stays low in power-down} 2740 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3200 2200 0 0 {name=M39 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3220 2170 0 1 {name=l1049 lab=settle}
C {lab_pin.sym} 3220 2230 0 1 {name=l1050 lab=vss}
C {lab_pin.sym} 3220 2200 0 1 {name=l1051 lab=vss}
C {lab_pin.sym} 3180 2200 0 0 {name=l1052 lab=slow}
C {sky130_fd_pr/nfet_01v8.sym} 3600 2200 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 3620 2170 0 1 {name=l1053 lab=settle}
C {lab_pin.sym} 3620 2230 0 1 {name=l1054 lab=vss}
C {lab_pin.sym} 3620 2200 0 1 {name=l1055 lab=vss}
C {lab_pin.sym} 3580 2200 0 0 {name=l1056 lab=disable}
T {settle to vss: the inverter has no supply in power-down} 3540 2270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4000 2200 0 0 {name=M41 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 4020 2170 0 1 {name=l1057 lab=slow}
C {lab_pin.sym} 4020 2230 0 1 {name=l1058 lab=vss}
C {lab_pin.sym} 4020 2200 0 1 {name=l1059 lab=vss}
C {lab_pin.sym} 3980 2200 0 0 {name=l1060 lab=disable}
T {Ct to vss: Rt alone takes 200 ns to empty it} 3940 2270 0 0 0.2 0.2 {}

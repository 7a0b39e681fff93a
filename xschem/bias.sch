v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {ENABLE BUFFER} 0 20 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MNINPUTA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 120 0 1 {name=l1 lab=en_bar}
C {lab_pin.sym} 80 150 0 0 {name=l2 lab=en}
C {lab_pin.sym} 120 180 0 1 {name=l3 lab=input_nstack}
C {lab_pin.sym} 120 150 0 1 {name=l4 lab=vss}
T {small load on 1 kohm input} 40 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MNINPUTB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 120 0 1 {name=l5 lab=input_nstack}
C {lab_pin.sym} 580 150 0 0 {name=l6 lab=en}
C {lab_pin.sym} 620 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l8 lab=vss}
T {stacked for leakage} 540 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 150 0 0 {name=MPINPUTA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 180 0 1 {name=l9 lab=en_bar}
C {lab_pin.sym} 1080 150 0 0 {name=l10 lab=en}
C {lab_pin.sym} 1120 120 0 1 {name=l11 lab=input_pstack}
C {lab_pin.sym} 1120 150 0 1 {name=l12 lab=vdd}
T {small load on 1 kohm input} 1040 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 150 0 0 {name=MPINPUTB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 180 0 1 {name=l13 lab=input_pstack}
C {lab_pin.sym} 1580 150 0 0 {name=l14 lab=en}
C {lab_pin.sym} 1620 120 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1620 150 0 1 {name=l16 lab=vdd}
T {stacked for leakage} 1540 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 550 0 0 {name=MNSECONDA L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 520 0 1 {name=l17 lab=en_buffered}
C {lab_pin.sym} 80 550 0 0 {name=l18 lab=en_bar}
C {lab_pin.sym} 120 580 0 1 {name=l19 lab=second_nstack}
C {lab_pin.sym} 120 550 0 1 {name=l20 lab=vss}
T {restores polarity} 40 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MNSECONDB L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 520 0 1 {name=l21 lab=second_nstack}
C {lab_pin.sym} 580 550 0 0 {name=l22 lab=en_bar}
C {lab_pin.sym} 620 580 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 620 550 0 1 {name=l24 lab=vss}
T {stacked for leakage} 540 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 550 0 0 {name=MPSECONDA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 580 0 1 {name=l25 lab=en_buffered}
C {lab_pin.sym} 1080 550 0 0 {name=l26 lab=en_bar}
C {lab_pin.sym} 1120 520 0 1 {name=l27 lab=second_pstack}
C {lab_pin.sym} 1120 550 0 1 {name=l28 lab=vdd}
T {restores polarity} 1040 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 550 0 0 {name=MPSECONDB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 580 0 1 {name=l29 lab=second_pstack}
C {lab_pin.sym} 1580 550 0 0 {name=l30 lab=en_bar}
C {lab_pin.sym} 1620 520 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1620 550 0 1 {name=l32 lab=vdd}
T {stacked for leakage} 1540 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 950 0 0 {name=MNENABLEA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 920 0 1 {name=l33 lab=enable}
C {lab_pin.sym} 80 950 0 0 {name=l34 lab=en_bar}
C {lab_pin.sym} 120 980 0 1 {name=l35 lab=enable_nstack}
C {lab_pin.sym} 120 950 0 1 {name=l36 lab=vss}
T {300 fF in under 5 ns at ss_cold} 40 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=MNENABLEB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 920 0 1 {name=l37 lab=enable_nstack}
C {lab_pin.sym} 580 950 0 0 {name=l38 lab=en_bar}
C {lab_pin.sym} 620 980 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 620 950 0 1 {name=l40 lab=vss}
T {stacked for leakage} 540 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 950 0 0 {name=MPENABLEA L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 980 0 1 {name=l41 lab=enable}
C {lab_pin.sym} 1080 950 0 0 {name=l42 lab=en_bar}
C {lab_pin.sym} 1120 920 0 1 {name=l43 lab=enable_pstack}
C {lab_pin.sym} 1120 950 0 1 {name=l44 lab=vdd}
T {300 fF in under 5 ns at ss_cold} 1040 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 950 0 0 {name=MPENABLEB L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 980 0 1 {name=l45 lab=enable_pstack}
C {lab_pin.sym} 1580 950 0 0 {name=l46 lab=en_bar}
C {lab_pin.sym} 1620 920 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 1620 950 0 1 {name=l48 lab=vdd}
T {stacked for leakage} 1540 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1350 0 0 {name=MNDISABLEA L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1320 0 1 {name=l49 lab=disable}
C {lab_pin.sym} 80 1350 0 0 {name=l50 lab=en_buffered}
C {lab_pin.sym} 120 1380 0 1 {name=l51 lab=disable_nstack}
C {lab_pin.sym} 120 1350 0 1 {name=l52 lab=vss}
T {300 fF in under 5 ns at ss_cold} 40 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=MNDISABLEB L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1320 0 1 {name=l53 lab=disable_nstack}
C {lab_pin.sym} 580 1350 0 0 {name=l54 lab=en_buffered}
C {lab_pin.sym} 620 1380 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 1350 0 1 {name=l56 lab=vss}
T {stacked for leakage} 540 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 1350 0 0 {name=MPDISABLEA L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1380 0 1 {name=l57 lab=disable}
C {lab_pin.sym} 1080 1350 0 0 {name=l58 lab=en_buffered}
C {lab_pin.sym} 1120 1320 0 1 {name=l59 lab=disable_pstack}
C {lab_pin.sym} 1120 1350 0 1 {name=l60 lab=vdd}
T {300 fF in under 5 ns at ss_cold} 1040 1400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1350 0 0 {name=MPDISABLEB L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1380 0 1 {name=l61 lab=disable_pstack}
C {lab_pin.sym} 1580 1350 0 0 {name=l62 lab=en_buffered}
C {lab_pin.sym} 1620 1320 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 1620 1350 0 1 {name=l64 lab=vdd}
T {stacked for leakage} 1540 1400 0 0 0.2 0.2 {}
T {REFERENCE} 0 1620 0 0 0.4 0.4 {}
T {Bottom and top of each self-cascode share the gate, so MREF and MFEED see the same Vds although pmos_gate sits at 0.38 V at ss_cold.} 700 1630 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1750 0 0 {name=MSWREFA L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 1780 0 1 {name=l65 lab=iref_stack}
C {lab_pin.sym} 80 1750 0 0 {name=l66 lab=disable}
C {lab_pin.sym} 120 1720 0 1 {name=l67 lab=iref}
C {lab_pin.sym} 120 1750 0 1 {name=l68 lab=vdd}
T {opens iref in power-down} 40 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1750 0 0 {name=MSWREFB L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 1780 0 1 {name=l69 lab=reference_gate}
C {lab_pin.sym} 580 1750 0 0 {name=l70 lab=disable}
C {lab_pin.sym} 620 1720 0 1 {name=l71 lab=iref_stack}
C {lab_pin.sym} 620 1750 0 1 {name=l72 lab=vdd}
T {second off device} 540 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 1750 0 0 {name=MREFTOP L=0.5 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 1720 0 1 {name=l73 lab=reference_gate}
C {lab_pin.sym} 1080 1750 0 0 {name=l74 lab=reference_gate}
C {lab_pin.sym} 1120 1780 0 1 {name=l75 lab=reference_mid}
C {lab_pin.sym} 1120 1750 0 1 {name=l76 lab=vss}
T {self-cascode, 4x W/L of bottom} 1040 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1750 0 0 {name=MREF L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 1720 0 1 {name=l77 lab=reference_mid}
C {lab_pin.sym} 1580 1750 0 0 {name=l78 lab=reference_gate}
C {lab_pin.sym} 1620 1780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 1620 1750 0 1 {name=l80 lab=vss}
T {10 uA at 5 uA/sq} 1540 1800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2150 0 0 {name=MPDREF L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2120 0 1 {name=l81 lab=reference_gate}
C {lab_pin.sym} 80 2150 0 0 {name=l82 lab=disable}
C {lab_pin.sym} 120 2180 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 120 2150 0 1 {name=l84 lab=vss}
T {gate to off rail} 40 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2150 0 0 {name=MFEEDTOP L=0.5 W=40 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2120 0 1 {name=l85 lab=feed_switch}
C {lab_pin.sym} 580 2150 0 0 {name=l86 lab=reference_gate}
C {lab_pin.sym} 620 2180 0 1 {name=l87 lab=feed_mid_n}
C {lab_pin.sym} 620 2150 0 1 {name=l88 lab=vss}
T {ten units of MREFTOP} 540 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2150 0 0 {name=MFEED L=1 W=20 nf=10 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 2120 0 1 {name=l89 lab=feed_mid_n}
C {lab_pin.sym} 1080 2150 0 0 {name=l90 lab=reference_gate}
C {lab_pin.sym} 1120 2180 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 1120 2150 0 1 {name=l92 lab=vss}
T {100 uA, ten units of MREF} 1040 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2150 0 0 {name=MSWFEED L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2120 0 1 {name=l93 lab=pmos_gate}
C {lab_pin.sym} 1580 2150 0 0 {name=l94 lab=enable}
C {lab_pin.sym} 1620 2180 0 1 {name=l95 lab=feed_switch}
C {lab_pin.sym} 1620 2150 0 1 {name=l96 lab=vss}
T {second off device} 1540 2200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2550 0 0 {name=MCASSINKTOP L=0.5 W=12 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2520 0 1 {name=l97 lab=cascode_switch}
C {lab_pin.sym} 80 2550 0 0 {name=l98 lab=reference_gate}
C {lab_pin.sym} 120 2580 0 1 {name=l99 lab=cascode_sink_mid}
C {lab_pin.sym} 120 2550 0 1 {name=l100 lab=vss}
T {three units of MREFTOP} 40 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2550 0 0 {name=MCASSINK L=1 W=6 nf=3 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2520 0 1 {name=l101 lab=cascode_sink_mid}
C {lab_pin.sym} 580 2550 0 0 {name=l102 lab=reference_gate}
C {lab_pin.sym} 620 2580 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 620 2550 0 1 {name=l104 lab=vss}
T {30 uA slews the cascode line} 540 2600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 2550 0 0 {name=MSWCAS L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 2520 0 1 {name=l105 lab=pmos_cascode}
C {lab_pin.sym} 1080 2550 0 0 {name=l106 lab=enable}
C {lab_pin.sym} 1120 2580 0 1 {name=l107 lab=cascode_switch}
C {lab_pin.sym} 1120 2550 0 1 {name=l108 lab=vss}
T {second off device} 1040 2600 0 0 0.2 0.2 {}
T {PMOS MIRROR} 0 2820 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2950 0 0 {name=MPREF L=0.5 W=100 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 2980 0 1 {name=l109 lab=pmos_reference_mid}
C {lab_pin.sym} 80 2950 0 0 {name=l110 lab=pmos_gate}
C {lab_pin.sym} 120 2920 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 120 2950 0 1 {name=l112 lab=vdd}
T {100 uA at 0.5 uA/sq: Vdsat of the ibcg output} 40 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 2950 0 0 {name=MPREFC L=0.3 W=60 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 2980 0 1 {name=l113 lab=pmos_gate}
C {lab_pin.sym} 580 2950 0 0 {name=l114 lab=pmos_cascode}
C {lab_pin.sym} 620 2920 0 1 {name=l115 lab=pmos_reference_mid}
C {lab_pin.sym} 620 2950 0 1 {name=l116 lab=vdd}
T {short cascode, light bias line} 540 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 2950 0 0 {name=MPCASBIAS L=0.5 W=6 nf=6 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 2980 0 1 {name=l117 lab=pmos_cascode}
C {lab_pin.sym} 1080 2950 0 0 {name=l118 lab=pmos_cascode}
C {lab_pin.sym} 1120 2920 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 1120 2950 0 1 {name=l120 lab=vdd}
T {5x main density, 0.18 V on mains} 1040 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 2950 0 0 {name=MPUGATE L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 2980 0 1 {name=l121 lab=pmos_gate}
C {lab_pin.sym} 1580 2950 0 0 {name=l122 lab=enable}
C {lab_pin.sym} 1620 2920 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 1620 2950 0 1 {name=l124 lab=vdd}
T {gate to off rail} 1540 3000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3350 0 0 {name=MPUCAS L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 3380 0 1 {name=l125 lab=pmos_cascode}
C {lab_pin.sym} 80 3350 0 0 {name=l126 lab=enable}
C {lab_pin.sym} 120 3320 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 120 3350 0 1 {name=l128 lab=vdd}
T {cascode to off rail} 40 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 3350 0 0 {name=MPBCG L=0.5 W=80 nf=32 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 3380 0 1 {name=l129 lab=ibcg}
C {lab_pin.sym} 580 3350 0 0 {name=l130 lab=pmos_gate}
C {lab_pin.sym} 620 3320 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 620 3350 0 1 {name=l132 lab=vdd}
T {80 uA, 32 units of 2.5 uA; no cascode, the pin sits 0.27 V below vdd at ss_cold} 540 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3350 0 0 {name=MPFEED L=0.5 W=100 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 3380 0 1 {name=l137 lab=feed_mid}
C {lab_pin.sym} 1580 3350 0 0 {name=l138 lab=pmos_gate}
C {lab_pin.sym} 1620 3320 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1620 3350 0 1 {name=l140 lab=vdd}
T {100 uA into NMOS diode} 1540 3400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3750 0 0 {name=MPFEEDC L=0.3 W=60 nf=40 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 3780 0 1 {name=l141 lab=nmos_cascode}
C {lab_pin.sym} 80 3750 0 0 {name=l142 lab=pmos_cascode}
C {lab_pin.sym} 120 3720 0 1 {name=l143 lab=feed_mid}
C {lab_pin.sym} 120 3750 0 1 {name=l144 lab=vdd}
T {short cascode, light bias line} 40 3800 0 0 0.2 0.2 {}
T {NMOS MIRROR} 0 4020 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 100 4150 0 0 {name=RNCAS W=1.41 L=10 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 4120 0 1 {name=l145 lab=nmos_cascode}
C {lab_pin.sym} 100 4180 0 1 {name=l146 lab=nmos_gate}
C {lab_pin.sym} 80 4150 0 0 {name=l147 lab=vss}
T {0.25 V at 100 uA sets tail Vds} 40 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4150 0 0 {name=MNREFC L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 4120 0 1 {name=l148 lab=nmos_gate}
C {lab_pin.sym} 580 4150 0 0 {name=l149 lab=nmos_cascode}
C {lab_pin.sym} 620 4180 0 1 {name=l150 lab=nmos_tail}
C {lab_pin.sym} 620 4150 0 1 {name=l151 lab=vss}
T {cascode, same unit} 540 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 4150 0 0 {name=MNREF L=1 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 4120 0 1 {name=l152 lab=nmos_tail}
C {lab_pin.sym} 1080 4150 0 0 {name=l153 lab=nmos_gate}
C {lab_pin.sym} 1120 4180 0 1 {name=l154 lab=vss}
C {lab_pin.sym} 1120 4150 0 1 {name=l155 lab=vss}
T {100 uA at 5 uA/sq} 1040 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4150 0 0 {name=MPDNGATE L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 4120 0 1 {name=l156 lab=nmos_gate}
C {lab_pin.sym} 1580 4150 0 0 {name=l157 lab=disable}
C {lab_pin.sym} 1620 4180 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 1620 4150 0 1 {name=l159 lab=vss}
T {gate to off rail} 1540 4200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4550 0 0 {name=MDACREF L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 4520 0 1 {name=l160 lab=idac_ref_mid}
C {lab_pin.sym} 80 4550 0 0 {name=l161 lab=nmos_gate}
C {lab_pin.sym} 120 4580 0 1 {name=l162 lab=vss}
C {lab_pin.sym} 120 4550 0 1 {name=l163 lab=vss}
T {50 uA, half of MNREF} 40 4600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4550 0 0 {name=MDACREFC L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 4520 0 1 {name=l164 lab=idac_ref}
C {lab_pin.sym} 580 4550 0 0 {name=l165 lab=nmos_cascode}
C {lab_pin.sym} 620 4580 0 1 {name=l166 lab=idac_ref_mid}
C {lab_pin.sym} 620 4550 0 1 {name=l167 lab=vss}
T {cascode, same unit} 540 4600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 4550 0 0 {name=MOTA L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 4520 0 1 {name=l168 lab=iota_mid}
C {lab_pin.sym} 1080 4550 0 0 {name=l169 lab=nmos_gate}
C {lab_pin.sym} 1120 4580 0 1 {name=l170 lab=vss}
C {lab_pin.sym} 1120 4550 0 1 {name=l171 lab=vss}
T {50 uA, half of MNREF} 1040 4600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4550 0 0 {name=MOTAC L=1 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 4520 0 1 {name=l172 lab=iota}
C {lab_pin.sym} 1580 4550 0 0 {name=l173 lab=nmos_cascode}
C {lab_pin.sym} 1620 4580 0 1 {name=l174 lab=iota_mid}
C {lab_pin.sym} 1620 4550 0 1 {name=l175 lab=vss}
T {cascode, same unit} 1540 4600 0 0 0.2 0.2 {}
T {COMMON MODE REFERENCE} 0 4820 0 0 0.4 0.4 {}
T {vcm is half of an NMOS Vgs taken near its zero-TC density. A divider of equal units cancels the resistor corner, which would move an IR drop by 15%.} 700 4830 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4950 0 0 {name=MPVCM L=0.5 W=25 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 4980 0 1 {name=l176 lab=vcm_mid}
C {lab_pin.sym} 80 4950 0 0 {name=l177 lab=pmos_gate}
C {lab_pin.sym} 120 4920 0 1 {name=l178 lab=vdd}
C {lab_pin.sym} 120 4950 0 1 {name=l179 lab=vdd}
T {25 uA, five units} 40 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 4950 0 0 {name=MPVCMC L=0.3 W=15 nf=10 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 4980 0 1 {name=l180 lab=vcm_switch}
C {lab_pin.sym} 580 4950 0 0 {name=l181 lab=pmos_cascode}
C {lab_pin.sym} 620 4920 0 1 {name=l182 lab=vcm_mid}
C {lab_pin.sym} 620 4950 0 1 {name=l183 lab=vdd}
T {short cascode, light bias line} 540 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 4950 0 0 {name=MSWVCM L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1120 4980 0 1 {name=l184 lab=vcm_diode}
C {lab_pin.sym} 1080 4950 0 0 {name=l185 lab=disable}
C {lab_pin.sym} 1120 4920 0 1 {name=l186 lab=vcm_switch}
C {lab_pin.sym} 1120 4950 0 1 {name=l187 lab=vdd}
T {third off device} 1040 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 4950 0 0 {name=MVCM L=1 W=1.1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1620 4920 0 1 {name=l188 lab=vcm_diode}
C {lab_pin.sym} 1580 4950 0 0 {name=l189 lab=vcm_diode}
C {lab_pin.sym} 1620 4980 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 1620 4950 0 1 {name=l191 lab=vss}
T {near zero-TC density} 1540 5000 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 5350 0 0 {name=RVCMTOP W=0.69 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 5320 0 1 {name=l192 lab=vcm_diode}
C {lab_pin.sym} 100 5380 0 1 {name=l193 lab=vcm}
C {lab_pin.sym} 80 5350 0 0 {name=l194 lab=vss}
T {halves diode Vgs} 40 5400 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 5350 0 0 {name=RVCMBOTTOM W=0.69 L=75 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 5320 0 1 {name=l195 lab=vcm}
C {lab_pin.sym} 600 5380 0 1 {name=l196 lab=vss}
C {lab_pin.sym} 580 5350 0 0 {name=l197 lab=vss}
T {same unit as top} 540 5400 0 0 0.2 0.2 {}
C {iopin.sym} 100 -300 0 0 {name=p1 lab=vdd}
C {iopin.sym} 260 -300 0 0 {name=p2 lab=vss}
C {ipin.sym} 420 -300 0 0 {name=p3 lab=iref}
C {ipin.sym} 580 -300 0 0 {name=p4 lab=en}
C {opin.sym} 740 -300 0 0 {name=p5 lab=enable}
C {opin.sym} 900 -300 0 0 {name=p6 lab=disable}
C {opin.sym} 1060 -300 0 0 {name=p7 lab=ibcg}
C {opin.sym} 1220 -300 0 0 {name=p8 lab=idac_ref}
C {opin.sym} 1380 -300 0 0 {name=p9 lab=iota}
C {opin.sym} 1540 -300 0 0 {name=p10 lab=vcm}

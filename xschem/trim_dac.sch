v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=trim0}
C {ipin.sym} -400 120 0 0 {name=p4 lab=trim1}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim3}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim4}
C {iopin.sym} -400 280 0 0 {name=p8 lab=idac_ref}
C {opin.sym} -400 320 0 0 {name=p9 lab=idac}
C {ipin.sym} -400 360 0 0 {name=p10 lab=enable}
C {ipin.sym} -400 400 0 0 {name=p11 lab=disable}
T {REFERENCE AND BASE} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.5 W=4 nf=1 mult=5 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=idac_ref}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=idac_ref}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {diode 5 units: 10 uA a unit, the NF minimum inside the range at every corner} 60 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 0 0 0 {name=M2 L=0.5 W=4 nf=1 mult=23 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 -30 0 1 {name=l5 lab=vdd}
C {lab_pin.sym} 230 0 0 0 {name=l6 lab=idac_ref}
C {lab_pin.sym} 270 30 0 1 {name=l7 lab=idac}
C {lab_pin.sym} 270 0 0 1 {name=l8 lab=vdd}
T {base 23 units: codes 0 to 31 span 4.6 to 17 times idac_ref, 0.4 a code} 310 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 480 0 0 0 {name=l10 lab=enable}
C {lab_pin.sym} 520 30 0 1 {name=l11 lab=idac_ref}
C {lab_pin.sym} 520 0 0 1 {name=l12 lab=vdd}
T {mirror gate to vdd} 560 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 750 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 -30 0 1 {name=l13 lab=idac}
C {lab_pin.sym} 730 0 0 0 {name=l14 lab=disable}
C {lab_pin.sym} 770 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 770 0 0 1 {name=l16 lab=vss}
T {output to ground} 810 -20 0 0 0.2 0.2 {}
T {BIT 0} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M5 L=0.5 W=4 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=gate0}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=idac}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vdd}
T {2 units, about 10 uA at the pin} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 300 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 270 0 1 {name=l21 lab=idac_ref}
C {lab_pin.sym} 230 300 0 0 {name=l22 lab=on0_b}
C {lab_pin.sym} 270 330 0 1 {name=l23 lab=gate0}
C {lab_pin.sym} 270 300 0 1 {name=l24 lab=vdd}
T {gate switch} 310 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 300 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 270 0 1 {name=l25 lab=idac_ref}
C {lab_pin.sym} 480 300 0 0 {name=l26 lab=on0}
C {lab_pin.sym} 520 330 0 1 {name=l27 lab=gate0}
C {lab_pin.sym} 520 300 0 1 {name=l28 lab=vss}
T {NMOS half, gate line near 0.5 V cold} 560 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 300 0 0 {name=M8 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 730 300 0 0 {name=l30 lab=on0}
C {lab_pin.sym} 770 330 0 1 {name=l31 lab=gate0}
C {lab_pin.sym} 770 300 0 1 {name=l32 lab=vdd}
T {gate off to vdd} 810 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 300 0 0 {name=M9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 980 300 0 0 {name=l34 lab=trim0}
C {lab_pin.sym} 1020 330 0 1 {name=l35 lab=on0_b}
C {lab_pin.sym} 1020 300 0 1 {name=l36 lab=vdd}
T {trim and enable} 1060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 300 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 1230 300 0 0 {name=l38 lab=enable}
C {lab_pin.sym} 1270 330 0 1 {name=l39 lab=on0_b}
C {lab_pin.sym} 1270 300 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 270 0 1 {name=l41 lab=on0_b}
C {lab_pin.sym} 1480 300 0 0 {name=l42 lab=trim0}
C {lab_pin.sym} 1520 330 0 1 {name=l43 lab=nand0}
C {lab_pin.sym} 1520 300 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 270 0 1 {name=l45 lab=nand0}
C {lab_pin.sym} 1730 300 0 0 {name=l46 lab=enable}
C {lab_pin.sym} 1770 330 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 1770 300 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 270 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 1980 300 0 0 {name=l50 lab=on0_b}
C {lab_pin.sym} 2020 330 0 1 {name=l51 lab=on0}
C {lab_pin.sym} 2020 300 0 1 {name=l52 lab=vdd}
T {inverter} 2060 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 300 0 0 {name=M14 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 270 0 1 {name=l53 lab=on0}
C {lab_pin.sym} 2230 300 0 0 {name=l54 lab=on0_b}
C {lab_pin.sym} 2270 330 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2270 300 0 1 {name=l56 lab=vss}
T {BIT 1} 0 480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M15 L=0.5 W=4 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 570 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=gate1}
C {lab_pin.sym} 20 630 0 1 {name=l59 lab=idac}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=vdd}
T {4 units, about 20 uA at the pin} 60 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 600 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 570 0 1 {name=l61 lab=idac_ref}
C {lab_pin.sym} 230 600 0 0 {name=l62 lab=on1_b}
C {lab_pin.sym} 270 630 0 1 {name=l63 lab=gate1}
C {lab_pin.sym} 270 600 0 1 {name=l64 lab=vdd}
T {gate switch} 310 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 570 0 1 {name=l65 lab=idac_ref}
C {lab_pin.sym} 480 600 0 0 {name=l66 lab=on1}
C {lab_pin.sym} 520 630 0 1 {name=l67 lab=gate1}
C {lab_pin.sym} 520 600 0 1 {name=l68 lab=vss}
T {NMOS half, gate line near 0.5 V cold} 560 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 600 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 570 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 730 600 0 0 {name=l70 lab=on1}
C {lab_pin.sym} 770 630 0 1 {name=l71 lab=gate1}
C {lab_pin.sym} 770 600 0 1 {name=l72 lab=vdd}
T {gate off to vdd} 810 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 570 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 980 600 0 0 {name=l74 lab=trim1}
C {lab_pin.sym} 1020 630 0 1 {name=l75 lab=on1_b}
C {lab_pin.sym} 1020 600 0 1 {name=l76 lab=vdd}
T {trim and enable} 1060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 600 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 570 0 1 {name=l77 lab=vdd}
C {lab_pin.sym} 1230 600 0 0 {name=l78 lab=enable}
C {lab_pin.sym} 1270 630 0 1 {name=l79 lab=on1_b}
C {lab_pin.sym} 1270 600 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 600 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 570 0 1 {name=l81 lab=on1_b}
C {lab_pin.sym} 1480 600 0 0 {name=l82 lab=trim1}
C {lab_pin.sym} 1520 630 0 1 {name=l83 lab=nand1}
C {lab_pin.sym} 1520 600 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 600 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 570 0 1 {name=l85 lab=nand1}
C {lab_pin.sym} 1730 600 0 0 {name=l86 lab=enable}
C {lab_pin.sym} 1770 630 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 1770 600 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 570 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 1980 600 0 0 {name=l90 lab=on1_b}
C {lab_pin.sym} 2020 630 0 1 {name=l91 lab=on1}
C {lab_pin.sym} 2020 600 0 1 {name=l92 lab=vdd}
T {inverter} 2060 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 600 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 570 0 1 {name=l93 lab=on1}
C {lab_pin.sym} 2230 600 0 0 {name=l94 lab=on1_b}
C {lab_pin.sym} 2270 630 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 2270 600 0 1 {name=l96 lab=vss}
T {BIT 2} 0 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M25 L=0.5 W=4 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 870 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 900 0 0 {name=l98 lab=gate2}
C {lab_pin.sym} 20 930 0 1 {name=l99 lab=idac}
C {lab_pin.sym} 20 900 0 1 {name=l100 lab=vdd}
T {8 units, about 39 uA at the pin} 60 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 900 0 0 {name=M26 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 870 0 1 {name=l101 lab=idac_ref}
C {lab_pin.sym} 230 900 0 0 {name=l102 lab=on2_b}
C {lab_pin.sym} 270 930 0 1 {name=l103 lab=gate2}
C {lab_pin.sym} 270 900 0 1 {name=l104 lab=vdd}
T {gate switch} 310 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 900 0 0 {name=M27 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 870 0 1 {name=l105 lab=idac_ref}
C {lab_pin.sym} 480 900 0 0 {name=l106 lab=on2}
C {lab_pin.sym} 520 930 0 1 {name=l107 lab=gate2}
C {lab_pin.sym} 520 900 0 1 {name=l108 lab=vss}
T {NMOS half, gate line near 0.5 V cold} 560 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 900 0 0 {name=M28 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 870 0 1 {name=l109 lab=vdd}
C {lab_pin.sym} 730 900 0 0 {name=l110 lab=on2}
C {lab_pin.sym} 770 930 0 1 {name=l111 lab=gate2}
C {lab_pin.sym} 770 900 0 1 {name=l112 lab=vdd}
T {gate off to vdd} 810 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 900 0 0 {name=M29 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 870 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 980 900 0 0 {name=l114 lab=trim2}
C {lab_pin.sym} 1020 930 0 1 {name=l115 lab=on2_b}
C {lab_pin.sym} 1020 900 0 1 {name=l116 lab=vdd}
T {trim and enable} 1060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 900 0 0 {name=M30 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 870 0 1 {name=l117 lab=vdd}
C {lab_pin.sym} 1230 900 0 0 {name=l118 lab=enable}
C {lab_pin.sym} 1270 930 0 1 {name=l119 lab=on2_b}
C {lab_pin.sym} 1270 900 0 1 {name=l120 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 900 0 0 {name=M31 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 870 0 1 {name=l121 lab=on2_b}
C {lab_pin.sym} 1480 900 0 0 {name=l122 lab=trim2}
C {lab_pin.sym} 1520 930 0 1 {name=l123 lab=nand2}
C {lab_pin.sym} 1520 900 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 900 0 0 {name=M32 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 870 0 1 {name=l125 lab=nand2}
C {lab_pin.sym} 1730 900 0 0 {name=l126 lab=enable}
C {lab_pin.sym} 1770 930 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 1770 900 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M33 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 870 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 1980 900 0 0 {name=l130 lab=on2_b}
C {lab_pin.sym} 2020 930 0 1 {name=l131 lab=on2}
C {lab_pin.sym} 2020 900 0 1 {name=l132 lab=vdd}
T {inverter} 2060 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 900 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 870 0 1 {name=l133 lab=on2}
C {lab_pin.sym} 2230 900 0 0 {name=l134 lab=on2_b}
C {lab_pin.sym} 2270 930 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 2270 900 0 1 {name=l136 lab=vss}
T {BIT 3} 0 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=M35 L=0.5 W=4 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1170 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} -20 1200 0 0 {name=l138 lab=gate3}
C {lab_pin.sym} 20 1230 0 1 {name=l139 lab=idac}
C {lab_pin.sym} 20 1200 0 1 {name=l140 lab=vdd}
T {16 units, about 78 uA at the pin} 60 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1200 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 1170 0 1 {name=l141 lab=idac_ref}
C {lab_pin.sym} 230 1200 0 0 {name=l142 lab=on3_b}
C {lab_pin.sym} 270 1230 0 1 {name=l143 lab=gate3}
C {lab_pin.sym} 270 1200 0 1 {name=l144 lab=vdd}
T {gate switch} 310 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1170 0 1 {name=l145 lab=idac_ref}
C {lab_pin.sym} 480 1200 0 0 {name=l146 lab=on3}
C {lab_pin.sym} 520 1230 0 1 {name=l147 lab=gate3}
C {lab_pin.sym} 520 1200 0 1 {name=l148 lab=vss}
T {NMOS half, gate line near 0.5 V cold} 560 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1200 0 0 {name=M38 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 1170 0 1 {name=l149 lab=vdd}
C {lab_pin.sym} 730 1200 0 0 {name=l150 lab=on3}
C {lab_pin.sym} 770 1230 0 1 {name=l151 lab=gate3}
C {lab_pin.sym} 770 1200 0 1 {name=l152 lab=vdd}
T {gate off to vdd} 810 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=M39 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1170 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 980 1200 0 0 {name=l154 lab=trim3}
C {lab_pin.sym} 1020 1230 0 1 {name=l155 lab=on3_b}
C {lab_pin.sym} 1020 1200 0 1 {name=l156 lab=vdd}
T {trim and enable} 1060 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1200 0 0 {name=M40 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 1170 0 1 {name=l157 lab=vdd}
C {lab_pin.sym} 1230 1200 0 0 {name=l158 lab=enable}
C {lab_pin.sym} 1270 1230 0 1 {name=l159 lab=on3_b}
C {lab_pin.sym} 1270 1200 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=M41 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1170 0 1 {name=l161 lab=on3_b}
C {lab_pin.sym} 1480 1200 0 0 {name=l162 lab=trim3}
C {lab_pin.sym} 1520 1230 0 1 {name=l163 lab=nand3}
C {lab_pin.sym} 1520 1200 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1200 0 0 {name=M42 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 1170 0 1 {name=l165 lab=nand3}
C {lab_pin.sym} 1730 1200 0 0 {name=l166 lab=enable}
C {lab_pin.sym} 1770 1230 0 1 {name=l167 lab=vss}
C {lab_pin.sym} 1770 1200 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1200 0 0 {name=M43 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1170 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1980 1200 0 0 {name=l170 lab=on3_b}
C {lab_pin.sym} 2020 1230 0 1 {name=l171 lab=on3}
C {lab_pin.sym} 2020 1200 0 1 {name=l172 lab=vdd}
T {inverter} 2060 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1200 0 0 {name=M44 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 1170 0 1 {name=l173 lab=on3}
C {lab_pin.sym} 2230 1200 0 0 {name=l174 lab=on3_b}
C {lab_pin.sym} 2270 1230 0 1 {name=l175 lab=vss}
C {lab_pin.sym} 2270 1200 0 1 {name=l176 lab=vss}
T {BIT 4} 0 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1500 0 0 {name=M45 L=0.5 W=4 nf=1 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 1470 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} -20 1500 0 0 {name=l178 lab=gate4}
C {lab_pin.sym} 20 1530 0 1 {name=l179 lab=idac}
C {lab_pin.sym} 20 1500 0 1 {name=l180 lab=vdd}
T {32 units, about 155 uA at the pin} 60 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 250 1500 0 0 {name=M46 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 270 1470 0 1 {name=l181 lab=idac_ref}
C {lab_pin.sym} 230 1500 0 0 {name=l182 lab=on4_b}
C {lab_pin.sym} 270 1530 0 1 {name=l183 lab=gate4}
C {lab_pin.sym} 270 1500 0 1 {name=l184 lab=vdd}
T {gate switch} 310 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1500 0 0 {name=M47 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 1470 0 1 {name=l185 lab=idac_ref}
C {lab_pin.sym} 480 1500 0 0 {name=l186 lab=on4}
C {lab_pin.sym} 520 1530 0 1 {name=l187 lab=gate4}
C {lab_pin.sym} 520 1500 0 1 {name=l188 lab=vss}
T {NMOS half, gate line near 0.5 V cold} 560 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 1500 0 0 {name=M48 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 1470 0 1 {name=l189 lab=vdd}
C {lab_pin.sym} 730 1500 0 0 {name=l190 lab=on4}
C {lab_pin.sym} 770 1530 0 1 {name=l191 lab=gate4}
C {lab_pin.sym} 770 1500 0 1 {name=l192 lab=vdd}
T {gate off to vdd} 810 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1500 0 0 {name=M49 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 1470 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 980 1500 0 0 {name=l194 lab=trim4}
C {lab_pin.sym} 1020 1530 0 1 {name=l195 lab=on4_b}
C {lab_pin.sym} 1020 1500 0 1 {name=l196 lab=vdd}
T {trim and enable} 1060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 1500 0 0 {name=M50 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 1470 0 1 {name=l197 lab=vdd}
C {lab_pin.sym} 1230 1500 0 0 {name=l198 lab=enable}
C {lab_pin.sym} 1270 1530 0 1 {name=l199 lab=on4_b}
C {lab_pin.sym} 1270 1500 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1500 0 0 {name=M51 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 1470 0 1 {name=l201 lab=on4_b}
C {lab_pin.sym} 1480 1500 0 0 {name=l202 lab=trim4}
C {lab_pin.sym} 1520 1530 0 1 {name=l203 lab=nand4}
C {lab_pin.sym} 1520 1500 0 1 {name=l204 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1750 1500 0 0 {name=M52 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 1470 0 1 {name=l205 lab=nand4}
C {lab_pin.sym} 1730 1500 0 0 {name=l206 lab=enable}
C {lab_pin.sym} 1770 1530 0 1 {name=l207 lab=vss}
C {lab_pin.sym} 1770 1500 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=M53 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2020 1470 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 1980 1500 0 0 {name=l210 lab=on4_b}
C {lab_pin.sym} 2020 1530 0 1 {name=l211 lab=on4}
C {lab_pin.sym} 2020 1500 0 1 {name=l212 lab=vdd}
T {inverter} 2060 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2250 1500 0 0 {name=M54 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 2270 1470 0 1 {name=l213 lab=on4}
C {lab_pin.sym} 2230 1500 0 0 {name=l214 lab=on4_b}
C {lab_pin.sym} 2270 1530 0 1 {name=l215 lab=vss}
C {lab_pin.sym} 2270 1500 0 1 {name=l216 lab=vss}

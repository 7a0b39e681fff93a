* The LNA's noise devices as the schematic names them, with two that must not count
.subckt lna vdd vss rfin o1 o2 ibcg idac enable disable
XC2 s rfin sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=20 m=20
XM1 o1 ibcg s vss sky130_fd_pr__nfet_01v8 L=0.15 W=60 nf=20
XR2 vss s vss sky130_fd_pr__res_high_po W=5.73 L=4.13 mult=1 m=1
XM3 o1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=8
XM2 o2 g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=600 nf=120
XM4 o2 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=20
XM6 idac vb2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=30 nf=6
XM10 y vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1
.ends

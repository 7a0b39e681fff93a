* The LNA's noise devices and the bias block's ibcg output as the schematics
* name them; MPUGATE and the enable inverter must not count as the output
.subckt lna vdd vss rfin o1 o2 ibcg idac enable disable
XC2 s rfin sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=20 m=20
XM1 o1 ibcg s s sky130_fd_pr__nfet_01v8 L=0.15 W=48 nf=16
XR2 vss s vss sky130_fd_pr__res_high_po W=5.73 L=4.13 mult=1 m=1
XM3 o1 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=24 nf=8
XM2 o2 g2 vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=600 nf=120
XM4 o2 vss vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=60 nf=20
.ends
.subckt bias vdd vss iref en enable disable ibcg idac_ref iota vcm
XMPINPUTB input_pstack en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMPUGATE pmos_gate enable vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1
XMPBCG ibcg pmos_gate vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=80 nf=32
XM12 ibcg disable vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
.ends

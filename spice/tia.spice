* FEEDBACK NETWORK
* Rf and Cf cross over, outp to inn and outn to inp: the OTA is
* non-inverting from inp to outp, so this closes a negative loop.
* Rg to ground carries 50 uA through each Rf and sets the input common
* mode to vcm Rg / (Rg + Rf), 0.33 V, which gives the PMOS tail its
* headroom at ss_cold. The ratio is of like resistors, so it tracks.
.subckt tia_feedback inp inn outp outn vss
* rf 2.4 kohm: (4/pi) rf per unit of rf current
xr1 outp inn vss sky130_fd_pr__res_high_po W=1.41 L=9.2 mult=1 m=1
xr2 outn inp vss sky130_fd_pr__res_high_po W=1.41 L=9.2 mult=1 m=1
* cf 2.5 pf, two units a side: pole at 27 mhz
xc1 cfp inn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc2 cfp inn sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc3 cfn inp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
xc4 cfn inp sky130_fd_pr__cap_mim_m3_1 W=24.85 L=24.85 MF=1 m=1
* cf series 530 ohm: OTA output noise off the mixer at 1 GHz
* Without it Cf is 64 ohm at 1 GHz and the OTA output noise reaches o1 - o2
* almost whole; with it that share falls about fourfold. At 10 MHz it is 8%
* of Cf's reactance, and the OTA's larger Cc holds the margin.
xr5 outp cfp vss sky130_fd_pr__res_high_po W=5.73 L=8 mult=1 m=1
xr6 outn cfn vss sky130_fd_pr__res_high_po W=5.73 L=8 mult=1 m=1
* rg 6.6 kohm: input common mode 0.33 v
xr3 inp vss vss sky130_fd_pr__res_high_po W=1.41 L=27.4 mult=1 m=1
xr4 inn vss vss sky130_fd_pr__res_high_po W=1.41 L=27.4 mult=1 m=1
* across the inputs, 1.2 pf: LO products off the OTA input
* Counts twice in the input capacitance: 8.1 pF a side with Cdc, 9.0 pF at cap high.
xc5 inp inn sky130_fd_pr__cap_mim_m3_1 W=24.3 L=24.3 MF=1 m=1
.ends tia_feedback

* TIA
* The CMFB output drives the controlled loads directly.
.subckt tia vdd vss inp inn outp outn vcm ibias enable disable
xota vdd vss inp inn outp outn vcm ibias cm cm enable disable ota
xfeedback inp inn outp outn vss tia_feedback
.ends tia

* A drawn core's devices as Magic renumbers them, fingers apart and nets flattened
.subckt rf_core vdd vss rfin lop lon inp inn trim0 trim1 trim2 trim3 trim4 ibcg idac_ref enable disable
X0 inp lop xmixer_a1 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 vss xlna_g2 o2 vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 o1 ibcg xlna_s vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X9 o2 xlna_g2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X15 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
X18 xlna_s ibcg o1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15
X21 vdd vss o1 vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
X22 o2 vss vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15
X31 xlna_idac xlna_vb2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15
X431 vss xlna_s vss sky130_fd_pr__res_high_po_5p73 l=4.13
X12 vss xlna_rep1 vss sky130_fd_pr__res_high_po_1p41 l=27.31
.ends

* A drawn bias block as Magic extracts it: the ibcg output in two pieces,
* renumbered, source and drain in either order
.subckt bias vdd vss iref en enable disable ibcg idac_ref iota vcm
X0 vdd xpmos_gate ibcg vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=40 l=0.5
X1 xpmos_gate enable vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=1 l=0.15
X2 ibcg xpmos_gate vdd vdd sky130_fd_pr__pfet_01v8 ad=1 pd=5 as=1 ps=5 w=40 l=0.5
.ends

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -120 60 -120 {}
L 4 -60 120 60 120 {}
L 4 -60 -120 -60 120 {}
L 4 60 -120 60 120 {}
B 5 -82.5 -102.5 -77.5 -97.5 {name=vdd dir=inout}
B 5 -82.5 97.5 -77.5 102.5 {name=vss dir=inout}
B 5 -82.5 -42.5 -77.5 -37.5 {name=iref dir=in}
B 5 -82.5 -2.5 -77.5 2.5 {name=en dir=in}
B 5 77.5 -102.5 82.5 -97.5 {name=enable dir=out}
B 5 77.5 -62.5 82.5 -57.5 {name=disable dir=out}
B 5 77.5 -22.5 82.5 -17.5 {name=ibcg dir=out}
B 5 77.5 17.5 82.5 22.5 {name=idac_ref dir=out}
B 5 77.5 57.5 82.5 62.5 {name=iota dir=out}
B 5 77.5 97.5 82.5 102.5 {name=vcm dir=out}
L 4 -80 -100 -60 -100 {}
L 4 -80 100 -60 100 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 60 -100 80 -100 {}
L 4 60 -60 80 -60 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 60 60 80 60 {}
L 4 60 100 80 100 {}
T {vdd} -55 -106 0 0 0.15 0.15 {}
T {vss} -55 94 0 0 0.15 0.15 {}
T {iref} -55 -46 0 0 0.15 0.15 {}
T {en} -55 -6 0 0 0.15 0.15 {}
T {enable} 55 -106 0 1 0.15 0.15 {}
T {disable} 55 -66 0 1 0.15 0.15 {}
T {ibcg} 55 -26 0 1 0.15 0.15 {}
T {idac_ref} 55 14 0 1 0.15 0.15 {}
T {iota} 55 54 0 1 0.15 0.15 {}
T {vcm} 55 94 0 1 0.15 0.15 {}
T {@name} -60 -135 0 0 0.2 0.2 {}
T {@symname} -60 125 0 0 0.2 0.2 {}

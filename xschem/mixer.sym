v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -70 80 -70 {}
L 4 -80 70 80 70 {}
L 4 -80 -70 -80 70 {}
L 4 80 -70 80 70 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=vss dir=inout}
B 5 -102.5 -32.5 -97.5 -27.5 {name=o1 dir=inout}
B 5 -102.5 -12.5 -97.5 -7.5 {name=o2 dir=inout}
B 5 -102.5 7.5 -97.5 12.5 {name=lop dir=in}
B 5 -102.5 27.5 -97.5 32.5 {name=lon dir=in}
B 5 97.5 -52.5 102.5 -47.5 {name=inp dir=inout}
B 5 97.5 -32.5 102.5 -27.5 {name=inn dir=inout}
B 5 -102.5 47.5 -97.5 52.5 {name=disable dir=in}
L 4 -100 -50 -80 -50 {}
T {vss} -75 -56 0 0 0.15 0.15 {}
L 4 -100 -30 -80 -30 {}
T {o1} -75 -36 0 0 0.15 0.15 {}
L 4 -100 -10 -80 -10 {}
T {o2} -75 -16 0 0 0.15 0.15 {}
L 4 -100 10 -80 10 {}
T {lop} -75 4 0 0 0.15 0.15 {}
L 4 -100 30 -80 30 {}
T {lon} -75 24 0 0 0.15 0.15 {}
L 4 100 -50 80 -50 {}
T {inp} 75 -56 0 1 0.15 0.15 {}
L 4 100 -30 80 -30 {}
T {inn} 75 -36 0 1 0.15 0.15 {}
L 4 -100 50 -80 50 {}
T {disable} -75 44 0 0 0.15 0.15 {}
T {@name} -80 -85 0 0 0.2 0.2 {}
T {@symname} -80 75 0 0 0.2 0.2 {}

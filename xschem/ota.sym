v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -90 100 -90 {}
L 4 -100 90 100 90 {}
L 4 -100 -90 -100 90 {}
L 4 100 -90 100 90 {}
B 5 -122.5 -72.5 -117.5 -67.5 {name=vdd dir=inout}
B 5 -122.5 -52.5 -117.5 -47.5 {name=vss dir=inout}
B 5 -122.5 -32.5 -117.5 -27.5 {name=inp dir=in}
B 5 -122.5 -12.5 -117.5 -7.5 {name=inn dir=in}
B 5 117.5 -72.5 122.5 -67.5 {name=outp dir=out}
B 5 117.5 -52.5 122.5 -47.5 {name=outn dir=out}
B 5 -122.5 7.5 -117.5 12.5 {name=vcm dir=in}
B 5 -122.5 27.5 -117.5 32.5 {name=ibias dir=inout}
B 5 117.5 -32.5 122.5 -27.5 {name=cm_drive dir=out}
B 5 117.5 -12.5 122.5 -7.5 {name=cm_control dir=in}
B 5 -122.5 47.5 -117.5 52.5 {name=enable dir=in}
B 5 -122.5 67.5 -117.5 72.5 {name=disable dir=in}
L 4 -120 -70 -100 -70 {}
T {vdd} -95 -76 0 0 0.15 0.15 {}
L 4 -120 -50 -100 -50 {}
T {vss} -95 -56 0 0 0.15 0.15 {}
L 4 -120 -30 -100 -30 {}
T {inp} -95 -36 0 0 0.15 0.15 {}
L 4 -120 -10 -100 -10 {}
T {inn} -95 -16 0 0 0.15 0.15 {}
L 4 120 -70 100 -70 {}
T {outp} 95 -76 0 1 0.15 0.15 {}
L 4 120 -50 100 -50 {}
T {outn} 95 -56 0 1 0.15 0.15 {}
L 4 -120 10 -100 10 {}
T {vcm} -95 4 0 0 0.15 0.15 {}
L 4 -120 30 -100 30 {}
T {ibias} -95 24 0 0 0.15 0.15 {}
L 4 120 -30 100 -30 {}
T {cm_drive} 95 -36 0 1 0.15 0.15 {}
L 4 120 -10 100 -10 {}
T {cm_control} 95 -16 0 1 0.15 0.15 {}
L 4 -120 50 -100 50 {}
T {enable} -95 44 0 0 0.15 0.15 {}
L 4 -120 70 -100 70 {}
T {disable} -95 64 0 0 0.15 0.15 {}
T {@name} -100 -105 0 0 0.2 0.2 {}
T {@symname} -100 95 0 0 0.2 0.2 {}

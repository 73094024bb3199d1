v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 -60 60 {}
L 4 -60 -60 60 0 {}
L 4 -60 60 60 0 {}
L 4 0 -80 0 -30 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} 4 -78 0 0 0.2 0.2 {}
L 4 0 30 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 4 56 0 0 0.2 0.2 {}
L 4 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=inp dir=in}
T {inp} -55 -26 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=inn dir=in}
T {inn} -55 14 0 0 0.2 0.2 {}
L 4 20 -20 80 -20 {}
B 5 77.5 -22.5 82.5 -17.5 {name=outp dir=out}
T {outp} 78 -34 0 1 0.2 0.2 {}
L 4 20 20 80 20 {}
B 5 77.5 17.5 82.5 22.5 {name=outn dir=out}
T {outn} 78 6 0 1 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=vcm dir=in}
T {vcm} -80 36 0 0 0.2 0.2 {}
L 4 -80 70 -50 70 {}
L 4 -50 70 -50 55 {}
B 5 -82.5 67.5 -77.5 72.5 {name=ib dir=in}
T {ib} -80 56 0 0 0.2 0.2 {}
T {@symname} -40 -9 0 0 0.3 0.3 {}
T {@name} -60 -90 0 0 0.2 0.2 {}

v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 40 -40 40 40 {}
L 4 40 40 -40 40 {}
L 4 -40 40 -40 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
T {vdd} 0 -37 0 0 0.2 0.2 {hcenter=true}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 0 23 0 0 0.2 0.2 {hcenter=true}
B 5 -62.5 -22.5 -57.5 -17.5 {name=a dir=in}
T {a} -35 -26 0 0 0.2 0.2 {}
B 5 -62.5 17.5 -57.5 22.5 {name=enable dir=in}
T {enable} -35 14 0 0 0.2 0.2 {}
B 5 57.5 -22.5 62.5 -17.5 {name=y dir=out}
T {y} 35 -26 0 1 0.2 0.2 {}
T {@name} -40 -62 0 0 0.2 0.2 {}

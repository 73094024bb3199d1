v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
spice_sym_def="tcleval(.include [abs_sym_path cir/rcdsm.spice])"
}
V {}
S {}
E {}
L 4 -100 -100 100 -100 {}
L 4 100 -100 100 120 {}
L 4 100 120 -100 120 {}
L 4 -100 120 -100 -100 {}
L 4 0 -120 0 -100 {}
B 5 -2.5 -122.5 2.5 -117.5 {name=vdd dir=inout}
T {vdd} 0 -97 0 0 0.2 0.2 {hcenter=true}
L 4 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vss} 0 103 0 0 0.2 0.2 {hcenter=true}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=inp dir=in}
T {inp} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=inn dir=in}
T {inn} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=vref dir=in}
T {vref} -95 -26 0 0 0.2 0.2 {}
L 4 -120 20 -100 20 {}
B 5 -122.5 17.5 -117.5 22.5 {name=clk dir=in}
T {clk} -95 14 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=rst_n dir=in}
T {rst_n} -95 34 0 0 0.2 0.2 {}
L 4 100 -80 120 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=bs dir=out}
T {bs} 95 -86 0 1 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=eoc dir=out}
T {eoc} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=cal_fail dir=out}
T {cal_fail} 95 -26 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=cal_limit dir=out}
T {cal_limit} 95 -6 0 1 0.2 0.2 {}
L 4 100 20 120 20 {}
B 5 117.5 17.5 122.5 22.5 {name=code0 dir=out}
T {code0} 95 14 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=code1 dir=out}
T {code1} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=code2 dir=out}
T {code2} 95 54 0 1 0.2 0.2 {}
L 4 100 80 120 80 {}
B 5 117.5 77.5 122.5 82.5 {name=code3 dir=out}
T {code3} 95 74 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=code4 dir=out}
T {code4} 95 94 0 1 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=vcm dir=out}
T {vcm} -95 -46 0 0 0.2 0.2 {}
T {@symname} 0 -9 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -122 0 0 0.2 0.2 {}

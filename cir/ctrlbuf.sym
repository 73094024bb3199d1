v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -140 100 -140 {}
L 4 100 -140 100 180 {}
L 4 100 180 -100 180 {}
L 4 -100 180 -100 -140 {}
L 4 0 -160 0 -140 {}
B 5 -2.5 -162.5 2.5 -157.5 {name=vdd dir=inout}
T {vdd} 0 -137 0 0 0.2 0.2 {hcenter=true}
L 4 0 180 0 200 {}
B 5 -2.5 197.5 2.5 202.5 {name=vss dir=inout}
T {vss} 0 163 0 0 0.2 0.2 {hcenter=true}
L 4 -120 -120 -100 -120 {}
B 5 -122.5 -122.5 -117.5 -117.5 {name=rst_n dir=in}
T {rst_n} -95 -126 0 0 0.2 0.2 {}
L 4 -120 -80 -100 -80 {}
B 5 -122.5 -82.5 -117.5 -77.5 {name=d_c0 dir=in}
T {d_c0} -95 -86 0 0 0.2 0.2 {}
L 4 -120 -60 -100 -60 {}
B 5 -122.5 -62.5 -117.5 -57.5 {name=d_c1 dir=in}
T {d_c1} -95 -66 0 0 0.2 0.2 {}
L 4 -120 -40 -100 -40 {}
B 5 -122.5 -42.5 -117.5 -37.5 {name=d_c2 dir=in}
T {d_c2} -95 -46 0 0 0.2 0.2 {}
L 4 -120 -20 -100 -20 {}
B 5 -122.5 -22.5 -117.5 -17.5 {name=d_c3 dir=in}
T {d_c3} -95 -26 0 0 0.2 0.2 {}
L 4 -120 0 -100 0 {}
B 5 -122.5 -2.5 -117.5 2.5 {name=d_c4 dir=in}
T {d_c4} -95 -6 0 0 0.2 0.2 {}
L 4 -120 40 -100 40 {}
B 5 -122.5 37.5 -117.5 42.5 {name=d_eoc dir=in}
T {d_eoc} -95 34 0 0 0.2 0.2 {}
L 4 -120 60 -100 60 {}
B 5 -122.5 57.5 -117.5 62.5 {name=d_fail dir=in}
T {d_fail} -95 54 0 0 0.2 0.2 {}
L 4 -120 100 -100 100 {}
B 5 -122.5 97.5 -117.5 102.5 {name=d_osc_en dir=in}
T {d_osc_en} -95 94 0 0 0.2 0.2 {}
L 4 -120 120 -100 120 {}
B 5 -122.5 117.5 -117.5 122.5 {name=d_lf_reset dir=in}
T {d_lf_reset} -95 114 0 0 0.2 0.2 {}
L 4 -120 140 -100 140 {}
B 5 -122.5 137.5 -117.5 142.5 {name=d_q_en dir=in}
T {d_q_en} -95 134 0 0 0.2 0.2 {}
L 4 -120 160 -100 160 {}
B 5 -122.5 157.5 -117.5 162.5 {name=d_limit dir=in}
T {d_limit} -95 154 0 0 0.2 0.2 {}
L 4 100 -120 120 -120 {}
B 5 117.5 -122.5 122.5 -117.5 {name=rst_n_logic dir=out}
T {rst_n_logic} 95 -126 0 1 0.2 0.2 {}
L 4 100 -80 120 -80 {}
B 5 117.5 -82.5 122.5 -77.5 {name=c0 dir=out}
T {c0} 95 -86 0 1 0.2 0.2 {}
L 4 100 -60 120 -60 {}
B 5 117.5 -62.5 122.5 -57.5 {name=c1 dir=out}
T {c1} 95 -66 0 1 0.2 0.2 {}
L 4 100 -40 120 -40 {}
B 5 117.5 -42.5 122.5 -37.5 {name=c2 dir=out}
T {c2} 95 -46 0 1 0.2 0.2 {}
L 4 100 -20 120 -20 {}
B 5 117.5 -22.5 122.5 -17.5 {name=c3 dir=out}
T {c3} 95 -26 0 1 0.2 0.2 {}
L 4 100 0 120 0 {}
B 5 117.5 -2.5 122.5 2.5 {name=c4 dir=out}
T {c4} 95 -6 0 1 0.2 0.2 {}
L 4 100 40 120 40 {}
B 5 117.5 37.5 122.5 42.5 {name=eoc dir=out}
T {eoc} 95 34 0 1 0.2 0.2 {}
L 4 100 60 120 60 {}
B 5 117.5 57.5 122.5 62.5 {name=cal_fail dir=out}
T {cal_fail} 95 54 0 1 0.2 0.2 {}
L 4 100 100 120 100 {}
B 5 117.5 97.5 122.5 102.5 {name=osc_en dir=out}
T {osc_en} 95 94 0 1 0.2 0.2 {}
L 4 100 120 120 120 {}
B 5 117.5 117.5 122.5 122.5 {name=lf_reset dir=out}
T {lf_reset} 95 114 0 1 0.2 0.2 {}
L 4 100 140 120 140 {}
B 5 117.5 137.5 122.5 142.5 {name=q_en dir=out}
T {q_en} 95 134 0 1 0.2 0.2 {}
L 4 100 160 120 160 {}
B 5 117.5 157.5 122.5 162.5 {name=cal_limit dir=out}
T {cal_limit} 95 154 0 1 0.2 0.2 {}
T {@symname} 0 -109 0 0 0.3 0.3 {hcenter=true}
T {@name} -100 -162 0 0 0.2 0.2 {}

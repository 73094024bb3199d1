* int1, extracted by Magic
.subckt cell vdd vss a b y
X0 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.3 ps=2.1 w=2 l=0.15
X1 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=2 l=0.15
X2 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1 as=0.3 ps=2.1 w=2 l=0.15
X3 vss a y vss sky130_fd_pr__nfet_01v8 ad=0.3 pd=2.1
+ as=0.6 ps=4.2 w=2 l=0.15
X4 y a vss vss sky130_fd_pr__nfet_01v8 ad=0.6 pd=4.2 as=0.6 ps=4.2 w=1 l=0.15
X5 y b vdd vdd sky130_fd_pr__pfet_01v8_lvt ad=0.6 pd=4.2 as=0.6 ps=4.2 w=2 l=0.35
X6 a y sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45
X7 a y sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45
X8 y a sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45
X9 vss vss sky130_fd_pr__cap_mim_m3_1 l=6.45 w=6.45
X10 a net_1 vss sky130_fd_pr__res_high_po_1p41 l=42.2
X11 net_1 b vss sky130_fd_pr__res_high_po_1p41 l=42.2
Cw0 a y 1.5e-15
Cw1 y vss 2.5e-15
.ends cell

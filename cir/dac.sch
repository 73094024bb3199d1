v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback DAC} -400 -100 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=q}
C {ipin.sym} -400 120 0 0 {name=p4 lab=clk}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbpc}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=vbnc}
C {opin.sym} -400 320 0 0 {name=p9 lab=o1p}
C {opin.sym} -400 360 0 0 {name=p10 lab=o1n}
C {opin.sym} -400 400 0 0 {name=p11 lab=o2p}
C {opin.sym} -400 440 0 0 {name=p12 lab=o2n}
C {opin.sym} -400 480 0 0 {name=p13 lab=bs}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MC1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ckb}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MC1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=ckb}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MC2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=ck}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ckb}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MC2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=ck}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ckb}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=MT1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=a}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ckb}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=q}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {passes q while clk is low} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MT1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l21 lab=a}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=ck}
C {lab_pin.sym} 2520 -30 0 1 {name=l23 lab=q}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=ML1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l25 lab=qb}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=a}
C {lab_pin.sym} 3020 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=ML1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l29 lab=qb}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=a}
C {lab_pin.sym} 3520 30 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=ML2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=fb}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=qb}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=ML2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l37 lab=fb}
C {lab_pin.sym} 480 200 0 0 {name=l38 lab=qb}
C {lab_pin.sym} 520 230 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 520 200 0 1 {name=l40 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=MT2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=a}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=ck}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=fb}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vss}
T {holds while clk is high} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 200 0 0 {name=MT2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=a}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=ckb}
C {lab_pin.sym} 1520 170 0 1 {name=l47 lab=fb}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2000 200 0 0 {name=ML3P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l49 lab=bit}
C {lab_pin.sym} 1980 200 0 0 {name=l50 lab=qb}
C {lab_pin.sym} 2020 170 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=ML3N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l53 lab=bit}
C {lab_pin.sym} 2480 200 0 0 {name=l54 lab=qb}
C {lab_pin.sym} 2520 230 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2520 200 0 1 {name=l56 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 200 0 0 {name=MGP1P1 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l57 lab=mgp1_m}
C {lab_pin.sym} 2980 200 0 0 {name=l58 lab=qb}
C {lab_pin.sym} 3020 170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3020 200 0 1 {name=l60 lab=vdd}
T {slow rise, fast fall: PMOS gates cross low} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 200 0 0 {name=MGP1P2 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 230 0 1 {name=l61 lab=gpp}
C {lab_pin.sym} 3480 200 0 0 {name=l62 lab=gpn}
C {lab_pin.sym} 3520 170 0 1 {name=l63 lab=mgp1_m}
C {lab_pin.sym} 3520 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MGP1N1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=gpp}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 400 0 0 {name=MGP1N2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l69 lab=gpp}
C {lab_pin.sym} 480 400 0 0 {name=l70 lab=gpn}
C {lab_pin.sym} 520 430 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 520 400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MGP2P1 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l73 lab=mgp2_m}
C {lab_pin.sym} 980 400 0 0 {name=l74 lab=bit}
C {lab_pin.sym} 1020 370 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MGP2P2 L=0.3 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l77 lab=gpn}
C {lab_pin.sym} 1480 400 0 0 {name=l78 lab=gpp}
C {lab_pin.sym} 1520 370 0 1 {name=l79 lab=mgp2_m}
C {lab_pin.sym} 1520 400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MGP2N1 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l81 lab=gpn}
C {lab_pin.sym} 1980 400 0 0 {name=l82 lab=bit}
C {lab_pin.sym} 2020 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MGP2N2 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l85 lab=gpn}
C {lab_pin.sym} 2480 400 0 0 {name=l86 lab=gpp}
C {lab_pin.sym} 2520 430 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 2520 400 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MGN1P1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 430 0 1 {name=l89 lab=gnp}
C {lab_pin.sym} 2980 400 0 0 {name=l90 lab=qb}
C {lab_pin.sym} 3020 370 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 3020 400 0 1 {name=l92 lab=vdd}
T {fast rise, slow fall: NMOS gates cross high} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=MGN1P2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 430 0 1 {name=l93 lab=gnp}
C {lab_pin.sym} 3480 400 0 0 {name=l94 lab=gnn}
C {lab_pin.sym} 3520 370 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 3520 400 0 1 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MGN1N1 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=gnp}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=qb}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=mgn1_m}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MGN1N2 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l101 lab=mgn1_m}
C {lab_pin.sym} 480 600 0 0 {name=l102 lab=gnn}
C {lab_pin.sym} 520 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l104 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MGN2P1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l105 lab=gnn}
C {lab_pin.sym} 980 600 0 0 {name=l106 lab=bit}
C {lab_pin.sym} 1020 570 0 1 {name=l107 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MGN2P2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l109 lab=gnn}
C {lab_pin.sym} 1480 600 0 0 {name=l110 lab=gnp}
C {lab_pin.sym} 1520 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1520 600 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MGN2N1 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l113 lab=gnn}
C {lab_pin.sym} 1980 600 0 0 {name=l114 lab=bit}
C {lab_pin.sym} 2020 630 0 1 {name=l115 lab=mgn2_m}
C {lab_pin.sym} 2020 600 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MGN2N2 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l117 lab=mgn2_m}
C {lab_pin.sym} 2480 600 0 0 {name=l118 lab=gnp}
C {lab_pin.sym} 2520 630 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2520 600 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MB1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l121 lab=bsb}
C {lab_pin.sym} 2980 600 0 0 {name=l122 lab=bit}
C {lab_pin.sym} 3020 570 0 1 {name=l123 lab=vdd}
C {lab_pin.sym} 3020 600 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MB1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l125 lab=bsb}
C {lab_pin.sym} 3480 600 0 0 {name=l126 lab=bit}
C {lab_pin.sym} 3520 630 0 1 {name=l127 lab=vss}
C {lab_pin.sym} 3520 600 0 1 {name=l128 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MB2P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=bs}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=bsb}
C {lab_pin.sym} 20 770 0 1 {name=l131 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
T {drives the pad net, about 0.1 pF} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MB2N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l133 lab=bs}
C {lab_pin.sym} 480 800 0 0 {name=l134 lab=bsb}
C {lab_pin.sym} 520 830 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 800 0 0 {name=MPS1 L=2 W=22 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 830 0 1 {name=l137 lab=ps1}
C {lab_pin.sym} 980 800 0 0 {name=l138 lab=vbp}
C {lab_pin.sym} 1020 770 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 1020 800 0 1 {name=l140 lab=vdd}
T {source, I1 = 12.5 uA} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 800 0 0 {name=MPC1 L=0.5 W=22 nf=11 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l141 lab=pd1}
C {lab_pin.sym} 1480 800 0 0 {name=l142 lab=vbpc}
C {lab_pin.sym} 1520 770 0 1 {name=l143 lab=ps1}
C {lab_pin.sym} 1520 800 0 1 {name=l144 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 800 0 0 {name=MPW1P L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 830 0 1 {name=l145 lab=o1p}
C {lab_pin.sym} 1980 800 0 0 {name=l146 lab=gpp}
C {lab_pin.sym} 2020 770 0 1 {name=l147 lab=pd1}
C {lab_pin.sym} 2020 800 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 800 0 0 {name=MPW1N L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 830 0 1 {name=l149 lab=o1n}
C {lab_pin.sym} 2480 800 0 0 {name=l150 lab=gpn}
C {lab_pin.sym} 2520 770 0 1 {name=l151 lab=pd1}
C {lab_pin.sym} 2520 800 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MNS1 L=2 W=22 nf=22 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l153 lab=ns1}
C {lab_pin.sym} 2980 800 0 0 {name=l154 lab=vbn}
C {lab_pin.sym} 3020 830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3020 800 0 1 {name=l156 lab=vss}
T {sink, I1 = 12.5 uA} 3060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 800 0 0 {name=MNC1 L=0.5 W=22 nf=22 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 770 0 1 {name=l157 lab=nd1}
C {lab_pin.sym} 3480 800 0 0 {name=l158 lab=vbnc}
C {lab_pin.sym} 3520 830 0 1 {name=l159 lab=ns1}
C {lab_pin.sym} 3520 800 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNW1P L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=o1p}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=gnp}
C {lab_pin.sym} 20 1030 0 1 {name=l163 lab=nd1}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MNW1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l165 lab=o1n}
C {lab_pin.sym} 480 1000 0 0 {name=l166 lab=gnn}
C {lab_pin.sym} 520 1030 0 1 {name=l167 lab=nd1}
C {lab_pin.sym} 520 1000 0 1 {name=l168 lab=vss}
C {devices/capa.sym} 1000 1000 0 0 {name=CW1P m=1 value=20f}
C {lab_pin.sym} 1000 970 0 1 {name=l169 lab=o1p}
C {lab_pin.sym} 1000 1030 0 1 {name=l170 lab=vss}
T {wire estimate} 1060 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 1500 1000 0 0 {name=CW1N m=1 value=20f}
C {lab_pin.sym} 1500 970 0 1 {name=l171 lab=o1n}
C {lab_pin.sym} 1500 1030 0 1 {name=l172 lab=vss}
T {wire estimate} 1560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1000 0 0 {name=MPS2 L=2 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1030 0 1 {name=l173 lab=ps2}
C {lab_pin.sym} 1980 1000 0 0 {name=l174 lab=vbp}
C {lab_pin.sym} 2020 970 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 2020 1000 0 1 {name=l176 lab=vdd}
T {source, I2 = 4/11 I1 = 4.55 uA} 2060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1000 0 0 {name=MPC2 L=0.5 W=8 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1030 0 1 {name=l177 lab=pd2}
C {lab_pin.sym} 2480 1000 0 0 {name=l178 lab=vbpc}
C {lab_pin.sym} 2520 970 0 1 {name=l179 lab=ps2}
C {lab_pin.sym} 2520 1000 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1000 0 0 {name=MPW2P L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1030 0 1 {name=l181 lab=o2p}
C {lab_pin.sym} 2980 1000 0 0 {name=l182 lab=gpp}
C {lab_pin.sym} 3020 970 0 1 {name=l183 lab=pd2}
C {lab_pin.sym} 3020 1000 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 1000 0 0 {name=MPW2N L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1030 0 1 {name=l185 lab=o2n}
C {lab_pin.sym} 3480 1000 0 0 {name=l186 lab=gpn}
C {lab_pin.sym} 3520 970 0 1 {name=l187 lab=pd2}
C {lab_pin.sym} 3520 1000 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNS2 L=2 W=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l189 lab=ns2}
C {lab_pin.sym} -20 1200 0 0 {name=l190 lab=vbn}
C {lab_pin.sym} 20 1230 0 1 {name=l191 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l192 lab=vss}
T {sink, I2 = 4/11 I1 = 4.55 uA} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1200 0 0 {name=MNC2 L=0.5 W=8 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l193 lab=nd2}
C {lab_pin.sym} 480 1200 0 0 {name=l194 lab=vbnc}
C {lab_pin.sym} 520 1230 0 1 {name=l195 lab=ns2}
C {lab_pin.sym} 520 1200 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1200 0 0 {name=MNW2P L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l197 lab=o2p}
C {lab_pin.sym} 980 1200 0 0 {name=l198 lab=gnp}
C {lab_pin.sym} 1020 1230 0 1 {name=l199 lab=nd2}
C {lab_pin.sym} 1020 1200 0 1 {name=l200 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1200 0 0 {name=MNW2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l201 lab=o2n}
C {lab_pin.sym} 1480 1200 0 0 {name=l202 lab=gnn}
C {lab_pin.sym} 1520 1230 0 1 {name=l203 lab=nd2}
C {lab_pin.sym} 1520 1200 0 1 {name=l204 lab=vss}
C {devices/capa.sym} 2000 1200 0 0 {name=CW2P m=1 value=20f}
C {lab_pin.sym} 2000 1170 0 1 {name=l205 lab=o2p}
C {lab_pin.sym} 2000 1230 0 1 {name=l206 lab=vss}
T {wire estimate} 2060 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1200 0 0 {name=CW2N m=1 value=20f}
C {lab_pin.sym} 2500 1170 0 1 {name=l207 lab=o2n}
C {lab_pin.sym} 2500 1230 0 1 {name=l208 lab=vss}
T {wire estimate} 2560 1190 0 0 0.2 0.2 {}

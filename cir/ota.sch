v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {opin.sym} -400 160 0 0 {name=p5 lab=outp}
C {opin.sym} -400 200 0 0 {name=p6 lab=outn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vcm}
C {ipin.sym} -400 280 0 0 {name=p8 lab=ib}
T {bias mirror} 0 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MB L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {terminates ib, one unit of every nfet mirror} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT L=0.5 W=160 nf=32 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=tail}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {tail 100 uA, long L for a low saturation voltage under the input pair} 60 190 0 0 0.2 0.2 {}
T {input pair} 300 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 0 0 0 {name=M1P L=0.3 W=120 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 -30 0 1 {name=l9 lab=dp}
C {lab_pin.sym} 280 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vss}
T {lvt, wide and weakly inverted for a low V_gs at 0.76 V common mode} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 200 0 0 {name=M1N L=0.3 W=120 nf=12 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 170 0 1 {name=l13 lab=dn}
C {lab_pin.sym} 280 200 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=vss}
T {separate instance so the pair mismatch is drawn} 360 190 0 0 0.2 0.2 {}
T {cascodes} 300 400 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 500 0 0 {name=M2P L=0.3 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 470 0 1 {name=l17 lab=xp}
C {lab_pin.sym} 280 500 0 0 {name=l18 lab=vcas}
C {lab_pin.sym} 320 530 0 1 {name=l19 lab=dp}
C {lab_pin.sym} 320 500 0 1 {name=l20 lab=vss}
T {cascode, lifts the first stage gain} 360 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 700 0 0 {name=M2N L=0.3 W=60 nf=6 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 320 670 0 1 {name=l21 lab=xn}
C {lab_pin.sym} 280 700 0 0 {name=l22 lab=vcas}
C {lab_pin.sym} 320 730 0 1 {name=l23 lab=dn}
C {lab_pin.sym} 320 700 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 500 0 0 {name=MCD L=0.5 W=40 nf=8 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 530 0 1 {name=l25 lab=vcas}
C {lab_pin.sym} -20 500 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 20 470 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 20 500 0 1 {name=l28 lab=vdd}
T {vcas one weak-inversion V_sg below vdd, so it tracks the second stage gate} 60 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MCS L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 670 0 1 {name=l29 lab=vcas}
C {lab_pin.sym} -20 700 0 0 {name=l30 lab=ib}
C {lab_pin.sym} 20 730 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 20 700 0 1 {name=l32 lab=vss}
T {12.5 uA for the cascode bias} 60 690 0 0 0.2 0.2 {}
T {first stage loads} 600 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 0 0 0 {name=M3P L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l33 lab=xp}
C {lab_pin.sym} 580 0 0 0 {name=l34 lab=cmc}
C {lab_pin.sym} 620 -30 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l36 lab=vdd}
T {controlled quarter of the load, one diode width} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 200 0 0 {name=M3N L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 230 0 1 {name=l37 lab=xn}
C {lab_pin.sym} 580 200 0 0 {name=l38 lab=cmc}
C {lab_pin.sym} 620 170 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 620 200 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 400 0 0 {name=M4P L=1 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l41 lab=xp}
C {lab_pin.sym} 580 400 0 0 {name=l42 lab=vbl}
C {lab_pin.sym} 620 370 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l44 lab=vdd}
T {fixed three quarters of the load, keeps the cmfb gain and cmc capacitance low} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 600 0 0 {name=M4N L=1 W=30 nf=6 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 630 0 1 {name=l45 lab=xn}
C {lab_pin.sym} 580 600 0 0 {name=l46 lab=vbl}
C {lab_pin.sym} 620 570 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 620 600 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 800 0 0 {name=MLD L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l49 lab=vbl}
C {lab_pin.sym} 580 800 0 0 {name=l50 lab=vbl}
C {lab_pin.sym} 620 770 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l52 lab=vdd}
T {load reference diode, 12.5 uA} 660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1000 0 0 {name=MLS L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 970 0 1 {name=l53 lab=vbl}
C {lab_pin.sym} 580 1000 0 0 {name=l54 lab=ib}
C {lab_pin.sym} 620 1030 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 620 1000 0 1 {name=l56 lab=vss}
T {second stage} 900 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 0 0 0 {name=M5P L=0.5 W=90 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 30 0 1 {name=l57 lab=outp}
C {lab_pin.sym} 880 0 0 0 {name=l58 lab=xp}
C {lab_pin.sym} 920 -30 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 920 0 0 1 {name=l60 lab=vdd}
T {150 uA, gm sets the second pole} 960 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 200 0 0 {name=M5N L=0.5 W=90 nf=18 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 230 0 1 {name=l61 lab=outn}
C {lab_pin.sym} 880 200 0 0 {name=l62 lab=xn}
C {lab_pin.sym} 920 170 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 920 200 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 400 0 0 {name=M6P L=0.5 W=240 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 370 0 1 {name=l65 lab=outp}
C {lab_pin.sym} 880 400 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 920 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l68 lab=vss}
T {150 uA sink, twelve bias units} 960 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 600 0 0 {name=M6N L=0.5 W=240 nf=48 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 570 0 1 {name=l69 lab=outn}
C {lab_pin.sym} 880 600 0 0 {name=l70 lab=ib}
C {lab_pin.sym} 920 630 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 920 600 0 1 {name=l72 lab=vss}
T {miller compensation} 1200 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CCP W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 1 {name=l73 lab=outp}
C {lab_pin.sym} 1200 30 0 1 {name=l74 lab=zp}
T {Miller capacitor} 1260 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=CCN W=26 L=26 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 170 0 1 {name=l75 lab=outn}
C {lab_pin.sym} 1200 230 0 1 {name=l76 lab=zn}
C {sky130_fd_pr/res_high_po.sym} 1200 400 0 0 {name=RZP0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 370 0 1 {name=l77 lab=zp}
C {lab_pin.sym} 1200 430 0 1 {name=l78 lab=xp}
C {lab_pin.sym} 1180 400 0 0 {name=l79 lab=vss}
T {nulling resistor, units in parallel} 1260 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1320 400 0 0 {name=RZP1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 370 0 1 {name=l80 lab=zp}
C {lab_pin.sym} 1320 430 0 1 {name=l81 lab=xp}
C {lab_pin.sym} 1300 400 0 0 {name=l82 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 400 0 0 {name=RZP2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 370 0 1 {name=l83 lab=zp}
C {lab_pin.sym} 1440 430 0 1 {name=l84 lab=xp}
C {lab_pin.sym} 1420 400 0 0 {name=l85 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 400 0 0 {name=RZP3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 370 0 1 {name=l86 lab=zp}
C {lab_pin.sym} 1560 430 0 1 {name=l87 lab=xp}
C {lab_pin.sym} 1540 400 0 0 {name=l88 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 400 0 0 {name=RZP4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 370 0 1 {name=l89 lab=zp}
C {lab_pin.sym} 1680 430 0 1 {name=l90 lab=xp}
C {lab_pin.sym} 1660 400 0 0 {name=l91 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 400 0 0 {name=RZP5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 370 0 1 {name=l92 lab=zp}
C {lab_pin.sym} 1800 430 0 1 {name=l93 lab=xp}
C {lab_pin.sym} 1780 400 0 0 {name=l94 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 400 0 0 {name=RZP6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 370 0 1 {name=l95 lab=zp}
C {lab_pin.sym} 1920 430 0 1 {name=l96 lab=xp}
C {lab_pin.sym} 1900 400 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 400 0 0 {name=RZP7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 370 0 1 {name=l98 lab=zp}
C {lab_pin.sym} 2040 430 0 1 {name=l99 lab=xp}
C {lab_pin.sym} 2020 400 0 0 {name=l100 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=RZN0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 1 {name=l101 lab=zn}
C {lab_pin.sym} 1200 630 0 1 {name=l102 lab=xn}
C {lab_pin.sym} 1180 600 0 0 {name=l103 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1320 600 0 0 {name=RZN1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1320 570 0 1 {name=l104 lab=zn}
C {lab_pin.sym} 1320 630 0 1 {name=l105 lab=xn}
C {lab_pin.sym} 1300 600 0 0 {name=l106 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1440 600 0 0 {name=RZN2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1440 570 0 1 {name=l107 lab=zn}
C {lab_pin.sym} 1440 630 0 1 {name=l108 lab=xn}
C {lab_pin.sym} 1420 600 0 0 {name=l109 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1560 600 0 0 {name=RZN3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1560 570 0 1 {name=l110 lab=zn}
C {lab_pin.sym} 1560 630 0 1 {name=l111 lab=xn}
C {lab_pin.sym} 1540 600 0 0 {name=l112 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1680 600 0 0 {name=RZN4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1680 570 0 1 {name=l113 lab=zn}
C {lab_pin.sym} 1680 630 0 1 {name=l114 lab=xn}
C {lab_pin.sym} 1660 600 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 600 0 0 {name=RZN5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 570 0 1 {name=l116 lab=zn}
C {lab_pin.sym} 1800 630 0 1 {name=l117 lab=xn}
C {lab_pin.sym} 1780 600 0 0 {name=l118 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1920 600 0 0 {name=RZN6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1920 570 0 1 {name=l119 lab=zn}
C {lab_pin.sym} 1920 630 0 1 {name=l120 lab=xn}
C {lab_pin.sym} 1900 600 0 0 {name=l121 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2040 600 0 0 {name=RZN7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2040 570 0 1 {name=l122 lab=zn}
C {lab_pin.sym} 2040 630 0 1 {name=l123 lab=xn}
C {lab_pin.sym} 2020 600 0 0 {name=l124 lab=vss}
T {common-mode sense} 1700 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=RSP0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l125 lab=outp}
C {lab_pin.sym} 1700 30 0 1 {name=l126 lab=sp1}
C {lab_pin.sym} 1680 0 0 0 {name=l127 lab=vss}
T {sense string} 1760 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1820 0 0 0 {name=RSP1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 -30 0 1 {name=l128 lab=sp1}
C {lab_pin.sym} 1820 30 0 1 {name=l129 lab=sp2}
C {lab_pin.sym} 1800 0 0 0 {name=l130 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1940 0 0 0 {name=RSP2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1940 -30 0 1 {name=l131 lab=sp2}
C {lab_pin.sym} 1940 30 0 1 {name=l132 lab=sp3}
C {lab_pin.sym} 1920 0 0 0 {name=l133 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2060 0 0 0 {name=RSP3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2060 -30 0 1 {name=l134 lab=sp3}
C {lab_pin.sym} 2060 30 0 1 {name=l135 lab=sp4}
C {lab_pin.sym} 2040 0 0 0 {name=l136 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2180 0 0 0 {name=RSP4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2180 -30 0 1 {name=l137 lab=sp4}
C {lab_pin.sym} 2180 30 0 1 {name=l138 lab=sp5}
C {lab_pin.sym} 2160 0 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 0 0 0 {name=RSP5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 -30 0 1 {name=l140 lab=sp5}
C {lab_pin.sym} 2300 30 0 1 {name=l141 lab=sp6}
C {lab_pin.sym} 2280 0 0 0 {name=l142 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2420 0 0 0 {name=RSP6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 -30 0 1 {name=l143 lab=sp6}
C {lab_pin.sym} 2420 30 0 1 {name=l144 lab=sp7}
C {lab_pin.sym} 2400 0 0 0 {name=l145 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2540 0 0 0 {name=RSP7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2540 -30 0 1 {name=l146 lab=sp7}
C {lab_pin.sym} 2540 30 0 1 {name=l147 lab=cms}
C {lab_pin.sym} 2520 0 0 0 {name=l148 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 0 0 0 {name=CBP W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2660 -30 0 1 {name=l149 lab=outp}
C {lab_pin.sym} 2660 30 0 1 {name=l150 lab=cms}
T {bypass, 14 um so the wiring on cms cannot undo it} 2720 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1700 300 0 0 {name=RSN0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 270 0 1 {name=l151 lab=outn}
C {lab_pin.sym} 1700 330 0 1 {name=l152 lab=sn1}
C {lab_pin.sym} 1680 300 0 0 {name=l153 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1820 300 0 0 {name=RSN1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1820 270 0 1 {name=l154 lab=sn1}
C {lab_pin.sym} 1820 330 0 1 {name=l155 lab=sn2}
C {lab_pin.sym} 1800 300 0 0 {name=l156 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1940 300 0 0 {name=RSN2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1940 270 0 1 {name=l157 lab=sn2}
C {lab_pin.sym} 1940 330 0 1 {name=l158 lab=sn3}
C {lab_pin.sym} 1920 300 0 0 {name=l159 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2060 300 0 0 {name=RSN3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2060 270 0 1 {name=l160 lab=sn3}
C {lab_pin.sym} 2060 330 0 1 {name=l161 lab=sn4}
C {lab_pin.sym} 2040 300 0 0 {name=l162 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2180 300 0 0 {name=RSN4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2180 270 0 1 {name=l163 lab=sn4}
C {lab_pin.sym} 2180 330 0 1 {name=l164 lab=sn5}
C {lab_pin.sym} 2160 300 0 0 {name=l165 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2300 300 0 0 {name=RSN5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2300 270 0 1 {name=l166 lab=sn5}
C {lab_pin.sym} 2300 330 0 1 {name=l167 lab=sn6}
C {lab_pin.sym} 2280 300 0 0 {name=l168 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2420 300 0 0 {name=RSN6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2420 270 0 1 {name=l169 lab=sn6}
C {lab_pin.sym} 2420 330 0 1 {name=l170 lab=sn7}
C {lab_pin.sym} 2400 300 0 0 {name=l171 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2540 300 0 0 {name=RSN7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2540 270 0 1 {name=l172 lab=sn7}
C {lab_pin.sym} 2540 330 0 1 {name=l173 lab=cms}
C {lab_pin.sym} 2520 300 0 0 {name=l174 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2660 300 0 0 {name=CBN W=14 L=14 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2660 270 0 1 {name=l175 lab=outn}
C {lab_pin.sym} 2660 330 0 1 {name=l176 lab=cms}
T {common-mode amplifier} 3000 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=M7A L=0.3 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l177 lab=cmc}
C {lab_pin.sym} 2980 0 0 0 {name=l178 lab=cms}
C {lab_pin.sym} 3020 30 0 1 {name=l179 lab=s7}
C {lab_pin.sym} 3020 0 0 1 {name=l180 lab=vss}
T {lvt so it works at vcm = 0.81 V} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 200 0 0 {name=M7B L=0.3 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l181 lab=cmr}
C {lab_pin.sym} 2980 200 0 0 {name=l182 lab=vcm}
C {lab_pin.sym} 3020 230 0 1 {name=l183 lab=s7}
C {lab_pin.sym} 3020 200 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=M8 L=0.5 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l185 lab=s7}
C {lab_pin.sym} 2980 400 0 0 {name=l186 lab=ib}
C {lab_pin.sym} 3020 430 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3020 400 0 1 {name=l188 lab=vss}
T {12.5 uA, one bias unit, keeps the common-mode crossing low} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 0 0 0 {name=M9A L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 30 0 1 {name=l189 lab=cmc}
C {lab_pin.sym} 3280 0 0 0 {name=l190 lab=cmc}
C {lab_pin.sym} 3320 -30 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 3320 0 0 1 {name=l192 lab=vdd}
T {cmfb diode, same size as the controlled load} 3360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 200 0 0 {name=M9B L=1 W=10 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 230 0 1 {name=l193 lab=cmr}
C {lab_pin.sym} 3280 200 0 0 {name=l194 lab=cmr}
C {lab_pin.sym} 3320 170 0 1 {name=l195 lab=vdd}
C {lab_pin.sym} 3320 200 0 1 {name=l196 lab=vdd}

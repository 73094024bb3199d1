v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Quantizer and clock buffer} -400 -100 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inn}
C {ipin.sym} -400 160 0 0 {name=p5 lab=clk}
C {opin.sym} -400 200 0 0 {name=p6 lab=clkb}
C {opin.sym} -400 240 0 0 {name=p7 lab=q}
C {ipin.sym} -400 280 0 0 {name=p8 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MK1P L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=ckn}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=clk}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MK1N L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=ckn}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=clk}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MK2P L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 30 0 1 {name=l9 lab=clkb}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ckn}
C {lab_pin.sym} 1020 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vdd}
T {drives the dac latch and the calibration logic} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MK2N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=clkb}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ckn}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MK3P L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=cks}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=ckn}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=mk3}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vdd}
T {separate branch for the StrongARM, a NOR with enb, series pfets twice as wide so cks rises as before} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 0 0 0 {name=MK3N L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=cks}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=ckn}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vss}
C {devices/capa.sym} 3000 0 0 0 {name=CWK m=1 value=50f}
C {lab_pin.sym} 3000 -30 0 1 {name=l25 lab=clkb}
C {lab_pin.sym} 3000 30 0 1 {name=l26 lab=vss}
T {wire estimate} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 0 0 0 {name=M1 L=0.15 W=4 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 3480 0 0 0 {name=l28 lab=cks}
C {lab_pin.sym} 3520 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 3520 0 0 1 {name=l30 lab=vss}
T {tail, evaluates while clk is high} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.25 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l31 lab=xp}
C {lab_pin.sym} -20 200 0 0 {name=l32 lab=inp}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l34 lab=vss}
T {input pair, 32 um2 for a few mV of offset sigma} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=M3 L=0.25 W=8 nf=4 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l35 lab=xn}
C {lab_pin.sym} 480 200 0 0 {name=l36 lab=inn}
C {lab_pin.sym} 520 230 0 1 {name=l37 lab=tail}
C {lab_pin.sym} 520 200 0 1 {name=l38 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 200 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l39 lab=on}
C {lab_pin.sym} 980 200 0 0 {name=l40 lab=op}
C {lab_pin.sym} 1020 230 0 1 {name=l41 lab=xp}
C {lab_pin.sym} 1020 200 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l43 lab=op}
C {lab_pin.sym} 1480 200 0 0 {name=l44 lab=on}
C {lab_pin.sym} 1520 230 0 1 {name=l45 lab=xn}
C {lab_pin.sym} 1520 200 0 1 {name=l46 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 200 0 0 {name=M6 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 230 0 1 {name=l47 lab=on}
C {lab_pin.sym} 1980 200 0 0 {name=l48 lab=op}
C {lab_pin.sym} 2020 170 0 1 {name=l49 lab=vdd}
C {lab_pin.sym} 2020 200 0 1 {name=l50 lab=vdd}
T {lvt so the latch regenerates at 1.62 V, -40 C} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=M7 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 230 0 1 {name=l51 lab=op}
C {lab_pin.sym} 2480 200 0 0 {name=l52 lab=on}
C {lab_pin.sym} 2520 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2520 200 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=M8 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l55 lab=on}
C {lab_pin.sym} 2980 200 0 0 {name=l56 lab=cks}
C {lab_pin.sym} 3020 170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 3020 200 0 1 {name=l58 lab=vdd}
T {reset high while clk is low} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 200 0 0 {name=M9 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 230 0 1 {name=l59 lab=op}
C {lab_pin.sym} 3480 200 0 0 {name=l60 lab=cks}
C {lab_pin.sym} 3520 170 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 3520 200 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=M10 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l63 lab=xp}
C {lab_pin.sym} -20 400 0 0 {name=l64 lab=cks}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 400 0 0 {name=M11 L=0.35 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l67 lab=xn}
C {lab_pin.sym} 480 400 0 0 {name=l68 lab=cks}
C {lab_pin.sym} 520 370 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MS1P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 430 0 1 {name=l71 lab=set}
C {lab_pin.sym} 980 400 0 0 {name=l72 lab=on}
C {lab_pin.sym} 1020 370 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 1020 400 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 400 0 0 {name=MS1N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l75 lab=set}
C {lab_pin.sym} 1480 400 0 0 {name=l76 lab=on}
C {lab_pin.sym} 1520 430 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1520 400 0 1 {name=l78 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2000 400 0 0 {name=MS2P L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 430 0 1 {name=l79 lab=reset}
C {lab_pin.sym} 1980 400 0 0 {name=l80 lab=op}
C {lab_pin.sym} 2020 370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 2020 400 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 400 0 0 {name=MS2N L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l83 lab=reset}
C {lab_pin.sym} 2480 400 0 0 {name=l84 lab=op}
C {lab_pin.sym} 2520 430 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 2520 400 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 400 0 0 {name=MR1P1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 430 0 1 {name=l87 lab=mr1_m}
C {lab_pin.sym} 2980 400 0 0 {name=l88 lab=reset}
C {lab_pin.sym} 3020 370 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 3020 400 0 1 {name=l90 lab=vdd}
T {holds q through the reset phase} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 400 0 0 {name=MR1P2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 430 0 1 {name=l91 lab=ql}
C {lab_pin.sym} 3480 400 0 0 {name=l92 lab=qlb}
C {lab_pin.sym} 3520 370 0 1 {name=l93 lab=mr1_m}
C {lab_pin.sym} 3520 400 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MR1N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l95 lab=ql}
C {lab_pin.sym} -20 600 0 0 {name=l96 lab=reset}
C {lab_pin.sym} 20 630 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 500 600 0 0 {name=MR1N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l99 lab=ql}
C {lab_pin.sym} 480 600 0 0 {name=l100 lab=qlb}
C {lab_pin.sym} 520 630 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MR2P1 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l103 lab=mr2_m}
C {lab_pin.sym} 980 600 0 0 {name=l104 lab=set}
C {lab_pin.sym} 1020 570 0 1 {name=l105 lab=vdd}
C {lab_pin.sym} 1020 600 0 1 {name=l106 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MR2P2 L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l107 lab=qlb}
C {lab_pin.sym} 1480 600 0 0 {name=l108 lab=ql}
C {lab_pin.sym} 1520 570 0 1 {name=l109 lab=mr2_m}
C {lab_pin.sym} 1520 600 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MR2N1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l111 lab=qlb}
C {lab_pin.sym} 1980 600 0 0 {name=l112 lab=set}
C {lab_pin.sym} 2020 630 0 1 {name=l113 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MR2N2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l115 lab=qlb}
C {lab_pin.sym} 2480 600 0 0 {name=l116 lab=ql}
C {lab_pin.sym} 2520 630 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 2520 600 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 600 0 0 {name=MO1P L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 630 0 1 {name=l119 lab=q}
C {lab_pin.sym} 2980 600 0 0 {name=l120 lab=qlb}
C {lab_pin.sym} 3020 570 0 1 {name=l121 lab=vdd}
C {lab_pin.sym} 3020 600 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3500 600 0 0 {name=MO1N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 1 {name=l123 lab=q}
C {lab_pin.sym} 3480 600 0 0 {name=l124 lab=qlb}
C {lab_pin.sym} 3520 630 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 3520 600 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MO2P L=0.15 W=1.68 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l127 lab=dummy}
C {lab_pin.sym} -20 800 0 0 {name=l128 lab=ql}
C {lab_pin.sym} 20 770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l130 lab=vdd}
T {balances the latch load} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 800 0 0 {name=MO2N L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l131 lab=dummy}
C {lab_pin.sym} 480 800 0 0 {name=l132 lab=ql}
C {lab_pin.sym} 520 830 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 520 800 0 1 {name=l134 lab=vss}
C {devices/capa.sym} 1000 800 0 0 {name=CWQ m=1 value=20f}
C {lab_pin.sym} 1000 770 0 1 {name=l135 lab=q}
C {lab_pin.sym} 1000 830 0 1 {name=l136 lab=vss}
T {wire estimate} 1060 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MK3E L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1030 0 1 {name=l137 lab=mk3}
C {lab_pin.sym} -20 1000 0 0 {name=l138 lab=enb}
C {lab_pin.sym} 20 970 0 1 {name=l139 lab=vdd}
C {lab_pin.sym} 20 1000 0 1 {name=l140 lab=vdd}
T {series with MK3P, opens while en is low} 60 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1000 0 0 {name=MK3F L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l141 lab=cks}
C {lab_pin.sym} 480 1000 0 0 {name=l142 lab=enb}
C {lab_pin.sym} 520 1030 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 520 1000 0 1 {name=l144 lab=vss}
T {holds cks low, the StrongARM in reset, while en is low} 560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1000 0 0 {name=MKEP L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1030 0 1 {name=l145 lab=enb}
C {lab_pin.sym} 980 1000 0 0 {name=l146 lab=en}
C {lab_pin.sym} 1020 970 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 1020 1000 0 1 {name=l148 lab=vdd}
T {en inverter, static, minimum} 1060 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 1000 0 0 {name=MKEN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 970 0 1 {name=l149 lab=enb}
C {lab_pin.sym} 1480 1000 0 0 {name=l150 lab=en}
C {lab_pin.sym} 1520 1030 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 1520 1000 0 1 {name=l152 lab=vss}

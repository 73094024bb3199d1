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
C {iopin.sym} -400 160 0 0 {name=p5 lab=vgp}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vgn}
C {opin.sym} -400 240 0 0 {name=p7 lab=outp}
C {opin.sym} -400 280 0 0 {name=p8 lab=outn}
C {ipin.sym} -400 320 0 0 {name=p9 lab=vcm}
C {ipin.sym} -400 360 0 0 {name=p10 lab=ib}
C {ipin.sym} -400 400 0 0 {name=p11 lab=c0}
C {ipin.sym} -400 440 0 0 {name=p12 lab=c1}
C {ipin.sym} -400 480 0 0 {name=p13 lab=c2}
C {ipin.sym} -400 520 0 0 {name=p14 lab=c3}
C {ipin.sym} -400 560 0 0 {name=p15 lab=c4}
C {ipin.sym} -400 600 0 0 {name=p16 lab=lf_reset}
T {opamp} 0 -100 0 0 0.2 0.2 {}
C {cir/ota.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} 0 -80 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 80 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -80 -20 0 0 {name=l3 lab=vgp}
C {lab_pin.sym} -80 20 0 0 {name=l4 lab=vgn}
C {lab_pin.sym} 80 -20 0 1 {name=l5 lab=outp}
C {lab_pin.sym} 80 20 0 1 {name=l6 lab=outn}
C {lab_pin.sym} -80 50 0 0 {name=l7 lab=vcm}
C {lab_pin.sym} -80 70 0 0 {name=l8 lab=ib}
T {input resistors} 300 -100 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RIP0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l9 lab=inp}
C {lab_pin.sym} 300 30 0 1 {name=l10 lab=rp1}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=vss}
T {R2, three units in series} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RIP1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l12 lab=rp1}
C {lab_pin.sym} 400 30 0 1 {name=l13 lab=rp2}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RIP2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l15 lab=rp2}
C {lab_pin.sym} 500 30 0 1 {name=l16 lab=vgp}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RIN0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l18 lab=inn}
C {lab_pin.sym} 600 30 0 1 {name=l19 lab=rn1}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RIN1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l21 lab=rn1}
C {lab_pin.sym} 700 30 0 1 {name=l22 lab=rn2}
C {lab_pin.sym} 680 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RIN2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l24 lab=rn2}
C {lab_pin.sym} 800 30 0 1 {name=l25 lab=vgn}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=vss}
T {code inverters} 300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MIC0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l27 lab=c0b}
C {lab_pin.sym} 280 300 0 0 {name=l28 lab=c0}
C {lab_pin.sym} 320 270 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l30 lab=vdd}
T {static control, minimum inverter} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MIC0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l31 lab=c0b}
C {lab_pin.sym} 280 450 0 0 {name=l32 lab=c0}
C {lab_pin.sym} 320 480 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l34 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MIC1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l35 lab=c1b}
C {lab_pin.sym} 480 300 0 0 {name=l36 lab=c1}
C {lab_pin.sym} 520 270 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 520 300 0 1 {name=l38 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MIC1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l39 lab=c1b}
C {lab_pin.sym} 480 450 0 0 {name=l40 lab=c1}
C {lab_pin.sym} 520 480 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 520 450 0 1 {name=l42 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MIC2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l43 lab=c2b}
C {lab_pin.sym} 680 300 0 0 {name=l44 lab=c2}
C {lab_pin.sym} 720 270 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 720 300 0 1 {name=l46 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MIC2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l47 lab=c2b}
C {lab_pin.sym} 680 450 0 0 {name=l48 lab=c2}
C {lab_pin.sym} 720 480 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 720 450 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MIC3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l51 lab=c3b}
C {lab_pin.sym} 880 300 0 0 {name=l52 lab=c3}
C {lab_pin.sym} 920 270 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l54 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MIC3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l55 lab=c3b}
C {lab_pin.sym} 880 450 0 0 {name=l56 lab=c3}
C {lab_pin.sym} 920 480 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l58 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MIC4P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=l59 lab=c4b}
C {lab_pin.sym} 1080 300 0 0 {name=l60 lab=c4}
C {lab_pin.sym} 1120 270 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1120 300 0 1 {name=l62 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MIC4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l63 lab=c4b}
C {lab_pin.sym} 1080 450 0 0 {name=l64 lab=c4}
C {lab_pin.sym} 1120 480 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 1120 450 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MILFRESETP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l67 lab=lf_resetb}
C {lab_pin.sym} 1280 300 0 0 {name=l68 lab=lf_reset}
C {lab_pin.sym} 1320 270 0 1 {name=l69 lab=vdd}
C {lab_pin.sym} 1320 300 0 1 {name=l70 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MILFRESETN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l71 lab=lf_resetb}
C {lab_pin.sym} 1280 450 0 0 {name=l72 lab=lf_reset}
C {lab_pin.sym} 1320 480 0 1 {name=l73 lab=vss}
C {lab_pin.sym} 1320 450 0 1 {name=l74 lab=vss}
T {bank} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CFP W=6.45 L=6.45 MF=31 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l75 lab=bkp}
C {lab_pin.sym} 0 730 0 1 {name=l76 lab=outn}
T {31 fixed units} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=CGP0 W=6.45 L=6.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l77 lab=plp0}
C {lab_pin.sym} 200 730 0 1 {name=l78 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 700 0 0 {name=MSPN0 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 670 0 1 {name=l79 lab=bkp}
C {lab_pin.sym} 330 700 0 0 {name=l80 lab=c0}
C {lab_pin.sym} 370 730 0 1 {name=l81 lab=plp0}
C {lab_pin.sym} 370 700 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 850 0 0 {name=MSPP0 L=0.35 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 880 0 1 {name=l83 lab=bkp}
C {lab_pin.sym} 330 850 0 0 {name=l84 lab=c0b}
C {lab_pin.sym} 370 820 0 1 {name=l85 lab=plp0}
C {lab_pin.sym} 370 850 0 1 {name=l86 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 700 0 0 {name=MZPN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l87 lab=plp0}
C {lab_pin.sym} 480 700 0 0 {name=l88 lab=c0b}
C {lab_pin.sym} 520 730 0 1 {name=l89 lab=vcm}
C {lab_pin.sym} 520 700 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 850 0 0 {name=MZPP0 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 880 0 1 {name=l91 lab=plp0}
C {lab_pin.sym} 480 850 0 0 {name=l92 lab=c0}
C {lab_pin.sym} 520 820 0 1 {name=l93 lab=vcm}
C {lab_pin.sym} 520 850 0 1 {name=l94 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=CGP1 W=6.45 L=6.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l95 lab=plp1}
C {lab_pin.sym} 700 730 0 1 {name=l96 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 700 0 0 {name=MSPN1 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 670 0 1 {name=l97 lab=bkp}
C {lab_pin.sym} 830 700 0 0 {name=l98 lab=c1}
C {lab_pin.sym} 870 730 0 1 {name=l99 lab=plp1}
C {lab_pin.sym} 870 700 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 850 0 0 {name=MSPP1 L=0.35 W=8.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 880 0 1 {name=l101 lab=bkp}
C {lab_pin.sym} 830 850 0 0 {name=l102 lab=c1b}
C {lab_pin.sym} 870 820 0 1 {name=l103 lab=plp1}
C {lab_pin.sym} 870 850 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MZPN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l105 lab=plp1}
C {lab_pin.sym} 980 700 0 0 {name=l106 lab=c1b}
C {lab_pin.sym} 1020 730 0 1 {name=l107 lab=vcm}
C {lab_pin.sym} 1020 700 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 850 0 0 {name=MZPP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 880 0 1 {name=l109 lab=plp1}
C {lab_pin.sym} 980 850 0 0 {name=l110 lab=c1}
C {lab_pin.sym} 1020 820 0 1 {name=l111 lab=vcm}
C {lab_pin.sym} 1020 850 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=CGP2 W=6.45 L=6.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 1 {name=l113 lab=plp2}
C {lab_pin.sym} 1200 730 0 1 {name=l114 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 700 0 0 {name=MSPN2 L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 670 0 1 {name=l115 lab=bkp}
C {lab_pin.sym} 1330 700 0 0 {name=l116 lab=c2}
C {lab_pin.sym} 1370 730 0 1 {name=l117 lab=plp2}
C {lab_pin.sym} 1370 700 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 850 0 0 {name=MSPP2 L=0.35 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 880 0 1 {name=l119 lab=bkp}
C {lab_pin.sym} 1330 850 0 0 {name=l120 lab=c2b}
C {lab_pin.sym} 1370 820 0 1 {name=l121 lab=plp2}
C {lab_pin.sym} 1370 850 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 700 0 0 {name=MZPN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l123 lab=plp2}
C {lab_pin.sym} 1480 700 0 0 {name=l124 lab=c2b}
C {lab_pin.sym} 1520 730 0 1 {name=l125 lab=vcm}
C {lab_pin.sym} 1520 700 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 850 0 0 {name=MZPP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 880 0 1 {name=l127 lab=plp2}
C {lab_pin.sym} 1480 850 0 0 {name=l128 lab=c2}
C {lab_pin.sym} 1520 820 0 1 {name=l129 lab=vcm}
C {lab_pin.sym} 1520 850 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=CGP3 W=6.45 L=6.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l131 lab=plp3}
C {lab_pin.sym} 1700 730 0 1 {name=l132 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 700 0 0 {name=MSPN3 L=0.15 W=16.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 670 0 1 {name=l133 lab=bkp}
C {lab_pin.sym} 1830 700 0 0 {name=l134 lab=c3}
C {lab_pin.sym} 1870 730 0 1 {name=l135 lab=plp3}
C {lab_pin.sym} 1870 700 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 850 0 0 {name=MSPP3 L=0.35 W=32.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 880 0 1 {name=l137 lab=bkp}
C {lab_pin.sym} 1830 850 0 0 {name=l138 lab=c3b}
C {lab_pin.sym} 1870 820 0 1 {name=l139 lab=plp3}
C {lab_pin.sym} 1870 850 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 700 0 0 {name=MZPN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l141 lab=plp3}
C {lab_pin.sym} 1980 700 0 0 {name=l142 lab=c3b}
C {lab_pin.sym} 2020 730 0 1 {name=l143 lab=vcm}
C {lab_pin.sym} 2020 700 0 1 {name=l144 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 850 0 0 {name=MZPP3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 880 0 1 {name=l145 lab=plp3}
C {lab_pin.sym} 1980 850 0 0 {name=l146 lab=c3}
C {lab_pin.sym} 2020 820 0 1 {name=l147 lab=vcm}
C {lab_pin.sym} 2020 850 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 700 0 0 {name=CGP4 W=6.45 L=6.45 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 670 0 1 {name=l149 lab=plp4}
C {lab_pin.sym} 2200 730 0 1 {name=l150 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 700 0 0 {name=MSPN4 L=0.15 W=32.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 670 0 1 {name=l151 lab=bkp}
C {lab_pin.sym} 2330 700 0 0 {name=l152 lab=c4}
C {lab_pin.sym} 2370 730 0 1 {name=l153 lab=plp4}
C {lab_pin.sym} 2370 700 0 1 {name=l154 lab=vss}
T {width scales with the group, R_on C equal in every group} 2410 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 850 0 0 {name=MSPP4 L=0.35 W=64.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 880 0 1 {name=l155 lab=bkp}
C {lab_pin.sym} 2330 850 0 0 {name=l156 lab=c4b}
C {lab_pin.sym} 2370 820 0 1 {name=l157 lab=plp4}
C {lab_pin.sym} 2370 850 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 700 0 0 {name=MZPN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 670 0 1 {name=l159 lab=plp4}
C {lab_pin.sym} 2480 700 0 0 {name=l160 lab=c4b}
C {lab_pin.sym} 2520 730 0 1 {name=l161 lab=vcm}
C {lab_pin.sym} 2520 700 0 1 {name=l162 lab=vss}
T {holds the off plate at vcm, no speed needed} 2560 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 850 0 0 {name=MZPP4 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 880 0 1 {name=l163 lab=plp4}
C {lab_pin.sym} 2480 850 0 0 {name=l164 lab=c4}
C {lab_pin.sym} 2520 820 0 1 {name=l165 lab=vcm}
C {lab_pin.sym} 2520 850 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2800 700 0 0 {name=RZP0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 670 0 1 {name=l167 lab=vgp}
C {lab_pin.sym} 2800 730 0 1 {name=l168 lab=zp}
C {lab_pin.sym} 2780 700 0 0 {name=l169 lab=vss}
T {R_z = R_u/2 + R_u/10 = 6.0 kOhm from the virtual ground to the bank, solved for 2.1 ns of excess loop delay} 2860 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 700 0 0 {name=RZP1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 670 0 1 {name=l170 lab=vgp}
C {lab_pin.sym} 2900 730 0 1 {name=l171 lab=zp}
C {lab_pin.sym} 2880 700 0 0 {name=l172 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 700 0 0 {name=MRPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 670 0 1 {name=l173 lab=vgp}
C {lab_pin.sym} 3080 700 0 0 {name=l174 lab=lf_reset}
C {lab_pin.sym} 3120 730 0 1 {name=l175 lab=rsp0}
C {lab_pin.sym} 3120 700 0 1 {name=l176 lab=vss}
T {reset gate at the virtual ground, small because the leak string sets the current} 3160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 850 0 0 {name=MRPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 880 0 1 {name=l177 lab=vgp}
C {lab_pin.sym} 3080 850 0 0 {name=l178 lab=lf_resetb}
C {lab_pin.sym} 3120 820 0 1 {name=l179 lab=rsp0}
C {lab_pin.sym} 3120 850 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CFN W=6.45 L=6.45 MF=31 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l181 lab=bkn}
C {lab_pin.sym} 0 1230 0 1 {name=l182 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CGN0 W=6.45 L=6.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l183 lab=pln0}
C {lab_pin.sym} 200 1230 0 1 {name=l184 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 1200 0 0 {name=MSNN0 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 1170 0 1 {name=l185 lab=bkn}
C {lab_pin.sym} 330 1200 0 0 {name=l186 lab=c0}
C {lab_pin.sym} 370 1230 0 1 {name=l187 lab=pln0}
C {lab_pin.sym} 370 1200 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 1350 0 0 {name=MSNP0 L=0.35 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 1380 0 1 {name=l189 lab=bkn}
C {lab_pin.sym} 330 1350 0 0 {name=l190 lab=c0b}
C {lab_pin.sym} 370 1320 0 1 {name=l191 lab=pln0}
C {lab_pin.sym} 370 1350 0 1 {name=l192 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=MZNN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l193 lab=pln0}
C {lab_pin.sym} 480 1200 0 0 {name=l194 lab=c0b}
C {lab_pin.sym} 520 1230 0 1 {name=l195 lab=vcm}
C {lab_pin.sym} 520 1200 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1350 0 0 {name=MZNP0 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1380 0 1 {name=l197 lab=pln0}
C {lab_pin.sym} 480 1350 0 0 {name=l198 lab=c0}
C {lab_pin.sym} 520 1320 0 1 {name=l199 lab=vcm}
C {lab_pin.sym} 520 1350 0 1 {name=l200 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=CGN1 W=6.45 L=6.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=l201 lab=pln1}
C {lab_pin.sym} 700 1230 0 1 {name=l202 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 1200 0 0 {name=MSNN1 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 1170 0 1 {name=l203 lab=bkn}
C {lab_pin.sym} 830 1200 0 0 {name=l204 lab=c1}
C {lab_pin.sym} 870 1230 0 1 {name=l205 lab=pln1}
C {lab_pin.sym} 870 1200 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 1350 0 0 {name=MSNP1 L=0.35 W=8.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 1380 0 1 {name=l207 lab=bkn}
C {lab_pin.sym} 830 1350 0 0 {name=l208 lab=c1b}
C {lab_pin.sym} 870 1320 0 1 {name=l209 lab=pln1}
C {lab_pin.sym} 870 1350 0 1 {name=l210 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=MZNN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l211 lab=pln1}
C {lab_pin.sym} 980 1200 0 0 {name=l212 lab=c1b}
C {lab_pin.sym} 1020 1230 0 1 {name=l213 lab=vcm}
C {lab_pin.sym} 1020 1200 0 1 {name=l214 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1350 0 0 {name=MZNP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1380 0 1 {name=l215 lab=pln1}
C {lab_pin.sym} 980 1350 0 0 {name=l216 lab=c1}
C {lab_pin.sym} 1020 1320 0 1 {name=l217 lab=vcm}
C {lab_pin.sym} 1020 1350 0 1 {name=l218 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CGN2 W=6.45 L=6.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l219 lab=pln2}
C {lab_pin.sym} 1200 1230 0 1 {name=l220 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1200 0 0 {name=MSNN2 L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1170 0 1 {name=l221 lab=bkn}
C {lab_pin.sym} 1330 1200 0 0 {name=l222 lab=c2}
C {lab_pin.sym} 1370 1230 0 1 {name=l223 lab=pln2}
C {lab_pin.sym} 1370 1200 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 1350 0 0 {name=MSNP2 L=0.35 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1380 0 1 {name=l225 lab=bkn}
C {lab_pin.sym} 1330 1350 0 0 {name=l226 lab=c2b}
C {lab_pin.sym} 1370 1320 0 1 {name=l227 lab=pln2}
C {lab_pin.sym} 1370 1350 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=MZNN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l229 lab=pln2}
C {lab_pin.sym} 1480 1200 0 0 {name=l230 lab=c2b}
C {lab_pin.sym} 1520 1230 0 1 {name=l231 lab=vcm}
C {lab_pin.sym} 1520 1200 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1350 0 0 {name=MZNP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1380 0 1 {name=l233 lab=pln2}
C {lab_pin.sym} 1480 1350 0 0 {name=l234 lab=c2}
C {lab_pin.sym} 1520 1320 0 1 {name=l235 lab=vcm}
C {lab_pin.sym} 1520 1350 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1200 0 0 {name=CGN3 W=6.45 L=6.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l237 lab=pln3}
C {lab_pin.sym} 1700 1230 0 1 {name=l238 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 1200 0 0 {name=MSNN3 L=0.15 W=16.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 1170 0 1 {name=l239 lab=bkn}
C {lab_pin.sym} 1830 1200 0 0 {name=l240 lab=c3}
C {lab_pin.sym} 1870 1230 0 1 {name=l241 lab=pln3}
C {lab_pin.sym} 1870 1200 0 1 {name=l242 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 1350 0 0 {name=MSNP3 L=0.35 W=32.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 1380 0 1 {name=l243 lab=bkn}
C {lab_pin.sym} 1830 1350 0 0 {name=l244 lab=c3b}
C {lab_pin.sym} 1870 1320 0 1 {name=l245 lab=pln3}
C {lab_pin.sym} 1870 1350 0 1 {name=l246 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=MZNN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l247 lab=pln3}
C {lab_pin.sym} 1980 1200 0 0 {name=l248 lab=c3b}
C {lab_pin.sym} 2020 1230 0 1 {name=l249 lab=vcm}
C {lab_pin.sym} 2020 1200 0 1 {name=l250 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1350 0 0 {name=MZNP3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1380 0 1 {name=l251 lab=pln3}
C {lab_pin.sym} 1980 1350 0 0 {name=l252 lab=c3}
C {lab_pin.sym} 2020 1320 0 1 {name=l253 lab=vcm}
C {lab_pin.sym} 2020 1350 0 1 {name=l254 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1200 0 0 {name=CGN4 W=6.45 L=6.45 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 1 {name=l255 lab=pln4}
C {lab_pin.sym} 2200 1230 0 1 {name=l256 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 1200 0 0 {name=MSNN4 L=0.15 W=32.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 1170 0 1 {name=l257 lab=bkn}
C {lab_pin.sym} 2330 1200 0 0 {name=l258 lab=c4}
C {lab_pin.sym} 2370 1230 0 1 {name=l259 lab=pln4}
C {lab_pin.sym} 2370 1200 0 1 {name=l260 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 1350 0 0 {name=MSNP4 L=0.35 W=64.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 1380 0 1 {name=l261 lab=bkn}
C {lab_pin.sym} 2330 1350 0 0 {name=l262 lab=c4b}
C {lab_pin.sym} 2370 1320 0 1 {name=l263 lab=pln4}
C {lab_pin.sym} 2370 1350 0 1 {name=l264 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1200 0 0 {name=MZNN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l265 lab=pln4}
C {lab_pin.sym} 2480 1200 0 0 {name=l266 lab=c4b}
C {lab_pin.sym} 2520 1230 0 1 {name=l267 lab=vcm}
C {lab_pin.sym} 2520 1200 0 1 {name=l268 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1350 0 0 {name=MZNP4 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1380 0 1 {name=l269 lab=pln4}
C {lab_pin.sym} 2480 1350 0 0 {name=l270 lab=c4}
C {lab_pin.sym} 2520 1320 0 1 {name=l271 lab=vcm}
C {lab_pin.sym} 2520 1350 0 1 {name=l272 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2800 1200 0 0 {name=RZN0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1170 0 1 {name=l273 lab=vgn}
C {lab_pin.sym} 2800 1230 0 1 {name=l274 lab=zn}
C {lab_pin.sym} 2780 1200 0 0 {name=l275 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 1200 0 0 {name=RZN1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1170 0 1 {name=l276 lab=vgn}
C {lab_pin.sym} 2900 1230 0 1 {name=l277 lab=zn}
C {lab_pin.sym} 2880 1200 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 1200 0 0 {name=MRNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 1170 0 1 {name=l279 lab=vgn}
C {lab_pin.sym} 3080 1200 0 0 {name=l280 lab=lf_reset}
C {lab_pin.sym} 3120 1230 0 1 {name=l281 lab=rsn0}
C {lab_pin.sym} 3120 1200 0 1 {name=l282 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 1350 0 0 {name=MRNP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 1380 0 1 {name=l283 lab=vgn}
C {lab_pin.sym} 3080 1350 0 0 {name=l284 lab=lf_resetb}
C {lab_pin.sym} 3120 1320 0 1 {name=l285 lab=rsn0}
C {lab_pin.sym} 3120 1350 0 1 {name=l286 lab=vdd}
C {devices/capa.sym} 3400 700 0 0 {name=CWVP m=1 value=10f}
C {lab_pin.sym} 3400 670 0 1 {name=l287 lab=vgp}
C {lab_pin.sym} 3400 730 0 1 {name=l288 lab=vss}
T {wire estimate} 3460 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 850 0 0 {name=CWVN m=1 value=10f}
C {lab_pin.sym} 3400 820 0 1 {name=l289 lab=vgn}
C {lab_pin.sym} 3400 880 0 1 {name=l290 lab=vss}
T {wire estimate} 3460 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 1200 0 0 {name=CWOP m=1 value=40f}
C {lab_pin.sym} 3400 1170 0 1 {name=l291 lab=outp}
C {lab_pin.sym} 3400 1230 0 1 {name=l292 lab=vss}
T {wire estimate} 3460 1190 0 0 0.2 0.2 {}
C {devices/capa.sym} 3400 1350 0 0 {name=CWON m=1 value=40f}
C {lab_pin.sym} 3400 1320 0 1 {name=l293 lab=outn}
C {lab_pin.sym} 3400 1380 0 1 {name=l294 lab=vss}
T {wire estimate} 3460 1340 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 700 0 0 {name=CWC0 m=1 value=20f}
C {lab_pin.sym} 3600 670 0 1 {name=l295 lab=c0}
C {lab_pin.sym} 3600 730 0 1 {name=l296 lab=vss}
T {wire estimate} 3660 690 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 850 0 0 {name=CWC1 m=1 value=20f}
C {lab_pin.sym} 3600 820 0 1 {name=l297 lab=c1}
C {lab_pin.sym} 3600 880 0 1 {name=l298 lab=vss}
T {wire estimate} 3660 840 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 1000 0 0 {name=CWC2 m=1 value=20f}
C {lab_pin.sym} 3600 970 0 1 {name=l299 lab=c2}
C {lab_pin.sym} 3600 1030 0 1 {name=l300 lab=vss}
T {wire estimate} 3660 990 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 1150 0 0 {name=CWC3 m=1 value=20f}
C {lab_pin.sym} 3600 1120 0 1 {name=l301 lab=c3}
C {lab_pin.sym} 3600 1180 0 1 {name=l302 lab=vss}
T {wire estimate} 3660 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 3600 1300 0 0 {name=CWC4 m=1 value=20f}
C {lab_pin.sym} 3600 1270 0 1 {name=l303 lab=c4}
C {lab_pin.sym} 3600 1330 0 1 {name=l304 lab=vss}
T {wire estimate} 3660 1290 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 1600 0 0 {name=RRP0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1570 0 1 {name=lrp0a lab=rsp0}
C {lab_pin.sym} 2800 1630 0 1 {name=lrp0b lab=rsp1}
C {lab_pin.sym} 2780 1600 0 0 {name=lrp0c lab=vss}
T {reset leak, ten R_u, so the virtual ground cannot follow a collapsed output} 2860 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 1600 0 0 {name=RRP1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1570 0 1 {name=lrp1a lab=rsp1}
C {lab_pin.sym} 2900 1630 0 1 {name=lrp1b lab=rsp2}
C {lab_pin.sym} 2880 1600 0 0 {name=lrp1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 1600 0 0 {name=RRP2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1570 0 1 {name=lrp2a lab=rsp2}
C {lab_pin.sym} 3000 1630 0 1 {name=lrp2b lab=rsp3}
C {lab_pin.sym} 2980 1600 0 0 {name=lrp2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 1600 0 0 {name=RRP3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 1570 0 1 {name=lrp3a lab=rsp3}
C {lab_pin.sym} 3100 1630 0 1 {name=lrp3b lab=rsp4}
C {lab_pin.sym} 3080 1600 0 0 {name=lrp3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 1600 0 0 {name=RRP4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1570 0 1 {name=lrp4a lab=rsp4}
C {lab_pin.sym} 3200 1630 0 1 {name=lrp4b lab=rsp5}
C {lab_pin.sym} 3180 1600 0 0 {name=lrp4c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 1600 0 0 {name=RRP5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 1570 0 1 {name=lrp5a lab=rsp5}
C {lab_pin.sym} 3300 1630 0 1 {name=lrp5b lab=rsp6}
C {lab_pin.sym} 3280 1600 0 0 {name=lrp5c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 1600 0 0 {name=RRP6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 1570 0 1 {name=lrp6a lab=rsp6}
C {lab_pin.sym} 3400 1630 0 1 {name=lrp6b lab=rsp7}
C {lab_pin.sym} 3380 1600 0 0 {name=lrp6c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 1600 0 0 {name=RRP7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 1570 0 1 {name=lrp7a lab=rsp7}
C {lab_pin.sym} 3500 1630 0 1 {name=lrp7b lab=rsp8}
C {lab_pin.sym} 3480 1600 0 0 {name=lrp7c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 1600 0 0 {name=RRP8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 1570 0 1 {name=lrp8a lab=rsp8}
C {lab_pin.sym} 3600 1630 0 1 {name=lrp8b lab=rsp9}
C {lab_pin.sym} 3580 1600 0 0 {name=lrp8c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3700 1600 0 0 {name=RRP9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700 1570 0 1 {name=lrp9a lab=rsp9}
C {lab_pin.sym} 3700 1630 0 1 {name=lrp9b lab=outn}
C {lab_pin.sym} 3680 1600 0 0 {name=lrp9c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 1800 0 0 {name=RRN0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1770 0 1 {name=lrn0a lab=rsn0}
C {lab_pin.sym} 2800 1830 0 1 {name=lrn0b lab=rsn1}
C {lab_pin.sym} 2780 1800 0 0 {name=lrn0c lab=vss}
T {reset leak, n side} 2860 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2900 1800 0 0 {name=RRN1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1770 0 1 {name=lrn1a lab=rsn1}
C {lab_pin.sym} 2900 1830 0 1 {name=lrn1b lab=rsn2}
C {lab_pin.sym} 2880 1800 0 0 {name=lrn1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 1800 0 0 {name=RRN2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1770 0 1 {name=lrn2a lab=rsn2}
C {lab_pin.sym} 3000 1830 0 1 {name=lrn2b lab=rsn3}
C {lab_pin.sym} 2980 1800 0 0 {name=lrn2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 1800 0 0 {name=RRN3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 1770 0 1 {name=lrn3a lab=rsn3}
C {lab_pin.sym} 3100 1830 0 1 {name=lrn3b lab=rsn4}
C {lab_pin.sym} 3080 1800 0 0 {name=lrn3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 1800 0 0 {name=RRN4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1770 0 1 {name=lrn4a lab=rsn4}
C {lab_pin.sym} 3200 1830 0 1 {name=lrn4b lab=rsn5}
C {lab_pin.sym} 3180 1800 0 0 {name=lrn4c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 1800 0 0 {name=RRN5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 1770 0 1 {name=lrn5a lab=rsn5}
C {lab_pin.sym} 3300 1830 0 1 {name=lrn5b lab=rsn6}
C {lab_pin.sym} 3280 1800 0 0 {name=lrn5c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 1800 0 0 {name=RRN6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 1770 0 1 {name=lrn6a lab=rsn6}
C {lab_pin.sym} 3400 1830 0 1 {name=lrn6b lab=rsn7}
C {lab_pin.sym} 3380 1800 0 0 {name=lrn6c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 1800 0 0 {name=RRN7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 1770 0 1 {name=lrn7a lab=rsn7}
C {lab_pin.sym} 3500 1830 0 1 {name=lrn7b lab=rsn8}
C {lab_pin.sym} 3480 1800 0 0 {name=lrn7c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 1800 0 0 {name=RRN8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 1770 0 1 {name=lrn8a lab=rsn8}
C {lab_pin.sym} 3600 1830 0 1 {name=lrn8b lab=rsn9}
C {lab_pin.sym} 3580 1800 0 0 {name=lrn8c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3700 1800 0 0 {name=RRN9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700 1770 0 1 {name=lrn9a lab=rsn9}
C {lab_pin.sym} 3700 1830 0 1 {name=lrn9b lab=outp}
C {lab_pin.sym} 3680 1800 0 0 {name=lrn9c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2800 2000 0 0 {name=RZP2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1970 0 1 {name=lzp0a lab=zp}
C {lab_pin.sym} 2800 2030 0 1 {name=lzp0b lab=bkp}
C {lab_pin.sym} 2780 2000 0 0 {name=lzp0c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 2000 0 0 {name=RZP3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 1970 0 1 {name=lzp1a lab=zp}
C {lab_pin.sym} 2900 2030 0 1 {name=lzp1b lab=bkp}
C {lab_pin.sym} 2880 2000 0 0 {name=lzp1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 2000 0 0 {name=RZP4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1970 0 1 {name=lzp2a lab=zp}
C {lab_pin.sym} 3000 2030 0 1 {name=lzp2b lab=bkp}
C {lab_pin.sym} 2980 2000 0 0 {name=lzp2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 2000 0 0 {name=RZP5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 1970 0 1 {name=lzp3a lab=zp}
C {lab_pin.sym} 3100 2030 0 1 {name=lzp3b lab=bkp}
C {lab_pin.sym} 3080 2000 0 0 {name=lzp3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 2000 0 0 {name=RZP6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 1970 0 1 {name=lzp4a lab=zp}
C {lab_pin.sym} 3200 2030 0 1 {name=lzp4b lab=bkp}
C {lab_pin.sym} 3180 2000 0 0 {name=lzp4c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 2000 0 0 {name=RZP7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 1970 0 1 {name=lzp5a lab=zp}
C {lab_pin.sym} 3300 2030 0 1 {name=lzp5b lab=bkp}
C {lab_pin.sym} 3280 2000 0 0 {name=lzp5c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 2000 0 0 {name=RZP8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 1970 0 1 {name=lzp6a lab=zp}
C {lab_pin.sym} 3400 2030 0 1 {name=lzp6b lab=bkp}
C {lab_pin.sym} 3380 2000 0 0 {name=lzp6c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 2000 0 0 {name=RZP9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 1970 0 1 {name=lzp7a lab=zp}
C {lab_pin.sym} 3500 2030 0 1 {name=lzp7b lab=bkp}
C {lab_pin.sym} 3480 2000 0 0 {name=lzp7c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 2000 0 0 {name=RZP10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 1970 0 1 {name=lzp8a lab=zp}
C {lab_pin.sym} 3600 2030 0 1 {name=lzp8b lab=bkp}
C {lab_pin.sym} 3580 2000 0 0 {name=lzp8c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3700 2000 0 0 {name=RZP11 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700 1970 0 1 {name=lzp9a lab=zp}
C {lab_pin.sym} 3700 2030 0 1 {name=lzp9b lab=bkp}
C {lab_pin.sym} 3680 2000 0 0 {name=lzp9c lab=vss}
T {R_z, ten units in parallel, p side} 2860 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2800 2200 0 0 {name=RZN2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 2170 0 1 {name=lzn0a lab=zn}
C {lab_pin.sym} 2800 2230 0 1 {name=lzn0b lab=bkn}
C {lab_pin.sym} 2780 2200 0 0 {name=lzn0c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2900 2200 0 0 {name=RZN3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2900 2170 0 1 {name=lzn1a lab=zn}
C {lab_pin.sym} 2900 2230 0 1 {name=lzn1b lab=bkn}
C {lab_pin.sym} 2880 2200 0 0 {name=lzn1c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 2200 0 0 {name=RZN4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 2170 0 1 {name=lzn2a lab=zn}
C {lab_pin.sym} 3000 2230 0 1 {name=lzn2b lab=bkn}
C {lab_pin.sym} 2980 2200 0 0 {name=lzn2c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3100 2200 0 0 {name=RZN5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3100 2170 0 1 {name=lzn3a lab=zn}
C {lab_pin.sym} 3100 2230 0 1 {name=lzn3b lab=bkn}
C {lab_pin.sym} 3080 2200 0 0 {name=lzn3c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3200 2200 0 0 {name=RZN6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3200 2170 0 1 {name=lzn4a lab=zn}
C {lab_pin.sym} 3200 2230 0 1 {name=lzn4b lab=bkn}
C {lab_pin.sym} 3180 2200 0 0 {name=lzn4c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3300 2200 0 0 {name=RZN7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3300 2170 0 1 {name=lzn5a lab=zn}
C {lab_pin.sym} 3300 2230 0 1 {name=lzn5b lab=bkn}
C {lab_pin.sym} 3280 2200 0 0 {name=lzn5c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3400 2200 0 0 {name=RZN8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3400 2170 0 1 {name=lzn6a lab=zn}
C {lab_pin.sym} 3400 2230 0 1 {name=lzn6b lab=bkn}
C {lab_pin.sym} 3380 2200 0 0 {name=lzn6c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 2200 0 0 {name=RZN9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 2170 0 1 {name=lzn7a lab=zn}
C {lab_pin.sym} 3500 2230 0 1 {name=lzn7b lab=bkn}
C {lab_pin.sym} 3480 2200 0 0 {name=lzn7c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3600 2200 0 0 {name=RZN10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3600 2170 0 1 {name=lzn8a lab=zn}
C {lab_pin.sym} 3600 2230 0 1 {name=lzn8b lab=bkn}
C {lab_pin.sym} 3580 2200 0 0 {name=lzn8c lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3700 2200 0 0 {name=RZN11 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3700 2170 0 1 {name=lzn9a lab=zn}
C {lab_pin.sym} 3700 2230 0 1 {name=lzn9b lab=bkn}
C {lab_pin.sym} 3680 2200 0 0 {name=lzn9c lab=vss}
T {R_z, ten units in parallel, n side} 2860 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2500 0 0 {name=CZP W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 2470 0 1 {name=lczpa lab=vgp}
C {lab_pin.sym} 2800 2530 0 1 {name=lczpb lab=bkp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 2700 0 0 {name=CZN W=12 L=12 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2800 2670 0 1 {name=lczna lab=vgn}
C {lab_pin.sym} 2800 2730 0 1 {name=lcznb lab=bkn}
T {C_z about 0.3 pF across R_z, cancels the pole of R_z with the capacitance on vg, adds 1.8 ns only to the R_z path} 2860 2490 0 0 0.2 0.2 {}

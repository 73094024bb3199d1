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
C {sky130_fd_pr/res_high_po.sym} 300 0 0 0 {name=RIPA0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 -30 0 1 {name=l9 lab=inp}
C {lab_pin.sym} 300 30 0 1 {name=l10 lab=rpa1}
C {lab_pin.sym} 280 0 0 0 {name=l11 lab=vss}
T {R_in, two strings of four units} 360 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=RIPA1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l12 lab=rpa1}
C {lab_pin.sym} 400 30 0 1 {name=l13 lab=rpa2}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 0 0 0 {name=RIPA2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -30 0 1 {name=l15 lab=rpa2}
C {lab_pin.sym} 500 30 0 1 {name=l16 lab=rpa3}
C {lab_pin.sym} 480 0 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 0 0 0 {name=RIPA3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l18 lab=rpa3}
C {lab_pin.sym} 600 30 0 1 {name=l19 lab=vgp}
C {lab_pin.sym} 580 0 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 0 0 0 {name=RIPB0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -30 0 1 {name=l21 lab=inp}
C {lab_pin.sym} 700 30 0 1 {name=l22 lab=rpb1}
C {lab_pin.sym} 680 0 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=RIPB1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l24 lab=rpb1}
C {lab_pin.sym} 800 30 0 1 {name=l25 lab=rpb2}
C {lab_pin.sym} 780 0 0 0 {name=l26 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 900 0 0 0 {name=RIPB2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 -30 0 1 {name=l27 lab=rpb2}
C {lab_pin.sym} 900 30 0 1 {name=l28 lab=rpb3}
C {lab_pin.sym} 880 0 0 0 {name=l29 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 0 0 0 {name=RIPB3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l30 lab=rpb3}
C {lab_pin.sym} 1000 30 0 1 {name=l31 lab=vgp}
C {lab_pin.sym} 980 0 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 0 0 0 {name=RINA0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -30 0 1 {name=l33 lab=inn}
C {lab_pin.sym} 1100 30 0 1 {name=l34 lab=rna1}
C {lab_pin.sym} 1080 0 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=RINA1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l36 lab=rna1}
C {lab_pin.sym} 1200 30 0 1 {name=l37 lab=rna2}
C {lab_pin.sym} 1180 0 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 0 0 0 {name=RINA2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l39 lab=rna2}
C {lab_pin.sym} 1300 30 0 1 {name=l40 lab=rna3}
C {lab_pin.sym} 1280 0 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 0 0 0 {name=RINA3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -30 0 1 {name=l42 lab=rna3}
C {lab_pin.sym} 1400 30 0 1 {name=l43 lab=vgn}
C {lab_pin.sym} 1380 0 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 0 0 0 {name=RINB0 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l45 lab=inn}
C {lab_pin.sym} 1500 30 0 1 {name=l46 lab=rnb1}
C {lab_pin.sym} 1480 0 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=RINB1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 1 {name=l48 lab=rnb1}
C {lab_pin.sym} 1600 30 0 1 {name=l49 lab=rnb2}
C {lab_pin.sym} 1580 0 0 0 {name=l50 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 0 0 0 {name=RINB2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -30 0 1 {name=l51 lab=rnb2}
C {lab_pin.sym} 1700 30 0 1 {name=l52 lab=rnb3}
C {lab_pin.sym} 1680 0 0 0 {name=l53 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1800 0 0 0 {name=RINB3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l54 lab=rnb3}
C {lab_pin.sym} 1800 30 0 1 {name=l55 lab=vgn}
C {lab_pin.sym} 1780 0 0 0 {name=l56 lab=vss}
T {code inverters} 300 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 300 0 0 {name=MIC0P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 330 0 1 {name=l57 lab=c0b}
C {lab_pin.sym} 280 300 0 0 {name=l58 lab=c0}
C {lab_pin.sym} 320 270 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 320 300 0 1 {name=l60 lab=vdd}
T {static control, minimum inverter} 360 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 450 0 0 {name=MIC0N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 420 0 1 {name=l61 lab=c0b}
C {lab_pin.sym} 280 450 0 0 {name=l62 lab=c0}
C {lab_pin.sym} 320 480 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 320 450 0 1 {name=l64 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 300 0 0 {name=MIC1P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l65 lab=c1b}
C {lab_pin.sym} 480 300 0 0 {name=l66 lab=c1}
C {lab_pin.sym} 520 270 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 520 300 0 1 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 450 0 0 {name=MIC1N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 420 0 1 {name=l69 lab=c1b}
C {lab_pin.sym} 480 450 0 0 {name=l70 lab=c1}
C {lab_pin.sym} 520 480 0 1 {name=l71 lab=vss}
C {lab_pin.sym} 520 450 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=MIC2P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 330 0 1 {name=l73 lab=c2b}
C {lab_pin.sym} 680 300 0 0 {name=l74 lab=c2}
C {lab_pin.sym} 720 270 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 720 300 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MIC2N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 420 0 1 {name=l77 lab=c2b}
C {lab_pin.sym} 680 450 0 0 {name=l78 lab=c2}
C {lab_pin.sym} 720 480 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 720 450 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 900 300 0 0 {name=MIC3P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 330 0 1 {name=l81 lab=c3b}
C {lab_pin.sym} 880 300 0 0 {name=l82 lab=c3}
C {lab_pin.sym} 920 270 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 920 300 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 450 0 0 {name=MIC3N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 420 0 1 {name=l85 lab=c3b}
C {lab_pin.sym} 880 450 0 0 {name=l86 lab=c3}
C {lab_pin.sym} 920 480 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 920 450 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1100 300 0 0 {name=MIC4P L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 330 0 1 {name=l89 lab=c4b}
C {lab_pin.sym} 1080 300 0 0 {name=l90 lab=c4}
C {lab_pin.sym} 1120 270 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 1120 300 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1100 450 0 0 {name=MIC4N L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 420 0 1 {name=l93 lab=c4b}
C {lab_pin.sym} 1080 450 0 0 {name=l94 lab=c4}
C {lab_pin.sym} 1120 480 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 1120 450 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 300 0 0 {name=MILFRESETP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 330 0 1 {name=l97 lab=lf_resetb}
C {lab_pin.sym} 1280 300 0 0 {name=l98 lab=lf_reset}
C {lab_pin.sym} 1320 270 0 1 {name=l99 lab=vdd}
C {lab_pin.sym} 1320 300 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MILFRESETN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 420 0 1 {name=l101 lab=lf_resetb}
C {lab_pin.sym} 1280 450 0 0 {name=l102 lab=lf_reset}
C {lab_pin.sym} 1320 480 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 1320 450 0 1 {name=l104 lab=vss}
T {bank} 0 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CFP W=6.45 L=6.45 MF=31 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l105 lab=vgp}
C {lab_pin.sym} 0 730 0 1 {name=l106 lab=outn}
T {31 fixed units} 60 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 700 0 0 {name=CGP0 W=6.45 L=6.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 670 0 1 {name=l107 lab=plp0}
C {lab_pin.sym} 200 730 0 1 {name=l108 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 700 0 0 {name=MSPN0 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 670 0 1 {name=l109 lab=vgp}
C {lab_pin.sym} 330 700 0 0 {name=l110 lab=c0}
C {lab_pin.sym} 370 730 0 1 {name=l111 lab=plp0}
C {lab_pin.sym} 370 700 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 850 0 0 {name=MSPP0 L=0.35 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 880 0 1 {name=l113 lab=vgp}
C {lab_pin.sym} 330 850 0 0 {name=l114 lab=c0b}
C {lab_pin.sym} 370 820 0 1 {name=l115 lab=plp0}
C {lab_pin.sym} 370 850 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 700 0 0 {name=MZPN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 670 0 1 {name=l117 lab=plp0}
C {lab_pin.sym} 480 700 0 0 {name=l118 lab=c0b}
C {lab_pin.sym} 520 730 0 1 {name=l119 lab=vcm}
C {lab_pin.sym} 520 700 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 850 0 0 {name=MZPP0 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 880 0 1 {name=l121 lab=plp0}
C {lab_pin.sym} 480 850 0 0 {name=l122 lab=c0}
C {lab_pin.sym} 520 820 0 1 {name=l123 lab=vcm}
C {lab_pin.sym} 520 850 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 700 0 0 {name=CGP1 W=6.45 L=6.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l125 lab=plp1}
C {lab_pin.sym} 700 730 0 1 {name=l126 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 700 0 0 {name=MSPN1 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 670 0 1 {name=l127 lab=vgp}
C {lab_pin.sym} 830 700 0 0 {name=l128 lab=c1}
C {lab_pin.sym} 870 730 0 1 {name=l129 lab=plp1}
C {lab_pin.sym} 870 700 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 850 0 0 {name=MSPP1 L=0.35 W=8.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 880 0 1 {name=l131 lab=vgp}
C {lab_pin.sym} 830 850 0 0 {name=l132 lab=c1b}
C {lab_pin.sym} 870 820 0 1 {name=l133 lab=plp1}
C {lab_pin.sym} 870 850 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 700 0 0 {name=MZPN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 670 0 1 {name=l135 lab=plp1}
C {lab_pin.sym} 980 700 0 0 {name=l136 lab=c1b}
C {lab_pin.sym} 1020 730 0 1 {name=l137 lab=vcm}
C {lab_pin.sym} 1020 700 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 850 0 0 {name=MZPP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 880 0 1 {name=l139 lab=plp1}
C {lab_pin.sym} 980 850 0 0 {name=l140 lab=c1}
C {lab_pin.sym} 1020 820 0 1 {name=l141 lab=vcm}
C {lab_pin.sym} 1020 850 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 700 0 0 {name=CGP2 W=6.45 L=6.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 1 {name=l143 lab=plp2}
C {lab_pin.sym} 1200 730 0 1 {name=l144 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 700 0 0 {name=MSPN2 L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 670 0 1 {name=l145 lab=vgp}
C {lab_pin.sym} 1330 700 0 0 {name=l146 lab=c2}
C {lab_pin.sym} 1370 730 0 1 {name=l147 lab=plp2}
C {lab_pin.sym} 1370 700 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 850 0 0 {name=MSPP2 L=0.35 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 880 0 1 {name=l149 lab=vgp}
C {lab_pin.sym} 1330 850 0 0 {name=l150 lab=c2b}
C {lab_pin.sym} 1370 820 0 1 {name=l151 lab=plp2}
C {lab_pin.sym} 1370 850 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 700 0 0 {name=MZPN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 670 0 1 {name=l153 lab=plp2}
C {lab_pin.sym} 1480 700 0 0 {name=l154 lab=c2b}
C {lab_pin.sym} 1520 730 0 1 {name=l155 lab=vcm}
C {lab_pin.sym} 1520 700 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 850 0 0 {name=MZPP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 880 0 1 {name=l157 lab=plp2}
C {lab_pin.sym} 1480 850 0 0 {name=l158 lab=c2}
C {lab_pin.sym} 1520 820 0 1 {name=l159 lab=vcm}
C {lab_pin.sym} 1520 850 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 700 0 0 {name=CGP3 W=6.45 L=6.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 670 0 1 {name=l161 lab=plp3}
C {lab_pin.sym} 1700 730 0 1 {name=l162 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 700 0 0 {name=MSPN3 L=0.15 W=16.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 670 0 1 {name=l163 lab=vgp}
C {lab_pin.sym} 1830 700 0 0 {name=l164 lab=c3}
C {lab_pin.sym} 1870 730 0 1 {name=l165 lab=plp3}
C {lab_pin.sym} 1870 700 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 850 0 0 {name=MSPP3 L=0.35 W=32.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 880 0 1 {name=l167 lab=vgp}
C {lab_pin.sym} 1830 850 0 0 {name=l168 lab=c3b}
C {lab_pin.sym} 1870 820 0 1 {name=l169 lab=plp3}
C {lab_pin.sym} 1870 850 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 700 0 0 {name=MZPN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 670 0 1 {name=l171 lab=plp3}
C {lab_pin.sym} 1980 700 0 0 {name=l172 lab=c3b}
C {lab_pin.sym} 2020 730 0 1 {name=l173 lab=vcm}
C {lab_pin.sym} 2020 700 0 1 {name=l174 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 850 0 0 {name=MZPP3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 880 0 1 {name=l175 lab=plp3}
C {lab_pin.sym} 1980 850 0 0 {name=l176 lab=c3}
C {lab_pin.sym} 2020 820 0 1 {name=l177 lab=vcm}
C {lab_pin.sym} 2020 850 0 1 {name=l178 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 700 0 0 {name=CGP4 W=6.45 L=6.45 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 670 0 1 {name=l179 lab=plp4}
C {lab_pin.sym} 2200 730 0 1 {name=l180 lab=outn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 700 0 0 {name=MSPN4 L=0.15 W=32.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 670 0 1 {name=l181 lab=vgp}
C {lab_pin.sym} 2330 700 0 0 {name=l182 lab=c4}
C {lab_pin.sym} 2370 730 0 1 {name=l183 lab=plp4}
C {lab_pin.sym} 2370 700 0 1 {name=l184 lab=vss}
T {width scales with the group, R_on C equal in every group} 2410 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 850 0 0 {name=MSPP4 L=0.35 W=64.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 880 0 1 {name=l185 lab=vgp}
C {lab_pin.sym} 2330 850 0 0 {name=l186 lab=c4b}
C {lab_pin.sym} 2370 820 0 1 {name=l187 lab=plp4}
C {lab_pin.sym} 2370 850 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 700 0 0 {name=MZPN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 670 0 1 {name=l189 lab=plp4}
C {lab_pin.sym} 2480 700 0 0 {name=l190 lab=c4b}
C {lab_pin.sym} 2520 730 0 1 {name=l191 lab=vcm}
C {lab_pin.sym} 2520 700 0 1 {name=l192 lab=vss}
T {holds the off plate at vcm, no speed needed} 2560 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 850 0 0 {name=MZPP4 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 880 0 1 {name=l193 lab=plp4}
C {lab_pin.sym} 2480 850 0 0 {name=l194 lab=c4}
C {lab_pin.sym} 2520 820 0 1 {name=l195 lab=vcm}
C {lab_pin.sym} 2520 850 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 700 0 0 {name=MRPN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 670 0 1 {name=l197 lab=vgp}
C {lab_pin.sym} 3080 700 0 0 {name=l198 lab=lf_reset}
C {lab_pin.sym} 3120 730 0 1 {name=l199 lab=rsp0}
C {lab_pin.sym} 3120 700 0 1 {name=l200 lab=vss}
T {reset gate at the virtual ground, small because the leak string sets the current} 3160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 850 0 0 {name=MRPP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 880 0 1 {name=l201 lab=vgp}
C {lab_pin.sym} 3080 850 0 0 {name=l202 lab=lf_resetb}
C {lab_pin.sym} 3120 820 0 1 {name=l203 lab=rsp0}
C {lab_pin.sym} 3120 850 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1200 0 0 {name=CFN W=6.45 L=6.45 MF=31 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l205 lab=vgn}
C {lab_pin.sym} 0 1230 0 1 {name=l206 lab=outp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CGN0 W=6.45 L=6.45 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l207 lab=pln0}
C {lab_pin.sym} 200 1230 0 1 {name=l208 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 350 1200 0 0 {name=MSNN0 L=0.15 W=2.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 1170 0 1 {name=l209 lab=vgn}
C {lab_pin.sym} 330 1200 0 0 {name=l210 lab=c0}
C {lab_pin.sym} 370 1230 0 1 {name=l211 lab=pln0}
C {lab_pin.sym} 370 1200 0 1 {name=l212 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 350 1350 0 0 {name=MSNP0 L=0.35 W=4.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 370 1380 0 1 {name=l213 lab=vgn}
C {lab_pin.sym} 330 1350 0 0 {name=l214 lab=c0b}
C {lab_pin.sym} 370 1320 0 1 {name=l215 lab=pln0}
C {lab_pin.sym} 370 1350 0 1 {name=l216 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=MZNN0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l217 lab=pln0}
C {lab_pin.sym} 480 1200 0 0 {name=l218 lab=c0b}
C {lab_pin.sym} 520 1230 0 1 {name=l219 lab=vcm}
C {lab_pin.sym} 520 1200 0 1 {name=l220 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 1350 0 0 {name=MZNP0 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1380 0 1 {name=l221 lab=pln0}
C {lab_pin.sym} 480 1350 0 0 {name=l222 lab=c0}
C {lab_pin.sym} 520 1320 0 1 {name=l223 lab=vcm}
C {lab_pin.sym} 520 1350 0 1 {name=l224 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=CGN1 W=6.45 L=6.45 MF=2 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 1170 0 1 {name=l225 lab=pln1}
C {lab_pin.sym} 700 1230 0 1 {name=l226 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 850 1200 0 0 {name=MSNN1 L=0.15 W=4.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 1170 0 1 {name=l227 lab=vgn}
C {lab_pin.sym} 830 1200 0 0 {name=l228 lab=c1}
C {lab_pin.sym} 870 1230 0 1 {name=l229 lab=pln1}
C {lab_pin.sym} 870 1200 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 850 1350 0 0 {name=MSNP1 L=0.35 W=8.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 870 1380 0 1 {name=l231 lab=vgn}
C {lab_pin.sym} 830 1350 0 0 {name=l232 lab=c1b}
C {lab_pin.sym} 870 1320 0 1 {name=l233 lab=pln1}
C {lab_pin.sym} 870 1350 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1200 0 0 {name=MZNN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l235 lab=pln1}
C {lab_pin.sym} 980 1200 0 0 {name=l236 lab=c1b}
C {lab_pin.sym} 1020 1230 0 1 {name=l237 lab=vcm}
C {lab_pin.sym} 1020 1200 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1350 0 0 {name=MZNP1 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1380 0 1 {name=l239 lab=pln1}
C {lab_pin.sym} 980 1350 0 0 {name=l240 lab=c1}
C {lab_pin.sym} 1020 1320 0 1 {name=l241 lab=vcm}
C {lab_pin.sym} 1020 1350 0 1 {name=l242 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 1200 0 0 {name=CGN2 W=6.45 L=6.45 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1200 1170 0 1 {name=l243 lab=pln2}
C {lab_pin.sym} 1200 1230 0 1 {name=l244 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1350 1200 0 0 {name=MSNN2 L=0.15 W=8.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1170 0 1 {name=l245 lab=vgn}
C {lab_pin.sym} 1330 1200 0 0 {name=l246 lab=c2}
C {lab_pin.sym} 1370 1230 0 1 {name=l247 lab=pln2}
C {lab_pin.sym} 1370 1200 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1350 1350 0 0 {name=MSNP2 L=0.35 W=16.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1370 1380 0 1 {name=l249 lab=vgn}
C {lab_pin.sym} 1330 1350 0 0 {name=l250 lab=c2b}
C {lab_pin.sym} 1370 1320 0 1 {name=l251 lab=pln2}
C {lab_pin.sym} 1370 1350 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=MZNN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l253 lab=pln2}
C {lab_pin.sym} 1480 1200 0 0 {name=l254 lab=c2b}
C {lab_pin.sym} 1520 1230 0 1 {name=l255 lab=vcm}
C {lab_pin.sym} 1520 1200 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1350 0 0 {name=MZNP2 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1380 0 1 {name=l257 lab=pln2}
C {lab_pin.sym} 1480 1350 0 0 {name=l258 lab=c2}
C {lab_pin.sym} 1520 1320 0 1 {name=l259 lab=vcm}
C {lab_pin.sym} 1520 1350 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 1200 0 0 {name=CGN3 W=6.45 L=6.45 MF=8 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1700 1170 0 1 {name=l261 lab=pln3}
C {lab_pin.sym} 1700 1230 0 1 {name=l262 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1850 1200 0 0 {name=MSNN3 L=0.15 W=16.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 1170 0 1 {name=l263 lab=vgn}
C {lab_pin.sym} 1830 1200 0 0 {name=l264 lab=c3}
C {lab_pin.sym} 1870 1230 0 1 {name=l265 lab=pln3}
C {lab_pin.sym} 1870 1200 0 1 {name=l266 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1850 1350 0 0 {name=MSNP3 L=0.35 W=32.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1870 1380 0 1 {name=l267 lab=vgn}
C {lab_pin.sym} 1830 1350 0 0 {name=l268 lab=c3b}
C {lab_pin.sym} 1870 1320 0 1 {name=l269 lab=pln3}
C {lab_pin.sym} 1870 1350 0 1 {name=l270 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 1200 0 0 {name=MZNN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1170 0 1 {name=l271 lab=pln3}
C {lab_pin.sym} 1980 1200 0 0 {name=l272 lab=c3b}
C {lab_pin.sym} 2020 1230 0 1 {name=l273 lab=vcm}
C {lab_pin.sym} 2020 1200 0 1 {name=l274 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1350 0 0 {name=MZNP3 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1380 0 1 {name=l275 lab=pln3}
C {lab_pin.sym} 1980 1350 0 0 {name=l276 lab=c3}
C {lab_pin.sym} 2020 1320 0 1 {name=l277 lab=vcm}
C {lab_pin.sym} 2020 1350 0 1 {name=l278 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1200 0 0 {name=CGN4 W=6.45 L=6.45 MF=16 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2200 1170 0 1 {name=l279 lab=pln4}
C {lab_pin.sym} 2200 1230 0 1 {name=l280 lab=outp}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2350 1200 0 0 {name=MSNN4 L=0.15 W=32.0 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 1170 0 1 {name=l281 lab=vgn}
C {lab_pin.sym} 2330 1200 0 0 {name=l282 lab=c4}
C {lab_pin.sym} 2370 1230 0 1 {name=l283 lab=pln4}
C {lab_pin.sym} 2370 1200 0 1 {name=l284 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2350 1350 0 0 {name=MSNP4 L=0.35 W=64.0 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2370 1380 0 1 {name=l285 lab=vgn}
C {lab_pin.sym} 2330 1350 0 0 {name=l286 lab=c4b}
C {lab_pin.sym} 2370 1320 0 1 {name=l287 lab=pln4}
C {lab_pin.sym} 2370 1350 0 1 {name=l288 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1200 0 0 {name=MZNN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l289 lab=pln4}
C {lab_pin.sym} 2480 1200 0 0 {name=l290 lab=c4b}
C {lab_pin.sym} 2520 1230 0 1 {name=l291 lab=vcm}
C {lab_pin.sym} 2520 1200 0 1 {name=l292 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 1350 0 0 {name=MZNP4 L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1380 0 1 {name=l293 lab=pln4}
C {lab_pin.sym} 2480 1350 0 0 {name=l294 lab=c4}
C {lab_pin.sym} 2520 1320 0 1 {name=l295 lab=vcm}
C {lab_pin.sym} 2520 1350 0 1 {name=l296 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3100 1200 0 0 {name=MRNN L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 1170 0 1 {name=l297 lab=vgn}
C {lab_pin.sym} 3080 1200 0 0 {name=l298 lab=lf_reset}
C {lab_pin.sym} 3120 1230 0 1 {name=l299 lab=rsn0}
C {lab_pin.sym} 3120 1200 0 1 {name=l300 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3100 1350 0 0 {name=MRNP L=0.35 W=0.42 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3120 1380 0 1 {name=l301 lab=vgn}
C {lab_pin.sym} 3080 1350 0 0 {name=l302 lab=lf_resetb}
C {lab_pin.sym} 3120 1320 0 1 {name=l303 lab=rsn0}
C {lab_pin.sym} 3120 1350 0 1 {name=l304 lab=vdd}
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

v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -320 0 0 {name=p3 lab=en}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=outp}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=outn}
C {opin.sym} -400 -160 0 0 {name=p7 lab=drvp}
C {opin.sym} -400 -120 0 0 {name=p8 lab=drvn}
C {opin.sym} -400 -80 0 0 {name=p9 lab=osc}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=ib}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode for ib, long for mirror accuracy} 140 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 120 0 0 {name=MNT1 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 90 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 20 150 0 1 {name=l6 lab=vss}
C {lab_pin.sym} -20 120 0 0 {name=l7 lab=ib}
C {lab_pin.sym} 20 120 0 1 {name=l8 lab=vss}
T {tail of the direct pair} 140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=MNT2 L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 210 0 1 {name=l9 lab=s2}
C {lab_pin.sym} 20 270 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 240 0 0 {name=l11 lab=ib}
C {lab_pin.sym} 20 240 0 1 {name=l12 lab=vss}
T {tail of the follower-fed pair} 140 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 360 0 0 {name=MNR L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 330 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 20 390 0 1 {name=l14 lab=vss}
C {lab_pin.sym} -20 360 0 0 {name=l15 lab=ib}
C {lab_pin.sym} 20 360 0 1 {name=l16 lab=vss}
T {feeds the pmos reference} 140 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 480 0 0 {name=MPR L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 450 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 20 510 0 1 {name=l18 lab=pb}
C {lab_pin.sym} -20 480 0 0 {name=l19 lab=pb}
C {lab_pin.sym} 20 480 0 1 {name=l20 lab=vdd}
T {pmos reference diode} 140 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MPFa L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 630 0 1 {name=l22 lab=fa}
C {lab_pin.sym} -20 600 0 0 {name=l23 lab=pb}
C {lab_pin.sym} 20 600 0 1 {name=l24 lab=vdd}
T {follower source, wide for headroom at ss_cold} 140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 720 0 0 {name=MPFb L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 690 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 20 750 0 1 {name=l26 lab=fb}
C {lab_pin.sym} -20 720 0 0 {name=l27 lab=pb}
C {lab_pin.sym} 20 720 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 840 0 0 {name=MPSa L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 810 0 1 {name=l29 lab=fa}
C {lab_pin.sym} 20 870 0 1 {name=l30 lab=vss}
C {lab_pin.sym} -20 840 0 0 {name=l31 lab=m2a}
C {lab_pin.sym} 20 840 0 1 {name=l32 lab=fa}
T {lvt follower in its own well lifts the lower inputs into the nmos range} 140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 960 0 0 {name=MPSb L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l33 lab=fb}
C {lab_pin.sym} 20 990 0 1 {name=l34 lab=vss}
C {lab_pin.sym} -20 960 0 0 {name=l35 lab=m2b}
C {lab_pin.sym} 20 960 0 1 {name=l36 lab=fb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1080 0 0 {name=MN1a L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1050 0 1 {name=l37 lab=x}
C {lab_pin.sym} 20 1110 0 1 {name=l38 lab=s1}
C {lab_pin.sym} -20 1080 0 0 {name=l39 lab=m1a}
C {lab_pin.sym} 20 1080 0 1 {name=l40 lab=vss}
T {offset cancels because one comparator serves both thresholds} 140 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1200 0 0 {name=MN1b L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l41 lab=y}
C {lab_pin.sym} 20 1230 0 1 {name=l42 lab=s1}
C {lab_pin.sym} -20 1200 0 0 {name=l43 lab=m1b}
C {lab_pin.sym} 20 1200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1320 0 0 {name=MN2a L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1290 0 1 {name=l45 lab=x}
C {lab_pin.sym} 20 1350 0 1 {name=l46 lab=s2}
C {lab_pin.sym} -20 1320 0 0 {name=l47 lab=fa}
C {lab_pin.sym} 20 1320 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=MN2b L=0.15 W=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1410 0 1 {name=l49 lab=y}
C {lab_pin.sym} 20 1470 0 1 {name=l50 lab=s2}
C {lab_pin.sym} -20 1440 0 0 {name=l51 lab=fb}
C {lab_pin.sym} 20 1440 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1560 0 0 {name=MPLa L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1530 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 20 1590 0 1 {name=l54 lab=x}
C {lab_pin.sym} -20 1560 0 0 {name=l55 lab=x}
C {lab_pin.sym} 20 1560 0 1 {name=l56 lab=vdd}
T {short load for a fast mirror pole} 140 1550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1680 0 0 {name=MPLb L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1650 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1710 0 1 {name=l58 lab=y}
C {lab_pin.sym} -20 1680 0 0 {name=l59 lab=x}
C {lab_pin.sym} 20 1680 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 1800 0 0 {name=MPG L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 20 1830 0 1 {name=l62 lab=z}
C {lab_pin.sym} -20 1800 0 0 {name=l63 lab=y}
C {lab_pin.sym} 20 1800 0 1 {name=l64 lab=vdd}
T {sized as the load pair so z sits mid-rail at balance} 140 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1920 0 0 {name=MNG L=1 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1890 0 1 {name=l65 lab=z}
C {lab_pin.sym} 20 1950 0 1 {name=l66 lab=vss}
C {lab_pin.sym} -20 1920 0 0 {name=l67 lab=ib}
C {lab_pin.sym} 20 1920 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 2040 0 0 {name=MNI1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2010 0 1 {name=l69 lab=zb}
C {lab_pin.sym} 20 2070 0 1 {name=l70 lab=vss}
C {lab_pin.sym} -20 2040 0 0 {name=l71 lab=z}
C {lab_pin.sym} 20 2040 0 1 {name=l72 lab=vss}
T {first inverter, small to keep node z fast} 140 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2160 0 0 {name=MPI1 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2130 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 20 2190 0 1 {name=l74 lab=zb}
C {lab_pin.sym} -20 2160 0 0 {name=l75 lab=z}
C {lab_pin.sym} 20 2160 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 2280 0 0 {name=MNI0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2250 0 1 {name=l77 lab=yb}
C {lab_pin.sym} 20 2310 0 1 {name=l78 lab=vss}
C {lab_pin.sym} -20 2280 0 0 {name=l79 lab=zb}
C {lab_pin.sym} 20 2280 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MPI0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 20 2430 0 1 {name=l82 lab=yb}
C {lab_pin.sym} -20 2400 0 0 {name=l83 lab=zb}
C {lab_pin.sym} 20 2400 0 1 {name=l84 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l85 lab=enb}
C {lab_pin.sym} 520 30 0 1 {name=l86 lab=vss}
C {lab_pin.sym} 480 0 0 0 {name=l87 lab=en}
C {lab_pin.sym} 520 0 0 1 {name=l88 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 120 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 90 0 1 {name=l89 lab=vdd}
C {lab_pin.sym} 520 150 0 1 {name=l90 lab=enb}
C {lab_pin.sym} 480 120 0 0 {name=l91 lab=en}
C {lab_pin.sym} 520 120 0 1 {name=l92 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 240 0 0 {name=MNN1a L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 210 0 1 {name=l93 lab=st}
C {lab_pin.sym} 520 270 0 1 {name=l94 lab=vss}
C {lab_pin.sym} 480 240 0 0 {name=l95 lab=yb}
C {lab_pin.sym} 520 240 0 1 {name=l96 lab=vss}
T {state is the decision gated by en} 640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 360 0 0 {name=MNN1b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 330 0 1 {name=l97 lab=st}
C {lab_pin.sym} 520 390 0 1 {name=l98 lab=vss}
C {lab_pin.sym} 480 360 0 0 {name=l99 lab=enb}
C {lab_pin.sym} 520 360 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 480 0 0 {name=MPN1a L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 450 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 520 510 0 1 {name=l102 lab=N1_m}
C {lab_pin.sym} 480 480 0 0 {name=l103 lab=yb}
C {lab_pin.sym} 520 480 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MPN1b L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l105 lab=N1_m}
C {lab_pin.sym} 520 630 0 1 {name=l106 lab=st}
C {lab_pin.sym} 480 600 0 0 {name=l107 lab=enb}
C {lab_pin.sym} 520 600 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 720 0 0 {name=MNI3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 690 0 1 {name=l109 lab=stb}
C {lab_pin.sym} 520 750 0 1 {name=l110 lab=vss}
C {lab_pin.sym} 480 720 0 0 {name=l111 lab=st}
C {lab_pin.sym} 520 720 0 1 {name=l112 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 840 0 0 {name=MPI3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 810 0 1 {name=l113 lab=vdd}
C {lab_pin.sym} 520 870 0 1 {name=l114 lab=stb}
C {lab_pin.sym} 480 840 0 0 {name=l115 lab=st}
C {lab_pin.sym} 520 840 0 1 {name=l116 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 960 0 0 {name=MNN2a L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 930 0 1 {name=l117 lab=upx}
C {lab_pin.sym} 520 990 0 1 {name=l118 lab=vss}
C {lab_pin.sym} 480 960 0 0 {name=l119 lab=st}
C {lab_pin.sym} 520 960 0 1 {name=l120 lab=vss}
T {up drive only while enabled} 640 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 1080 0 0 {name=MNN2b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1050 0 1 {name=l121 lab=upx}
C {lab_pin.sym} 520 1110 0 1 {name=l122 lab=vss}
C {lab_pin.sym} 480 1080 0 0 {name=l123 lab=enb}
C {lab_pin.sym} 520 1080 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1200 0 0 {name=MPN2a L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l125 lab=vdd}
C {lab_pin.sym} 520 1230 0 1 {name=l126 lab=N2_m}
C {lab_pin.sym} 480 1200 0 0 {name=l127 lab=st}
C {lab_pin.sym} 520 1200 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 1320 0 0 {name=MPN2b L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1290 0 1 {name=l129 lab=N2_m}
C {lab_pin.sym} 520 1350 0 1 {name=l130 lab=upx}
C {lab_pin.sym} 480 1320 0 0 {name=l131 lab=enb}
C {lab_pin.sym} 520 1320 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1440 0 0 {name=MNI4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1410 0 1 {name=l133 lab=upy}
C {lab_pin.sym} 520 1470 0 1 {name=l134 lab=vss}
C {lab_pin.sym} 480 1440 0 0 {name=l135 lab=upx}
C {lab_pin.sym} 520 1440 0 1 {name=l136 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1560 0 0 {name=MPI4 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1530 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 520 1590 0 1 {name=l138 lab=upy}
C {lab_pin.sym} 480 1560 0 0 {name=l139 lab=upx}
C {lab_pin.sym} 520 1560 0 1 {name=l140 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1680 0 0 {name=MNI4b L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1650 0 1 {name=l141 lab=up}
C {lab_pin.sym} 520 1710 0 1 {name=l142 lab=vss}
C {lab_pin.sym} 480 1680 0 0 {name=l143 lab=upy}
C {lab_pin.sym} 520 1680 0 1 {name=l144 lab=vss}
T {sized for the wide drive switch gates} 640 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 1800 0 0 {name=MPI4b L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l145 lab=vdd}
C {lab_pin.sym} 520 1830 0 1 {name=l146 lab=up}
C {lab_pin.sym} 480 1800 0 0 {name=l147 lab=upy}
C {lab_pin.sym} 520 1800 0 1 {name=l148 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 1920 0 0 {name=MNI4c L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1890 0 1 {name=l149 lab=upb}
C {lab_pin.sym} 520 1950 0 1 {name=l150 lab=vss}
C {lab_pin.sym} 480 1920 0 0 {name=l151 lab=upx}
C {lab_pin.sym} 520 1920 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 2040 0 0 {name=MPI4c L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2010 0 1 {name=l153 lab=vdd}
C {lab_pin.sym} 520 2070 0 1 {name=l154 lab=upb}
C {lab_pin.sym} 480 2040 0 0 {name=l155 lab=upx}
C {lab_pin.sym} 520 2040 0 1 {name=l156 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2160 0 0 {name=MNI5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2130 0 1 {name=l157 lab=downx}
C {lab_pin.sym} 520 2190 0 1 {name=l158 lab=vss}
C {lab_pin.sym} 480 2160 0 0 {name=l159 lab=st}
C {lab_pin.sym} 520 2160 0 1 {name=l160 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 2280 0 0 {name=MPI5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2250 0 1 {name=l161 lab=vdd}
C {lab_pin.sym} 520 2310 0 1 {name=l162 lab=downx}
C {lab_pin.sym} 480 2280 0 0 {name=l163 lab=st}
C {lab_pin.sym} 520 2280 0 1 {name=l164 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 500 2400 0 0 {name=MNI5b L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 2370 0 1 {name=l165 lab=down}
C {lab_pin.sym} 520 2430 0 1 {name=l166 lab=vss}
C {lab_pin.sym} 480 2400 0 0 {name=l167 lab=downx}
C {lab_pin.sym} 520 2400 0 1 {name=l168 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 0 0 0 {name=MPI5b L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l169 lab=vdd}
C {lab_pin.sym} 1020 30 0 1 {name=l170 lab=down}
C {lab_pin.sym} 980 0 0 0 {name=l171 lab=downx}
C {lab_pin.sym} 1020 0 0 1 {name=l172 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 120 0 0 {name=MNI6 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 90 0 1 {name=l173 lab=downb}
C {lab_pin.sym} 1020 150 0 1 {name=l174 lab=vss}
C {lab_pin.sym} 980 120 0 0 {name=l175 lab=st}
C {lab_pin.sym} 1020 120 0 1 {name=l176 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 240 0 0 {name=MPI6 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 210 0 1 {name=l177 lab=vdd}
C {lab_pin.sym} 1020 270 0 1 {name=l178 lab=downb}
C {lab_pin.sym} 980 240 0 0 {name=l179 lab=st}
C {lab_pin.sym} 1020 240 0 1 {name=l180 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 360 0 0 {name=MNI7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 330 0 1 {name=l181 lab=oscb}
C {lab_pin.sym} 1020 390 0 1 {name=l182 lab=vss}
C {lab_pin.sym} 980 360 0 0 {name=l183 lab=st}
C {lab_pin.sym} 1020 360 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 480 0 0 {name=MPI7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 450 0 1 {name=l185 lab=vdd}
C {lab_pin.sym} 1020 510 0 1 {name=l186 lab=oscb}
C {lab_pin.sym} 980 480 0 0 {name=l187 lab=st}
C {lab_pin.sym} 1020 480 0 1 {name=l188 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 600 0 0 {name=MNI8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 570 0 1 {name=l189 lab=osc}
C {lab_pin.sym} 1020 630 0 1 {name=l190 lab=vss}
C {lab_pin.sym} 980 600 0 0 {name=l191 lab=oscb}
C {lab_pin.sym} 1020 600 0 1 {name=l192 lab=vss}
T {drives the synchronizer input} 1140 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 720 0 0 {name=MPI8 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 690 0 1 {name=l193 lab=vdd}
C {lab_pin.sym} 1020 750 0 1 {name=l194 lab=osc}
C {lab_pin.sym} 980 720 0 0 {name=l195 lab=oscb}
C {lab_pin.sym} 1020 720 0 1 {name=l196 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 840 0 0 {name=MNX1u L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 810 0 1 {name=l197 lab=m1a}
C {lab_pin.sym} 1020 870 0 1 {name=l198 lab=outp}
C {lab_pin.sym} 980 840 0 0 {name=l199 lab=stb}
C {lab_pin.sym} 1020 840 0 1 {name=l200 lab=vss}
T {small mux, the gates carry no dc current} 1140 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 960 0 0 {name=MPX1u L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 930 0 1 {name=l201 lab=outp}
C {lab_pin.sym} 1020 990 0 1 {name=l202 lab=m1a}
C {lab_pin.sym} 980 960 0 0 {name=l203 lab=st}
C {lab_pin.sym} 1020 960 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1080 0 0 {name=MNX1d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1050 0 1 {name=l205 lab=m1a}
C {lab_pin.sym} 1020 1110 0 1 {name=l206 lab=tp}
C {lab_pin.sym} 980 1080 0 0 {name=l207 lab=st}
C {lab_pin.sym} 1020 1080 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MPX1d L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1170 0 1 {name=l209 lab=tp}
C {lab_pin.sym} 1020 1230 0 1 {name=l210 lab=m1a}
C {lab_pin.sym} 980 1200 0 0 {name=l211 lab=stb}
C {lab_pin.sym} 1020 1200 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1320 0 0 {name=MNX2u L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1290 0 1 {name=l213 lab=m1b}
C {lab_pin.sym} 1020 1350 0 1 {name=l214 lab=tp}
C {lab_pin.sym} 980 1320 0 0 {name=l215 lab=stb}
C {lab_pin.sym} 1020 1320 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1440 0 0 {name=MPX2u L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1410 0 1 {name=l217 lab=tp}
C {lab_pin.sym} 1020 1470 0 1 {name=l218 lab=m1b}
C {lab_pin.sym} 980 1440 0 0 {name=l219 lab=st}
C {lab_pin.sym} 1020 1440 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1560 0 0 {name=MNX2d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1530 0 1 {name=l221 lab=m1b}
C {lab_pin.sym} 1020 1590 0 1 {name=l222 lab=outn}
C {lab_pin.sym} 980 1560 0 0 {name=l223 lab=st}
C {lab_pin.sym} 1020 1560 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1680 0 0 {name=MPX2d L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1650 0 1 {name=l225 lab=outn}
C {lab_pin.sym} 1020 1710 0 1 {name=l226 lab=m1b}
C {lab_pin.sym} 980 1680 0 0 {name=l227 lab=stb}
C {lab_pin.sym} 1020 1680 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 1800 0 0 {name=MNX3u L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1770 0 1 {name=l229 lab=m2a}
C {lab_pin.sym} 1020 1830 0 1 {name=l230 lab=tn}
C {lab_pin.sym} 980 1800 0 0 {name=l231 lab=stb}
C {lab_pin.sym} 1020 1800 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1920 0 0 {name=MPX3u L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1890 0 1 {name=l233 lab=tn}
C {lab_pin.sym} 1020 1950 0 1 {name=l234 lab=m2a}
C {lab_pin.sym} 980 1920 0 0 {name=l235 lab=st}
C {lab_pin.sym} 1020 1920 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2040 0 0 {name=MNX3d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2010 0 1 {name=l237 lab=m2a}
C {lab_pin.sym} 1020 2070 0 1 {name=l238 lab=outp}
C {lab_pin.sym} 980 2040 0 0 {name=l239 lab=st}
C {lab_pin.sym} 1020 2040 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2160 0 0 {name=MPX3d L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2130 0 1 {name=l241 lab=outp}
C {lab_pin.sym} 1020 2190 0 1 {name=l242 lab=m2a}
C {lab_pin.sym} 980 2160 0 0 {name=l243 lab=stb}
C {lab_pin.sym} 1020 2160 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2280 0 0 {name=MNX4u L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2250 0 1 {name=l245 lab=m2b}
C {lab_pin.sym} 1020 2310 0 1 {name=l246 lab=outn}
C {lab_pin.sym} 980 2280 0 0 {name=l247 lab=stb}
C {lab_pin.sym} 1020 2280 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 2400 0 0 {name=MPX4u L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2370 0 1 {name=l249 lab=outn}
C {lab_pin.sym} 1020 2430 0 1 {name=l250 lab=m2b}
C {lab_pin.sym} 980 2400 0 0 {name=l251 lab=st}
C {lab_pin.sym} 1020 2400 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MNX4d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l253 lab=m2b}
C {lab_pin.sym} 1520 30 0 1 {name=l254 lab=tn}
C {lab_pin.sym} 1480 0 0 0 {name=l255 lab=st}
C {lab_pin.sym} 1520 0 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 120 0 0 {name=MPX4d L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 90 0 1 {name=l257 lab=tn}
C {lab_pin.sym} 1520 150 0 1 {name=l258 lab=m2b}
C {lab_pin.sym} 1480 120 0 0 {name=l259 lab=stb}
C {lab_pin.sym} 1520 120 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 240 0 0 {name=MND1u L=0.15 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 210 0 1 {name=l261 lab=drvp}
C {lab_pin.sym} 1520 270 0 1 {name=l262 lab=dpos}
C {lab_pin.sym} 1480 240 0 0 {name=l263 lab=up}
C {lab_pin.sym} 1520 240 0 1 {name=l264 lab=vss}
T {wide lvt switch, its on-resistance adds to R_in} 1640 230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 360 0 0 {name=MPD1u L=0.35 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 330 0 1 {name=l265 lab=dpos}
C {lab_pin.sym} 1520 390 0 1 {name=l266 lab=drvp}
C {lab_pin.sym} 1480 360 0 0 {name=l267 lab=upb}
C {lab_pin.sym} 1520 360 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 480 0 0 {name=MND2u L=0.15 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 450 0 1 {name=l269 lab=drvn}
C {lab_pin.sym} 1520 510 0 1 {name=l270 lab=dneg}
C {lab_pin.sym} 1480 480 0 0 {name=l271 lab=up}
C {lab_pin.sym} 1520 480 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 600 0 0 {name=MPD2u L=0.35 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 570 0 1 {name=l273 lab=dneg}
C {lab_pin.sym} 1520 630 0 1 {name=l274 lab=drvn}
C {lab_pin.sym} 1480 600 0 0 {name=l275 lab=upb}
C {lab_pin.sym} 1520 600 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 720 0 0 {name=MND1d L=0.15 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 690 0 1 {name=l277 lab=drvp}
C {lab_pin.sym} 1520 750 0 1 {name=l278 lab=dneg}
C {lab_pin.sym} 1480 720 0 0 {name=l279 lab=down}
C {lab_pin.sym} 1520 720 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 840 0 0 {name=MPD1d L=0.35 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 810 0 1 {name=l281 lab=dneg}
C {lab_pin.sym} 1520 870 0 1 {name=l282 lab=drvp}
C {lab_pin.sym} 1480 840 0 0 {name=l283 lab=downb}
C {lab_pin.sym} 1520 840 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 960 0 0 {name=MND2d L=0.15 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 930 0 1 {name=l285 lab=drvn}
C {lab_pin.sym} 1520 990 0 1 {name=l286 lab=dpos}
C {lab_pin.sym} 1480 960 0 0 {name=l287 lab=down}
C {lab_pin.sym} 1520 960 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1080 0 0 {name=MPD2d L=0.35 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1050 0 1 {name=l289 lab=dpos}
C {lab_pin.sym} 1520 1110 0 1 {name=l290 lab=drvn}
C {lab_pin.sym} 1480 1080 0 0 {name=l291 lab=downb}
C {lab_pin.sym} 1520 1080 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=MNZ1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l293 lab=drvp}
C {lab_pin.sym} 1520 1230 0 1 {name=l294 lab=mid}
C {lab_pin.sym} 1480 1200 0 0 {name=l295 lab=enb}
C {lab_pin.sym} 1520 1200 0 1 {name=l296 lab=vss}
T {neutral drive while disabled} 1640 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1320 0 0 {name=MPZ1 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1290 0 1 {name=l297 lab=mid}
C {lab_pin.sym} 1520 1350 0 1 {name=l298 lab=drvp}
C {lab_pin.sym} 1480 1320 0 0 {name=l299 lab=en}
C {lab_pin.sym} 1520 1320 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1440 0 0 {name=MNZ2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1410 0 1 {name=l301 lab=drvn}
C {lab_pin.sym} 1520 1470 0 1 {name=l302 lab=mid}
C {lab_pin.sym} 1480 1440 0 0 {name=l303 lab=enb}
C {lab_pin.sym} 1520 1440 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 1560 0 0 {name=MPZ2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1530 0 1 {name=l305 lab=mid}
C {lab_pin.sym} 1520 1590 0 1 {name=l306 lab=drvn}
C {lab_pin.sym} 1480 1560 0 0 {name=l307 lab=en}
C {lab_pin.sym} 1520 1560 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 1500 1680 0 0 {name=RD1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1650 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 1500 1710 0 1 {name=l310 lab=D0}
C {lab_pin.sym} 1480 1680 0 0 {name=l311 lab=vss}
T {drive ladder of unit resistors, tap ratio tracks vdd} 1640 1670 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 1800 0 0 {name=RD2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1770 0 1 {name=l312 lab=D0}
C {lab_pin.sym} 1500 1830 0 1 {name=l313 lab=D1}
C {lab_pin.sym} 1480 1800 0 0 {name=l314 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 1920 0 0 {name=RD3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1890 0 1 {name=l315 lab=D1}
C {lab_pin.sym} 1500 1950 0 1 {name=l316 lab=dpos}
C {lab_pin.sym} 1480 1920 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2040 0 0 {name=RD4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2010 0 1 {name=l318 lab=dpos}
C {lab_pin.sym} 1500 2070 0 1 {name=l319 lab=mid}
C {lab_pin.sym} 1480 2040 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2160 0 0 {name=RD5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2130 0 1 {name=l321 lab=mid}
C {lab_pin.sym} 1500 2190 0 1 {name=l322 lab=dneg}
C {lab_pin.sym} 1480 2160 0 0 {name=l323 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2280 0 0 {name=RD6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2250 0 1 {name=l324 lab=dneg}
C {lab_pin.sym} 1500 2310 0 1 {name=l325 lab=D5}
C {lab_pin.sym} 1480 2280 0 0 {name=l326 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2400 0 0 {name=RD7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2370 0 1 {name=l327 lab=D5}
C {lab_pin.sym} 1500 2430 0 1 {name=l328 lab=D6}
C {lab_pin.sym} 1480 2400 0 0 {name=l329 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=RD8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 1 {name=l330 lab=D6}
C {lab_pin.sym} 2000 30 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 1980 0 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 120 0 0 {name=RT1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 90 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 2000 150 0 1 {name=l334 lab=T0}
C {lab_pin.sym} 1980 120 0 0 {name=l335 lab=vss}
T {threshold ladder, ratio to the drive ladder sets r} 2140 110 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 240 0 0 {name=RT2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 210 0 1 {name=l336 lab=T0}
C {lab_pin.sym} 2000 270 0 1 {name=l337 lab=T1}
C {lab_pin.sym} 1980 240 0 0 {name=l338 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 360 0 0 {name=RT3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 330 0 1 {name=l339 lab=T1}
C {lab_pin.sym} 2000 390 0 1 {name=l340 lab=T2}
C {lab_pin.sym} 1980 360 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 480 0 0 {name=RT4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 450 0 1 {name=l342 lab=T2}
C {lab_pin.sym} 2000 510 0 1 {name=l343 lab=T3}
C {lab_pin.sym} 1980 480 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=RT5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 1 {name=l345 lab=T3}
C {lab_pin.sym} 2000 630 0 1 {name=l346 lab=tp}
C {lab_pin.sym} 1980 600 0 0 {name=l347 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 720 0 0 {name=RT6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 690 0 1 {name=l348 lab=T3}
C {lab_pin.sym} 2000 750 0 1 {name=l349 lab=tp}
C {lab_pin.sym} 1980 720 0 0 {name=l350 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 840 0 0 {name=RT7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 810 0 1 {name=l351 lab=T3}
C {lab_pin.sym} 2000 870 0 1 {name=l352 lab=tp}
C {lab_pin.sym} 1980 840 0 0 {name=l353 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 960 0 0 {name=RT8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 930 0 1 {name=l354 lab=T3}
C {lab_pin.sym} 2000 990 0 1 {name=l355 lab=tp}
C {lab_pin.sym} 1980 960 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1080 0 0 {name=RT9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1050 0 1 {name=l357 lab=T3}
C {lab_pin.sym} 2000 1110 0 1 {name=l358 lab=tp}
C {lab_pin.sym} 1980 1080 0 0 {name=l359 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=RT10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 1 {name=l360 lab=tp}
C {lab_pin.sym} 2000 1230 0 1 {name=l361 lab=T9}
C {lab_pin.sym} 1980 1200 0 0 {name=l362 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1320 0 0 {name=RT11 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1290 0 1 {name=l363 lab=T9}
C {lab_pin.sym} 2000 1350 0 1 {name=l364 lab=T10}
C {lab_pin.sym} 1980 1320 0 0 {name=l365 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1440 0 0 {name=RT12 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1410 0 1 {name=l366 lab=T10}
C {lab_pin.sym} 2000 1470 0 1 {name=l367 lab=T11}
C {lab_pin.sym} 1980 1440 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1560 0 0 {name=RT13 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1530 0 1 {name=l369 lab=T11}
C {lab_pin.sym} 2000 1590 0 1 {name=l370 lab=tn}
C {lab_pin.sym} 1980 1560 0 0 {name=l371 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1680 0 0 {name=RT14 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1650 0 1 {name=l372 lab=T11}
C {lab_pin.sym} 2000 1710 0 1 {name=l373 lab=tn}
C {lab_pin.sym} 1980 1680 0 0 {name=l374 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1800 0 0 {name=RT15 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1770 0 1 {name=l375 lab=T11}
C {lab_pin.sym} 2000 1830 0 1 {name=l376 lab=tn}
C {lab_pin.sym} 1980 1800 0 0 {name=l377 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 1920 0 0 {name=RT16 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1890 0 1 {name=l378 lab=T11}
C {lab_pin.sym} 2000 1950 0 1 {name=l379 lab=tn}
C {lab_pin.sym} 1980 1920 0 0 {name=l380 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2040 0 0 {name=RT17 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2010 0 1 {name=l381 lab=T11}
C {lab_pin.sym} 2000 2070 0 1 {name=l382 lab=tn}
C {lab_pin.sym} 1980 2040 0 0 {name=l383 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2160 0 0 {name=RT18 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2130 0 1 {name=l384 lab=T11}
C {lab_pin.sym} 2000 2190 0 1 {name=l385 lab=tn}
C {lab_pin.sym} 1980 2160 0 0 {name=l386 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2280 0 0 {name=RT19 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2250 0 1 {name=l387 lab=tn}
C {lab_pin.sym} 2000 2310 0 1 {name=l388 lab=T18}
C {lab_pin.sym} 1980 2280 0 0 {name=l389 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2400 0 0 {name=RT20 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2370 0 1 {name=l390 lab=tn}
C {lab_pin.sym} 2000 2430 0 1 {name=l391 lab=T18}
C {lab_pin.sym} 1980 2400 0 0 {name=l392 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 0 0 0 {name=RT21 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 -30 0 1 {name=l393 lab=tn}
C {lab_pin.sym} 2500 30 0 1 {name=l394 lab=T18}
C {lab_pin.sym} 2480 0 0 0 {name=l395 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 120 0 0 {name=RT22 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 90 0 1 {name=l396 lab=tn}
C {lab_pin.sym} 2500 150 0 1 {name=l397 lab=T18}
C {lab_pin.sym} 2480 120 0 0 {name=l398 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 240 0 0 {name=RT23 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 210 0 1 {name=l399 lab=tn}
C {lab_pin.sym} 2500 270 0 1 {name=l400 lab=T18}
C {lab_pin.sym} 2480 240 0 0 {name=l401 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 360 0 0 {name=RT24 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 330 0 1 {name=l402 lab=T18}
C {lab_pin.sym} 2500 390 0 1 {name=l403 lab=T23}
C {lab_pin.sym} 2480 360 0 0 {name=l404 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 480 0 0 {name=RT25 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 450 0 1 {name=l405 lab=T23}
C {lab_pin.sym} 2500 510 0 1 {name=l406 lab=T24}
C {lab_pin.sym} 2480 480 0 0 {name=l407 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 600 0 0 {name=RT26 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 570 0 1 {name=l408 lab=T24}
C {lab_pin.sym} 2500 630 0 1 {name=l409 lab=T25}
C {lab_pin.sym} 2480 600 0 0 {name=l410 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 720 0 0 {name=RT27 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 690 0 1 {name=l411 lab=T25}
C {lab_pin.sym} 2500 750 0 1 {name=l412 lab=vss}
C {lab_pin.sym} 2480 720 0 0 {name=l413 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 840 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 810 0 1 {name=l414 lab=tp}
C {lab_pin.sym} 2500 870 0 1 {name=l415 lab=vdd}
T {holds the tap against mux kickback} 2640 830 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 960 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 930 0 1 {name=l416 lab=tp}
C {lab_pin.sym} 2500 990 0 1 {name=l417 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1080 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 1050 0 1 {name=l418 lab=tn}
C {lab_pin.sym} 2500 1110 0 1 {name=l419 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1200 0 0 {name=C4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2500 1170 0 1 {name=l420 lab=tn}
C {lab_pin.sym} 2500 1230 0 1 {name=l421 lab=vss}
C {devices/capa.sym} 2500 1320 0 0 {name=CWoutp m=1 value=20f}
C {lab_pin.sym} 2500 1290 0 1 {name=l422 lab=outp}
C {lab_pin.sym} 2500 1350 0 1 {name=l423 lab=vss}
T {wire estimate} 2640 1310 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1440 0 0 {name=CWoutn m=1 value=20f}
C {lab_pin.sym} 2500 1410 0 1 {name=l424 lab=outn}
C {lab_pin.sym} 2500 1470 0 1 {name=l425 lab=vss}
T {wire estimate} 2640 1430 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1560 0 0 {name=CWdrvp m=1 value=20f}
C {lab_pin.sym} 2500 1530 0 1 {name=l426 lab=drvp}
C {lab_pin.sym} 2500 1590 0 1 {name=l427 lab=vss}
T {wire estimate} 2640 1550 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1680 0 0 {name=CWdrvn m=1 value=20f}
C {lab_pin.sym} 2500 1650 0 1 {name=l428 lab=drvn}
C {lab_pin.sym} 2500 1710 0 1 {name=l429 lab=vss}
T {wire estimate} 2640 1670 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 1800 0 0 {name=CWosc m=1 value=20f}
C {lab_pin.sym} 2500 1770 0 1 {name=l430 lab=osc}
C {lab_pin.sym} 2500 1830 0 1 {name=l431 lab=vss}
T {wire estimate} 2640 1790 0 0 0.2 0.2 {}

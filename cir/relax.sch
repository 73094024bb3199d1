v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Relaxation oscillator} -400 -100 0 0 0.3 0.3 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=en}
C {iopin.sym} -400 120 0 0 {name=p4 lab=ib}
C {ipin.sym} -400 160 0 0 {name=p5 lab=outp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=outn}
C {opin.sym} -400 240 0 0 {name=p7 lab=drvp}
C {opin.sym} -400 280 0 0 {name=p8 lab=drvn}
C {opin.sym} -400 320 0 0 {name=p9 lab=osc}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNB L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=ib}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=ib}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {reference diode for ib, long for mirror accuracy} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=MNT1 L=1 W=32 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=s1}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=ib}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vss}
T {tail of the direct pair, 100 uA to slew the long load in a few ns} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MNT2 L=1 W=32 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=s2}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {tail of the follower-fed pair} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MNR L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=pb}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {feeds the pmos reference} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 0 0 0 {name=MPR L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 30 0 1 {name=l17 lab=pb}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=pb}
C {lab_pin.sym} 2020 -30 0 1 {name=l19 lab=vdd}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vdd}
T {pmos reference diode} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 0 0 0 {name=MPFa L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 30 0 1 {name=l21 lab=fa}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=pb}
C {lab_pin.sym} 2520 -30 0 1 {name=l23 lab=vdd}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vdd}
T {follower source, wide for headroom at ss_cold} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 0 0 0 {name=MPFb L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 30 0 1 {name=l25 lab=fb}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=pb}
C {lab_pin.sym} 3020 -30 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 3020 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 0 0 0 {name=MPSa L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 30 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=m2a}
C {lab_pin.sym} 3520 -30 0 1 {name=l31 lab=fa}
C {lab_pin.sym} 3520 0 0 1 {name=l32 lab=fa}
T {lvt follower in its own well lifts the lower inputs into the nmos range} 3560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=MPSb L=0.35 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 230 0 1 {name=l33 lab=vss}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=m2b}
C {lab_pin.sym} 20 170 0 1 {name=l35 lab=fb}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=fb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 200 0 0 {name=MN1a L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l37 lab=x}
C {lab_pin.sym} 480 200 0 0 {name=l38 lab=m1a}
C {lab_pin.sym} 520 230 0 1 {name=l39 lab=s1}
C {lab_pin.sym} 520 200 0 1 {name=l40 lab=vss}
T {long for gain, offset cancels because one comparator serves both thresholds} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 200 0 0 {name=MN1b L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=y}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=m1b}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=s1}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 200 0 0 {name=MN2a L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=x}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=fa}
C {lab_pin.sym} 1520 230 0 1 {name=l47 lab=s2}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 200 0 0 {name=MN2b L=0.5 W=12 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l49 lab=y}
C {lab_pin.sym} 1980 200 0 0 {name=l50 lab=fb}
C {lab_pin.sym} 2020 230 0 1 {name=l51 lab=s2}
C {lab_pin.sym} 2020 200 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=MPLa L=0.7 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 230 0 1 {name=l53 lab=x}
C {lab_pin.sym} 2480 200 0 0 {name=l54 lab=x}
C {lab_pin.sym} 2520 170 0 1 {name=l55 lab=vdd}
C {lab_pin.sym} 2520 200 0 1 {name=l56 lab=vdd}
T {long lvt load for gain, leaves the follower-fed pair saturated at 1.62 V} 2560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MPLb L=0.7 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 230 0 1 {name=l57 lab=y}
C {lab_pin.sym} 2980 200 0 0 {name=l58 lab=x}
C {lab_pin.sym} 3020 170 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3020 200 0 1 {name=l60 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3500 200 0 0 {name=MPG L=0.7 W=32 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 230 0 1 {name=l61 lab=z}
C {lab_pin.sym} 3480 200 0 0 {name=l62 lab=y}
C {lab_pin.sym} 3520 170 0 1 {name=l63 lab=vdd}
C {lab_pin.sym} 3520 200 0 1 {name=l64 lab=vdd}
T {sized as the load pair so z sits mid-rail at balance} 3560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNG L=1 W=32 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=z}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=ib}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=vss}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vss}
T {second-stage sink, the load pair's 100 uA} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 400 0 0 {name=MPI1 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 430 0 1 {name=l69 lab=zb}
C {lab_pin.sym} 480 400 0 0 {name=l70 lab=z}
C {lab_pin.sym} 520 370 0 1 {name=l71 lab=vdd}
C {lab_pin.sym} 520 400 0 1 {name=l72 lab=vdd}
T {first inverter, small to keep node z fast} 560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNI1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l73 lab=zb}
C {lab_pin.sym} 980 400 0 0 {name=l74 lab=z}
C {lab_pin.sym} 1020 430 0 1 {name=l75 lab=vss}
C {lab_pin.sym} 1020 400 0 1 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=MPI0 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 430 0 1 {name=l77 lab=yb}
C {lab_pin.sym} 1480 400 0 0 {name=l78 lab=zb}
C {lab_pin.sym} 1520 370 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1520 400 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MNI0 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l81 lab=yb}
C {lab_pin.sym} 1980 400 0 0 {name=l82 lab=zb}
C {lab_pin.sym} 2020 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 400 0 0 {name=MPI2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 430 0 1 {name=l85 lab=enb}
C {lab_pin.sym} 2480 400 0 0 {name=l86 lab=en}
C {lab_pin.sym} 2520 370 0 1 {name=l87 lab=vdd}
C {lab_pin.sym} 2520 400 0 1 {name=l88 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 400 0 0 {name=MNI2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l89 lab=enb}
C {lab_pin.sym} 2980 400 0 0 {name=l90 lab=en}
C {lab_pin.sym} 3020 430 0 1 {name=l91 lab=vss}
C {lab_pin.sym} 3020 400 0 1 {name=l92 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 3500 400 0 0 {name=MNN1a L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l93 lab=st}
C {lab_pin.sym} 3480 400 0 0 {name=l94 lab=yb}
C {lab_pin.sym} 3520 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3520 400 0 1 {name=l96 lab=vss}
T {state is the decision gated by en} 3560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MNN1b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=st}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=stop}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 600 0 0 {name=MPN1a L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 630 0 1 {name=l101 lab=N1_m}
C {lab_pin.sym} 480 600 0 0 {name=l102 lab=yb}
C {lab_pin.sym} 520 570 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 520 600 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1000 600 0 0 {name=MPN1b L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 630 0 1 {name=l105 lab=st}
C {lab_pin.sym} 980 600 0 0 {name=l106 lab=stop}
C {lab_pin.sym} 1020 570 0 1 {name=l107 lab=N1_m}
C {lab_pin.sym} 1020 600 0 1 {name=l108 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1500 600 0 0 {name=MPI3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 630 0 1 {name=l109 lab=stb}
C {lab_pin.sym} 1480 600 0 0 {name=l110 lab=st}
C {lab_pin.sym} 1520 570 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 1520 600 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=MNI3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l113 lab=stb}
C {lab_pin.sym} 1980 600 0 0 {name=l114 lab=st}
C {lab_pin.sym} 2020 630 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 2020 600 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 600 0 0 {name=MNN2a L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 570 0 1 {name=l117 lab=upx}
C {lab_pin.sym} 2480 600 0 0 {name=l118 lab=st}
C {lab_pin.sym} 2520 630 0 1 {name=l119 lab=vss}
C {lab_pin.sym} 2520 600 0 1 {name=l120 lab=vss}
T {up drive only while enabled} 2560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3000 600 0 0 {name=MNN2b L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 570 0 1 {name=l121 lab=upx}
C {lab_pin.sym} 2980 600 0 0 {name=l122 lab=stop}
C {lab_pin.sym} 3020 630 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 3020 600 0 1 {name=l124 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 600 0 0 {name=MPN2a L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 630 0 1 {name=l125 lab=N2_m}
C {lab_pin.sym} 3480 600 0 0 {name=l126 lab=st}
C {lab_pin.sym} 3520 570 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 3520 600 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MPN2b L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l129 lab=upx}
C {lab_pin.sym} -20 800 0 0 {name=l130 lab=stop}
C {lab_pin.sym} 20 770 0 1 {name=l131 lab=N2_m}
C {lab_pin.sym} 20 800 0 1 {name=l132 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 500 800 0 0 {name=MPI4 L=0.15 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 830 0 1 {name=l133 lab=upy}
C {lab_pin.sym} 480 800 0 0 {name=l134 lab=upx}
C {lab_pin.sym} 520 770 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 520 800 0 1 {name=l136 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 800 0 0 {name=MNI4 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 1 {name=l137 lab=upy}
C {lab_pin.sym} 980 800 0 0 {name=l138 lab=upx}
C {lab_pin.sym} 1020 830 0 1 {name=l139 lab=vss}
C {lab_pin.sym} 1020 800 0 1 {name=l140 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 800 0 0 {name=MPI4b L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 830 0 1 {name=l141 lab=up}
C {lab_pin.sym} 1480 800 0 0 {name=l142 lab=upy}
C {lab_pin.sym} 1520 770 0 1 {name=l143 lab=vdd}
C {lab_pin.sym} 1520 800 0 1 {name=l144 lab=vdd}
T {sized for the wide drive switch gates} 1560 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 800 0 0 {name=MNI4b L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 770 0 1 {name=l145 lab=up}
C {lab_pin.sym} 1980 800 0 0 {name=l146 lab=upy}
C {lab_pin.sym} 2020 830 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 2020 800 0 1 {name=l148 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 800 0 0 {name=MPI4c L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 830 0 1 {name=l149 lab=upb}
C {lab_pin.sym} 2480 800 0 0 {name=l150 lab=upx}
C {lab_pin.sym} 2520 770 0 1 {name=l151 lab=vdd}
C {lab_pin.sym} 2520 800 0 1 {name=l152 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 800 0 0 {name=MNI4c L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 770 0 1 {name=l153 lab=upb}
C {lab_pin.sym} 2980 800 0 0 {name=l154 lab=upx}
C {lab_pin.sym} 3020 830 0 1 {name=l155 lab=vss}
C {lab_pin.sym} 3020 800 0 1 {name=l156 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 800 0 0 {name=MPI5 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 830 0 1 {name=l157 lab=downx}
C {lab_pin.sym} 3480 800 0 0 {name=l158 lab=st}
C {lab_pin.sym} 3520 770 0 1 {name=l159 lab=vdd}
C {lab_pin.sym} 3520 800 0 1 {name=l160 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNI5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 1 {name=l161 lab=downx}
C {lab_pin.sym} -20 1000 0 0 {name=l162 lab=st}
C {lab_pin.sym} 20 1030 0 1 {name=l163 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l164 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 1000 0 0 {name=MPI5b L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 1030 0 1 {name=l165 lab=down}
C {lab_pin.sym} 480 1000 0 0 {name=l166 lab=downx}
C {lab_pin.sym} 520 970 0 1 {name=l167 lab=vdd}
C {lab_pin.sym} 520 1000 0 1 {name=l168 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MNI5b L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 970 0 1 {name=l169 lab=down}
C {lab_pin.sym} 980 1000 0 0 {name=l170 lab=downx}
C {lab_pin.sym} 1020 1030 0 1 {name=l171 lab=vss}
C {lab_pin.sym} 1020 1000 0 1 {name=l172 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1000 0 0 {name=MPI6 L=0.15 W=24 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1030 0 1 {name=l173 lab=downb}
C {lab_pin.sym} 1480 1000 0 0 {name=l174 lab=st}
C {lab_pin.sym} 1520 970 0 1 {name=l175 lab=vdd}
C {lab_pin.sym} 1520 1000 0 1 {name=l176 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 1000 0 0 {name=MNI6 L=0.15 W=12 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 970 0 1 {name=l177 lab=downb}
C {lab_pin.sym} 1980 1000 0 0 {name=l178 lab=st}
C {lab_pin.sym} 2020 1030 0 1 {name=l179 lab=vss}
C {lab_pin.sym} 2020 1000 0 1 {name=l180 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1000 0 0 {name=MPI7 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 1030 0 1 {name=l181 lab=oscb}
C {lab_pin.sym} 2480 1000 0 0 {name=l182 lab=st}
C {lab_pin.sym} 2520 970 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 2520 1000 0 1 {name=l184 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 1000 0 0 {name=MNI7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 970 0 1 {name=l185 lab=oscb}
C {lab_pin.sym} 2980 1000 0 0 {name=l186 lab=st}
C {lab_pin.sym} 3020 1030 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 3020 1000 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1000 0 0 {name=MPI8 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1030 0 1 {name=l189 lab=osc}
C {lab_pin.sym} 3480 1000 0 0 {name=l190 lab=oscb}
C {lab_pin.sym} 3520 970 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 3520 1000 0 1 {name=l192 lab=vdd}
T {drives the synchronizer input} 3560 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MNI8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l193 lab=osc}
C {lab_pin.sym} -20 1200 0 0 {name=l194 lab=oscb}
C {lab_pin.sym} 20 1230 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l196 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1200 0 0 {name=MNX1u L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1170 0 1 {name=l197 lab=m1a}
C {lab_pin.sym} 480 1200 0 0 {name=l198 lab=stb}
C {lab_pin.sym} 520 1230 0 1 {name=l199 lab=outp}
C {lab_pin.sym} 520 1200 0 1 {name=l200 lab=vss}
T {small mux, the gates carry no dc current} 560 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1200 0 0 {name=MPX1u L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1230 0 1 {name=l201 lab=m1a}
C {lab_pin.sym} 980 1200 0 0 {name=l202 lab=st}
C {lab_pin.sym} 1020 1170 0 1 {name=l203 lab=outp}
C {lab_pin.sym} 1020 1200 0 1 {name=l204 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1200 0 0 {name=MNX1d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1170 0 1 {name=l205 lab=m1a}
C {lab_pin.sym} 1480 1200 0 0 {name=l206 lab=st}
C {lab_pin.sym} 1520 1230 0 1 {name=l207 lab=tp}
C {lab_pin.sym} 1520 1200 0 1 {name=l208 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1200 0 0 {name=MPX1d L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1230 0 1 {name=l209 lab=m1a}
C {lab_pin.sym} 1980 1200 0 0 {name=l210 lab=stb}
C {lab_pin.sym} 2020 1170 0 1 {name=l211 lab=tp}
C {lab_pin.sym} 2020 1200 0 1 {name=l212 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1200 0 0 {name=MNX2u L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1170 0 1 {name=l213 lab=m1b}
C {lab_pin.sym} 2480 1200 0 0 {name=l214 lab=stb}
C {lab_pin.sym} 2520 1230 0 1 {name=l215 lab=tp}
C {lab_pin.sym} 2520 1200 0 1 {name=l216 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1200 0 0 {name=MPX2u L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1230 0 1 {name=l217 lab=m1b}
C {lab_pin.sym} 2980 1200 0 0 {name=l218 lab=st}
C {lab_pin.sym} 3020 1170 0 1 {name=l219 lab=tp}
C {lab_pin.sym} 3020 1200 0 1 {name=l220 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 1200 0 0 {name=MNX2d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1170 0 1 {name=l221 lab=m1b}
C {lab_pin.sym} 3480 1200 0 0 {name=l222 lab=st}
C {lab_pin.sym} 3520 1230 0 1 {name=l223 lab=outn}
C {lab_pin.sym} 3520 1200 0 1 {name=l224 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1400 0 0 {name=MPX2d L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1430 0 1 {name=l225 lab=m1b}
C {lab_pin.sym} -20 1400 0 0 {name=l226 lab=stb}
C {lab_pin.sym} 20 1370 0 1 {name=l227 lab=outn}
C {lab_pin.sym} 20 1400 0 1 {name=l228 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1400 0 0 {name=MNX3u L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l229 lab=m2a}
C {lab_pin.sym} 480 1400 0 0 {name=l230 lab=stb}
C {lab_pin.sym} 520 1430 0 1 {name=l231 lab=tn}
C {lab_pin.sym} 520 1400 0 1 {name=l232 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1400 0 0 {name=MPX3u L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1430 0 1 {name=l233 lab=m2a}
C {lab_pin.sym} 980 1400 0 0 {name=l234 lab=st}
C {lab_pin.sym} 1020 1370 0 1 {name=l235 lab=tn}
C {lab_pin.sym} 1020 1400 0 1 {name=l236 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1400 0 0 {name=MNX3d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1370 0 1 {name=l237 lab=m2a}
C {lab_pin.sym} 1480 1400 0 0 {name=l238 lab=st}
C {lab_pin.sym} 1520 1430 0 1 {name=l239 lab=outp}
C {lab_pin.sym} 1520 1400 0 1 {name=l240 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1400 0 0 {name=MPX3d L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1430 0 1 {name=l241 lab=m2a}
C {lab_pin.sym} 1980 1400 0 0 {name=l242 lab=stb}
C {lab_pin.sym} 2020 1370 0 1 {name=l243 lab=outp}
C {lab_pin.sym} 2020 1400 0 1 {name=l244 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1400 0 0 {name=MNX4u L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1370 0 1 {name=l245 lab=m2b}
C {lab_pin.sym} 2480 1400 0 0 {name=l246 lab=stb}
C {lab_pin.sym} 2520 1430 0 1 {name=l247 lab=outn}
C {lab_pin.sym} 2520 1400 0 1 {name=l248 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1400 0 0 {name=MPX4u L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1430 0 1 {name=l249 lab=m2b}
C {lab_pin.sym} 2980 1400 0 0 {name=l250 lab=st}
C {lab_pin.sym} 3020 1370 0 1 {name=l251 lab=outn}
C {lab_pin.sym} 3020 1400 0 1 {name=l252 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 1400 0 0 {name=MNX4d L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1370 0 1 {name=l253 lab=m2b}
C {lab_pin.sym} 3480 1400 0 0 {name=l254 lab=st}
C {lab_pin.sym} 3520 1430 0 1 {name=l255 lab=tn}
C {lab_pin.sym} 3520 1400 0 1 {name=l256 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1600 0 0 {name=MPX4d L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l257 lab=m2b}
C {lab_pin.sym} -20 1600 0 0 {name=l258 lab=stb}
C {lab_pin.sym} 20 1570 0 1 {name=l259 lab=tn}
C {lab_pin.sym} 20 1600 0 1 {name=l260 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1600 0 0 {name=MND1u L=0.15 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1570 0 1 {name=l261 lab=drvp}
C {lab_pin.sym} 480 1600 0 0 {name=l262 lab=up}
C {lab_pin.sym} 520 1630 0 1 {name=l263 lab=dpos}
C {lab_pin.sym} 520 1600 0 1 {name=l264 lab=vss}
T {wide lvt switch, its on-resistance adds to R_in} 560 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1600 0 0 {name=MPD1u L=0.35 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1630 0 1 {name=l265 lab=drvp}
C {lab_pin.sym} 980 1600 0 0 {name=l266 lab=upb}
C {lab_pin.sym} 1020 1570 0 1 {name=l267 lab=dpos}
C {lab_pin.sym} 1020 1600 0 1 {name=l268 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1600 0 0 {name=MND2u L=0.15 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1570 0 1 {name=l269 lab=drvn}
C {lab_pin.sym} 1480 1600 0 0 {name=l270 lab=up}
C {lab_pin.sym} 1520 1630 0 1 {name=l271 lab=dneg}
C {lab_pin.sym} 1520 1600 0 1 {name=l272 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1600 0 0 {name=MPD2u L=0.35 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1630 0 1 {name=l273 lab=drvn}
C {lab_pin.sym} 1980 1600 0 0 {name=l274 lab=upb}
C {lab_pin.sym} 2020 1570 0 1 {name=l275 lab=dneg}
C {lab_pin.sym} 2020 1600 0 1 {name=l276 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 1600 0 0 {name=MND1d L=0.15 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 1570 0 1 {name=l277 lab=drvp}
C {lab_pin.sym} 2480 1600 0 0 {name=l278 lab=down}
C {lab_pin.sym} 2520 1630 0 1 {name=l279 lab=dneg}
C {lab_pin.sym} 2520 1600 0 1 {name=l280 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 1600 0 0 {name=MPD1d L=0.35 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 1630 0 1 {name=l281 lab=drvp}
C {lab_pin.sym} 2980 1600 0 0 {name=l282 lab=downb}
C {lab_pin.sym} 3020 1570 0 1 {name=l283 lab=dneg}
C {lab_pin.sym} 3020 1600 0 1 {name=l284 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 1600 0 0 {name=MND2d L=0.15 W=40 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 1570 0 1 {name=l285 lab=drvn}
C {lab_pin.sym} 3480 1600 0 0 {name=l286 lab=down}
C {lab_pin.sym} 3520 1630 0 1 {name=l287 lab=dpos}
C {lab_pin.sym} 3520 1600 0 1 {name=l288 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 1800 0 0 {name=MPD2d L=0.35 W=80 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1830 0 1 {name=l289 lab=drvn}
C {lab_pin.sym} -20 1800 0 0 {name=l290 lab=downb}
C {lab_pin.sym} 20 1770 0 1 {name=l291 lab=dpos}
C {lab_pin.sym} 20 1800 0 1 {name=l292 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 1800 0 0 {name=MNZ1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 1770 0 1 {name=l293 lab=drvp}
C {lab_pin.sym} 480 1800 0 0 {name=l294 lab=stop}
C {lab_pin.sym} 520 1830 0 1 {name=l295 lab=mid}
C {lab_pin.sym} 520 1800 0 1 {name=l296 lab=vss}
T {neutral drive while disabled} 560 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1800 0 0 {name=MPZ1 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 1830 0 1 {name=l297 lab=drvp}
C {lab_pin.sym} 980 1800 0 0 {name=l298 lab=run}
C {lab_pin.sym} 1020 1770 0 1 {name=l299 lab=mid}
C {lab_pin.sym} 1020 1800 0 1 {name=l300 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 1800 0 0 {name=MNZ2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 1770 0 1 {name=l301 lab=drvn}
C {lab_pin.sym} 1480 1800 0 0 {name=l302 lab=stop}
C {lab_pin.sym} 1520 1830 0 1 {name=l303 lab=mid}
C {lab_pin.sym} 1520 1800 0 1 {name=l304 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 1800 0 0 {name=MPZ2 L=0.35 W=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l305 lab=drvn}
C {lab_pin.sym} 1980 1800 0 0 {name=l306 lab=run}
C {lab_pin.sym} 2020 1770 0 1 {name=l307 lab=mid}
C {lab_pin.sym} 2020 1800 0 1 {name=l308 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2500 1800 0 0 {name=RD1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1770 0 1 {name=l309 lab=vdd}
C {lab_pin.sym} 2500 1830 0 1 {name=l310 lab=D0}
C {lab_pin.sym} 2480 1800 0 0 {name=l311 lab=vss}
T {drive ladder of unit resistors, tap ratio tracks vdd} 2560 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 1800 0 0 {name=RD2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1770 0 1 {name=l312 lab=D0}
C {lab_pin.sym} 3000 1830 0 1 {name=l313 lab=D1}
C {lab_pin.sym} 2980 1800 0 0 {name=l314 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 1800 0 0 {name=RD3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 1770 0 1 {name=l315 lab=D1}
C {lab_pin.sym} 3500 1830 0 1 {name=l316 lab=dpos}
C {lab_pin.sym} 3480 1800 0 0 {name=l317 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2000 0 0 {name=RD4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 1 {name=l318 lab=dpos}
C {lab_pin.sym} 0 2030 0 1 {name=l319 lab=mid}
C {lab_pin.sym} -20 2000 0 0 {name=l320 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 2000 0 0 {name=RD5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1970 0 1 {name=l321 lab=mid}
C {lab_pin.sym} 500 2030 0 1 {name=l322 lab=dneg}
C {lab_pin.sym} 480 2000 0 0 {name=l323 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 2000 0 0 {name=RD6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1970 0 1 {name=l324 lab=dneg}
C {lab_pin.sym} 1000 2030 0 1 {name=l325 lab=D5}
C {lab_pin.sym} 980 2000 0 0 {name=l326 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2000 0 0 {name=RD7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1970 0 1 {name=l327 lab=D5}
C {lab_pin.sym} 1500 2030 0 1 {name=l328 lab=D6}
C {lab_pin.sym} 1480 2000 0 0 {name=l329 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2000 0 0 {name=RD8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1970 0 1 {name=l330 lab=D6}
C {lab_pin.sym} 2000 2030 0 1 {name=l331 lab=vss}
C {lab_pin.sym} 1980 2000 0 0 {name=l332 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 2000 0 0 {name=RT1 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 1970 0 1 {name=l333 lab=vdd}
C {lab_pin.sym} 2500 2030 0 1 {name=l334 lab=T0}
C {lab_pin.sym} 2480 2000 0 0 {name=l335 lab=vss}
T {threshold ladder, 4 R_u + R_u/4 at each end and 3 R_u + R_u/6 between the taps, set for the drawn int1 and the comparator delay} 2560 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3000 2000 0 0 {name=RT2 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 1970 0 1 {name=l336 lab=T0}
C {lab_pin.sym} 3000 2030 0 1 {name=l337 lab=T1}
C {lab_pin.sym} 2980 2000 0 0 {name=l338 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 2000 0 0 {name=RT3 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 1970 0 1 {name=l339 lab=T1}
C {lab_pin.sym} 3500 2030 0 1 {name=l340 lab=T2}
C {lab_pin.sym} 3480 2000 0 0 {name=l341 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2200 0 0 {name=RT4 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 1 {name=l342 lab=T2}
C {lab_pin.sym} 0 2230 0 1 {name=l343 lab=T3}
C {lab_pin.sym} -20 2200 0 0 {name=l344 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 2200 0 0 {name=RT5 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 2170 0 1 {name=l345 lab=T3}
C {lab_pin.sym} 500 2230 0 1 {name=l346 lab=tp}
C {lab_pin.sym} 480 2200 0 0 {name=l347 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 2200 0 0 {name=RT6 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2170 0 1 {name=l348 lab=T3}
C {lab_pin.sym} 1000 2230 0 1 {name=l349 lab=tp}
C {lab_pin.sym} 980 2200 0 0 {name=l350 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2200 0 0 {name=RT7 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2170 0 1 {name=l351 lab=T3}
C {lab_pin.sym} 1500 2230 0 1 {name=l352 lab=tp}
C {lab_pin.sym} 1480 2200 0 0 {name=l353 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2200 0 0 {name=RT8 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2170 0 1 {name=l354 lab=T3}
C {lab_pin.sym} 2000 2230 0 1 {name=l355 lab=tp}
C {lab_pin.sym} 1980 2200 0 0 {name=l356 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 2200 0 0 {name=RT9 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 2170 0 1 {name=l357 lab=T11}
C {lab_pin.sym} 2500 2230 0 1 {name=l358 lab=tn}
C {lab_pin.sym} 2480 2200 0 0 {name=l359 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 2200 0 0 {name=RT10 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 2170 0 1 {name=l360 lab=T11}
C {lab_pin.sym} 3000 2230 0 1 {name=l361 lab=tn}
C {lab_pin.sym} 2980 2200 0 0 {name=l362 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 2200 0 0 {name=RT11 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 2170 0 1 {name=l363 lab=tp}
C {lab_pin.sym} 3500 2230 0 1 {name=l364 lab=T9}
C {lab_pin.sym} 3480 2200 0 0 {name=l365 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=RT12 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 1 {name=l366 lab=T9}
C {lab_pin.sym} 0 2430 0 1 {name=l367 lab=T10}
C {lab_pin.sym} -20 2400 0 0 {name=l368 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 2400 0 0 {name=RT13 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 2370 0 1 {name=l369 lab=T10}
C {lab_pin.sym} 500 2430 0 1 {name=l370 lab=T11}
C {lab_pin.sym} 480 2400 0 0 {name=l371 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 2400 0 0 {name=RT14 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2370 0 1 {name=l372 lab=T11}
C {lab_pin.sym} 1000 2430 0 1 {name=l373 lab=tn}
C {lab_pin.sym} 980 2400 0 0 {name=l374 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1500 2400 0 0 {name=RT15 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2370 0 1 {name=l375 lab=T11}
C {lab_pin.sym} 1500 2430 0 1 {name=l376 lab=tn}
C {lab_pin.sym} 1480 2400 0 0 {name=l377 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2400 0 0 {name=RT16 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2370 0 1 {name=l378 lab=T11}
C {lab_pin.sym} 2000 2430 0 1 {name=l379 lab=tn}
C {lab_pin.sym} 1980 2400 0 0 {name=l380 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 2400 0 0 {name=RT17 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 2370 0 1 {name=l381 lab=T11}
C {lab_pin.sym} 2500 2430 0 1 {name=l382 lab=tn}
C {lab_pin.sym} 2480 2400 0 0 {name=l383 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 2400 0 0 {name=RT18 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 2370 0 1 {name=l384 lab=tn}
C {lab_pin.sym} 3000 2430 0 1 {name=l385 lab=T18}
C {lab_pin.sym} 2980 2400 0 0 {name=l386 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 2400 0 0 {name=RT19 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 2370 0 1 {name=l387 lab=tn}
C {lab_pin.sym} 3500 2430 0 1 {name=l388 lab=T18}
C {lab_pin.sym} 3480 2400 0 0 {name=l389 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 0 2600 0 0 {name=RT20 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 1 {name=l390 lab=tn}
C {lab_pin.sym} 0 2630 0 1 {name=l391 lab=T18}
C {lab_pin.sym} -20 2600 0 0 {name=l392 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 2600 0 0 {name=RT21 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 2570 0 1 {name=l393 lab=tn}
C {lab_pin.sym} 500 2630 0 1 {name=l394 lab=T18}
C {lab_pin.sym} 480 2600 0 0 {name=l395 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 2600 0 0 {name=RT22 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2570 0 1 {name=l402 lab=T18}
C {lab_pin.sym} 2000 2630 0 1 {name=l403 lab=T23}
C {lab_pin.sym} 1980 2600 0 0 {name=l404 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 2600 0 0 {name=RT23 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 2570 0 1 {name=l405 lab=T23}
C {lab_pin.sym} 2500 2630 0 1 {name=l406 lab=T24}
C {lab_pin.sym} 2480 2600 0 0 {name=l407 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3000 2600 0 0 {name=RT24 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3000 2570 0 1 {name=l408 lab=T24}
C {lab_pin.sym} 3000 2630 0 1 {name=l409 lab=T25}
C {lab_pin.sym} 2980 2600 0 0 {name=l410 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 3500 2600 0 0 {name=RT25 W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 2570 0 1 {name=l411 lab=T25}
C {lab_pin.sym} 3500 2630 0 1 {name=l412 lab=vss}
C {lab_pin.sym} 3480 2600 0 0 {name=l413 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=C1 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 1 {name=l414 lab=tp}
C {lab_pin.sym} 0 2830 0 1 {name=l415 lab=vdd}
T {holds the tap against mux kickback} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 2800 0 0 {name=C2 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 2770 0 1 {name=l416 lab=tp}
C {lab_pin.sym} 500 2830 0 1 {name=l417 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2800 0 0 {name=C3 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 2770 0 1 {name=l418 lab=tn}
C {lab_pin.sym} 1000 2830 0 1 {name=l419 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 2800 0 0 {name=C4 W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1500 2770 0 1 {name=l420 lab=tn}
C {lab_pin.sym} 1500 2830 0 1 {name=l421 lab=vss}
C {devices/capa.sym} 2000 2800 0 0 {name=CWoutp m=1 value=20f}
C {lab_pin.sym} 2000 2770 0 1 {name=l422 lab=outp}
C {lab_pin.sym} 2000 2830 0 1 {name=l423 lab=vss}
T {wire estimate} 2060 2790 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 2800 0 0 {name=CWoutn m=1 value=20f}
C {lab_pin.sym} 2500 2770 0 1 {name=l424 lab=outn}
C {lab_pin.sym} 2500 2830 0 1 {name=l425 lab=vss}
T {wire estimate} 2560 2790 0 0 0.2 0.2 {}
C {devices/capa.sym} 3000 2800 0 0 {name=CWdrvp m=1 value=20f}
C {lab_pin.sym} 3000 2770 0 1 {name=l426 lab=drvp}
C {lab_pin.sym} 3000 2830 0 1 {name=l427 lab=vss}
T {wire estimate} 3060 2790 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 2800 0 0 {name=CWdrvn m=1 value=20f}
C {lab_pin.sym} 3500 2770 0 1 {name=l428 lab=drvn}
C {lab_pin.sym} 3500 2830 0 1 {name=l429 lab=vss}
T {wire estimate} 3560 2790 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 3000 0 0 {name=CWosc m=1 value=20f}
C {lab_pin.sym} 0 2970 0 1 {name=l430 lab=osc}
C {lab_pin.sym} 0 3030 0 1 {name=l431 lab=vss}
T {wire estimate} 60 2990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MPT L=2 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=l432 lab=tmr}
C {lab_pin.sym} -20 3200 0 0 {name=l433 lab=pb}
C {lab_pin.sym} 20 3170 0 1 {name=l434 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l435 lab=vdd}
T {hold timer source, W/L 1/32 of the pmos reference} 60 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 3200 0 0 {name=CT W=10 L=10 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 500 3170 0 1 {name=l436 lab=tmr}
C {lab_pin.sym} 500 3230 0 1 {name=l437 lab=vss}
T {trips 0.2 to 0.25 us after the integrator outputs leave the low rail} 560 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3200 0 0 {name=MNTR L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3170 0 1 {name=l438 lab=tmr}
C {lab_pin.sym} 980 3200 0 0 {name=l439 lab=enb}
C {lab_pin.sym} 1020 3230 0 1 {name=l440 lab=vss}
C {lab_pin.sym} 1020 3200 0 1 {name=l441 lab=vss}
T {clears the timer while disabled, overrides the latch} 1060 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 3200 0 0 {name=MNTD L=2 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3170 0 1 {name=l442 lab=tmr}
C {lab_pin.sym} 1480 3200 0 0 {name=l443 lab=railed}
C {lab_pin.sym} 1520 3230 0 1 {name=l444 lab=vss}
C {lab_pin.sym} 1520 3200 0 1 {name=l445 lab=vss}
T {clears the timer while the outputs sit at the low rail, weaker than the latch} 1560 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 3200 0 0 {name=MPI9 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3230 0 1 {name=l446 lab=tmrb}
C {lab_pin.sym} 1980 3200 0 0 {name=l447 lab=tmr}
C {lab_pin.sym} 2020 3170 0 1 {name=l448 lab=vdd}
C {lab_pin.sym} 2020 3200 0 1 {name=l449 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3200 0 0 {name=MNI9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 3170 0 1 {name=l450 lab=tmrb}
C {lab_pin.sym} 2480 3200 0 0 {name=l451 lab=tmr}
C {lab_pin.sym} 2520 3230 0 1 {name=l452 lab=vss}
C {lab_pin.sym} 2520 3200 0 1 {name=l453 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3200 0 0 {name=MPTL L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3230 0 1 {name=l454 lab=tmr}
C {lab_pin.sym} 2980 3200 0 0 {name=l455 lab=tmrb}
C {lab_pin.sym} 3020 3170 0 1 {name=l456 lab=vdd}
C {lab_pin.sym} 3020 3200 0 1 {name=l457 lab=vdd}
T {latches the timer once it trips} 3060 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 3200 0 0 {name=MNCp L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 3170 0 1 {name=l458 lab=railed}
C {lab_pin.sym} 3480 3200 0 0 {name=l459 lab=outp}
C {lab_pin.sym} 3520 3230 0 1 {name=l460 lab=vss}
C {lab_pin.sym} 3520 3200 0 1 {name=l461 lab=vss}
T {rail sense, small gates on the integrator outputs} 3560 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 3400 0 0 {name=MNCn L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 3370 0 1 {name=l462 lab=railed}
C {lab_pin.sym} -20 3400 0 0 {name=l463 lab=outn}
C {lab_pin.sym} 20 3430 0 1 {name=l464 lab=vss}
C {lab_pin.sym} 20 3400 0 1 {name=l465 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 500 3400 0 0 {name=MPCR L=2 W=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 520 3430 0 1 {name=l466 lab=railed}
C {lab_pin.sym} 480 3400 0 0 {name=l467 lab=pb}
C {lab_pin.sym} 520 3370 0 1 {name=l468 lab=vdd}
C {lab_pin.sym} 520 3400 0 1 {name=l469 lab=vdd}
T {railed is high while both outputs sit below an lvt threshold} 560 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3400 0 0 {name=MPG1a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 3430 0 1 {name=l470 lab=N3_m}
C {lab_pin.sym} 980 3400 0 0 {name=l471 lab=enb}
C {lab_pin.sym} 1020 3370 0 1 {name=l472 lab=vdd}
C {lab_pin.sym} 1020 3400 0 1 {name=l473 lab=vdd}
T {run once enabled and the timer has tripped} 1060 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3400 0 0 {name=MPG1b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3430 0 1 {name=l474 lab=run}
C {lab_pin.sym} 1480 3400 0 0 {name=l475 lab=tmrb}
C {lab_pin.sym} 1520 3370 0 1 {name=l476 lab=N3_m}
C {lab_pin.sym} 1520 3400 0 1 {name=l477 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 3400 0 0 {name=MNG1a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 3370 0 1 {name=l478 lab=run}
C {lab_pin.sym} 1980 3400 0 0 {name=l479 lab=enb}
C {lab_pin.sym} 2020 3430 0 1 {name=l480 lab=vss}
C {lab_pin.sym} 2020 3400 0 1 {name=l481 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3400 0 0 {name=MNG1b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2520 3370 0 1 {name=l482 lab=run}
C {lab_pin.sym} 2480 3400 0 0 {name=l483 lab=tmrb}
C {lab_pin.sym} 2520 3430 0 1 {name=l484 lab=vss}
C {lab_pin.sym} 2520 3400 0 1 {name=l485 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3000 3400 0 0 {name=MPI10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3020 3430 0 1 {name=l486 lab=stop}
C {lab_pin.sym} 2980 3400 0 0 {name=l487 lab=run}
C {lab_pin.sym} 3020 3370 0 1 {name=l488 lab=vdd}
C {lab_pin.sym} 3020 3400 0 1 {name=l489 lab=vdd}
T {stop holds the state low and the drive neutral} 3060 3390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 3400 0 0 {name=MNI10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 3370 0 1 {name=l490 lab=stop}
C {lab_pin.sym} 3480 3400 0 0 {name=l491 lab=run}
C {lab_pin.sym} 3520 3430 0 1 {name=l492 lab=vss}
C {lab_pin.sym} 3520 3400 0 1 {name=l493 lab=vss}

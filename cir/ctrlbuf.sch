v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=rst_n}
C {ipin.sym} -400 120 0 0 {name=p4 lab=d_c0}
C {ipin.sym} -400 160 0 0 {name=p5 lab=d_c1}
C {ipin.sym} -400 200 0 0 {name=p6 lab=d_c2}
C {ipin.sym} -400 240 0 0 {name=p7 lab=d_c3}
C {ipin.sym} -400 280 0 0 {name=p8 lab=d_c4}
C {ipin.sym} -400 320 0 0 {name=p9 lab=d_eoc}
C {ipin.sym} -400 360 0 0 {name=p10 lab=d_fail}
C {ipin.sym} -400 400 0 0 {name=p11 lab=d_osc_en}
C {ipin.sym} -400 440 0 0 {name=p12 lab=d_lf_reset}
C {ipin.sym} -400 460 0 0 {name=p23 lab=d_q_en}
C {ipin.sym} -400 470 0 0 {name=p25 lab=d_limit}
C {opin.sym} -400 480 0 0 {name=p13 lab=rst_n_logic}
C {opin.sym} -400 520 0 0 {name=p14 lab=c0}
C {opin.sym} -400 560 0 0 {name=p15 lab=c1}
C {opin.sym} -400 600 0 0 {name=p16 lab=c2}
C {opin.sym} -400 640 0 0 {name=p17 lab=c3}
C {opin.sym} -400 680 0 0 {name=p18 lab=c4}
C {opin.sym} -400 720 0 0 {name=p19 lab=eoc}
C {opin.sym} -400 760 0 0 {name=p20 lab=cal_fail}
C {opin.sym} -400 800 0 0 {name=p21 lab=osc_en}
C {opin.sym} -400 840 0 0 {name=p22 lab=lf_reset}
C {opin.sym} -400 880 0 0 {name=p24 lab=q_en}
C {opin.sym} -400 920 0 0 {name=p26 lab=cal_limit}
T {buffer rst_n_logic} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MP0a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 1 {name=l1 lab=mid_rst_n_logic}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=rst_n}
C {lab_pin.sym} 20 -30 0 1 {name=l3 lab=vdd}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=MN0a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l5 lab=mid_rst_n_logic}
C {lab_pin.sym} -20 150 0 0 {name=l6 lab=rst_n}
C {lab_pin.sym} 20 180 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 20 150 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP0b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 1 {name=l9 lab=rst_n_logic}
C {lab_pin.sym} 580 0 0 0 {name=l10 lab=mid_rst_n_logic}
C {lab_pin.sym} 620 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 620 0 0 1 {name=l12 lab=vdd}
T {drives the controller's input bridge and its wire in under 1 ns} 660 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 150 0 0 {name=MN0b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l13 lab=rst_n_logic}
C {lab_pin.sym} 580 150 0 0 {name=l14 lab=mid_rst_n_logic}
C {lab_pin.sym} 620 180 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 620 150 0 1 {name=l16 lab=vss}
C {devices/capa.sym} 1200 75 0 0 {name=Cw0 m=1 value=30f}
C {lab_pin.sym} 1200 45 0 1 {name=l17 lab=rst_n_logic}
C {lab_pin.sym} 1200 105 0 1 {name=l18 lab=vss}
T {wire estimate} 1260 65 0 0 0.2 0.2 {}
T {buffer c0} 0 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP1a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 430 0 1 {name=l19 lab=mid_c0}
C {lab_pin.sym} -20 400 0 0 {name=l20 lab=d_c0}
C {lab_pin.sym} 20 370 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 20 400 0 1 {name=l22 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=MN1a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l23 lab=mid_c0}
C {lab_pin.sym} -20 550 0 0 {name=l24 lab=d_c0}
C {lab_pin.sym} 20 580 0 1 {name=l25 lab=vss}
C {lab_pin.sym} 20 550 0 1 {name=l26 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 400 0 0 {name=MP1b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=c0}
C {lab_pin.sym} 580 400 0 0 {name=l28 lab=mid_c0}
C {lab_pin.sym} 620 370 0 1 {name=l29 lab=vdd}
C {lab_pin.sym} 620 400 0 1 {name=l30 lab=vdd}
T {drives three bank decoders, a pin and its wire in under 1 ns} 660 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 550 0 0 {name=MN1b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l31 lab=c0}
C {lab_pin.sym} 580 550 0 0 {name=l32 lab=mid_c0}
C {lab_pin.sym} 620 580 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 620 550 0 1 {name=l34 lab=vss}
C {devices/capa.sym} 1200 475 0 0 {name=Cw1 m=1 value=30f}
C {lab_pin.sym} 1200 445 0 1 {name=l35 lab=c0}
C {lab_pin.sym} 1200 505 0 1 {name=l36 lab=vss}
T {wire estimate} 1260 465 0 0 0.2 0.2 {}
T {buffer c1} 0 720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 800 0 0 {name=MP2a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 830 0 1 {name=l37 lab=mid_c1}
C {lab_pin.sym} -20 800 0 0 {name=l38 lab=d_c1}
C {lab_pin.sym} 20 770 0 1 {name=l39 lab=vdd}
C {lab_pin.sym} 20 800 0 1 {name=l40 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MN2a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l41 lab=mid_c1}
C {lab_pin.sym} -20 950 0 0 {name=l42 lab=d_c1}
C {lab_pin.sym} 20 980 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 20 950 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MP2b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 830 0 1 {name=l45 lab=c1}
C {lab_pin.sym} 580 800 0 0 {name=l46 lab=mid_c1}
C {lab_pin.sym} 620 770 0 1 {name=l47 lab=vdd}
C {lab_pin.sym} 620 800 0 1 {name=l48 lab=vdd}
T {drives three bank decoders, a pin and its wire in under 1 ns} 660 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 950 0 0 {name=MN2b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 920 0 1 {name=l49 lab=c1}
C {lab_pin.sym} 580 950 0 0 {name=l50 lab=mid_c1}
C {lab_pin.sym} 620 980 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 620 950 0 1 {name=l52 lab=vss}
C {devices/capa.sym} 1200 875 0 0 {name=Cw2 m=1 value=30f}
C {lab_pin.sym} 1200 845 0 1 {name=l53 lab=c1}
C {lab_pin.sym} 1200 905 0 1 {name=l54 lab=vss}
T {wire estimate} 1260 865 0 0 0.2 0.2 {}
T {buffer c2} 0 1120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP3a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1230 0 1 {name=l55 lab=mid_c2}
C {lab_pin.sym} -20 1200 0 0 {name=l56 lab=d_c2}
C {lab_pin.sym} 20 1170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 20 1200 0 1 {name=l58 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1350 0 0 {name=MN3a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l59 lab=mid_c2}
C {lab_pin.sym} -20 1350 0 0 {name=l60 lab=d_c2}
C {lab_pin.sym} 20 1380 0 1 {name=l61 lab=vss}
C {lab_pin.sym} 20 1350 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1200 0 0 {name=MP3b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1230 0 1 {name=l63 lab=c2}
C {lab_pin.sym} 580 1200 0 0 {name=l64 lab=mid_c2}
C {lab_pin.sym} 620 1170 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 620 1200 0 1 {name=l66 lab=vdd}
T {drives three bank decoders, a pin and its wire in under 1 ns} 660 1190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1350 0 0 {name=MN3b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1320 0 1 {name=l67 lab=c2}
C {lab_pin.sym} 580 1350 0 0 {name=l68 lab=mid_c2}
C {lab_pin.sym} 620 1380 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 620 1350 0 1 {name=l70 lab=vss}
C {devices/capa.sym} 1200 1275 0 0 {name=Cw3 m=1 value=30f}
C {lab_pin.sym} 1200 1245 0 1 {name=l71 lab=c2}
C {lab_pin.sym} 1200 1305 0 1 {name=l72 lab=vss}
T {wire estimate} 1260 1265 0 0 0.2 0.2 {}
T {buffer c3} 0 1520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MP4a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 1 {name=l73 lab=mid_c3}
C {lab_pin.sym} -20 1600 0 0 {name=l74 lab=d_c3}
C {lab_pin.sym} 20 1570 0 1 {name=l75 lab=vdd}
C {lab_pin.sym} 20 1600 0 1 {name=l76 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1750 0 0 {name=MN4a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l77 lab=mid_c3}
C {lab_pin.sym} -20 1750 0 0 {name=l78 lab=d_c3}
C {lab_pin.sym} 20 1780 0 1 {name=l79 lab=vss}
C {lab_pin.sym} 20 1750 0 1 {name=l80 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 1600 0 0 {name=MP4b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1630 0 1 {name=l81 lab=c3}
C {lab_pin.sym} 580 1600 0 0 {name=l82 lab=mid_c3}
C {lab_pin.sym} 620 1570 0 1 {name=l83 lab=vdd}
C {lab_pin.sym} 620 1600 0 1 {name=l84 lab=vdd}
T {drives three bank decoders, a pin and its wire in under 1 ns} 660 1590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1750 0 0 {name=MN4b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l85 lab=c3}
C {lab_pin.sym} 580 1750 0 0 {name=l86 lab=mid_c3}
C {lab_pin.sym} 620 1780 0 1 {name=l87 lab=vss}
C {lab_pin.sym} 620 1750 0 1 {name=l88 lab=vss}
C {devices/capa.sym} 1200 1675 0 0 {name=Cw4 m=1 value=30f}
C {lab_pin.sym} 1200 1645 0 1 {name=l89 lab=c3}
C {lab_pin.sym} 1200 1705 0 1 {name=l90 lab=vss}
T {wire estimate} 1260 1665 0 0 0.2 0.2 {}
T {buffer c4} 0 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2000 0 0 {name=MP5a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2030 0 1 {name=l91 lab=mid_c4}
C {lab_pin.sym} -20 2000 0 0 {name=l92 lab=d_c4}
C {lab_pin.sym} 20 1970 0 1 {name=l93 lab=vdd}
C {lab_pin.sym} 20 2000 0 1 {name=l94 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2150 0 0 {name=MN5a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2120 0 1 {name=l95 lab=mid_c4}
C {lab_pin.sym} -20 2150 0 0 {name=l96 lab=d_c4}
C {lab_pin.sym} 20 2180 0 1 {name=l97 lab=vss}
C {lab_pin.sym} 20 2150 0 1 {name=l98 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2000 0 0 {name=MP5b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2030 0 1 {name=l99 lab=c4}
C {lab_pin.sym} 580 2000 0 0 {name=l100 lab=mid_c4}
C {lab_pin.sym} 620 1970 0 1 {name=l101 lab=vdd}
C {lab_pin.sym} 620 2000 0 1 {name=l102 lab=vdd}
T {drives three bank decoders, a pin and its wire in under 1 ns} 660 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2150 0 0 {name=MN5b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2120 0 1 {name=l103 lab=c4}
C {lab_pin.sym} 580 2150 0 0 {name=l104 lab=mid_c4}
C {lab_pin.sym} 620 2180 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 620 2150 0 1 {name=l106 lab=vss}
C {devices/capa.sym} 1200 2075 0 0 {name=Cw5 m=1 value=30f}
C {lab_pin.sym} 1200 2045 0 1 {name=l107 lab=c4}
C {lab_pin.sym} 1200 2105 0 1 {name=l108 lab=vss}
T {wire estimate} 1260 2065 0 0 0.2 0.2 {}
T {buffer eoc} 0 2320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2400 0 0 {name=MP6a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2430 0 1 {name=l109 lab=mid_eoc}
C {lab_pin.sym} -20 2400 0 0 {name=l110 lab=d_eoc}
C {lab_pin.sym} 20 2370 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 20 2400 0 1 {name=l112 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2550 0 0 {name=MN6a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2520 0 1 {name=l113 lab=mid_eoc}
C {lab_pin.sym} -20 2550 0 0 {name=l114 lab=d_eoc}
C {lab_pin.sym} 20 2580 0 1 {name=l115 lab=vss}
C {lab_pin.sym} 20 2550 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2400 0 0 {name=MP6b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2430 0 1 {name=l117 lab=eoc}
C {lab_pin.sym} 580 2400 0 0 {name=l118 lab=mid_eoc}
C {lab_pin.sym} 620 2370 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 620 2400 0 1 {name=l120 lab=vdd}
T {drives a pin and its wire in under 1 ns} 660 2390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2550 0 0 {name=MN6b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2520 0 1 {name=l121 lab=eoc}
C {lab_pin.sym} 580 2550 0 0 {name=l122 lab=mid_eoc}
C {lab_pin.sym} 620 2580 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 620 2550 0 1 {name=l124 lab=vss}
C {devices/capa.sym} 1200 2475 0 0 {name=Cw6 m=1 value=30f}
C {lab_pin.sym} 1200 2445 0 1 {name=l125 lab=eoc}
C {lab_pin.sym} 1200 2505 0 1 {name=l126 lab=vss}
T {wire estimate} 1260 2465 0 0 0.2 0.2 {}
T {buffer cal_fail} 0 2720 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 2800 0 0 {name=MP7a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2830 0 1 {name=l127 lab=mid_cal_fail}
C {lab_pin.sym} -20 2800 0 0 {name=l128 lab=d_fail}
C {lab_pin.sym} 20 2770 0 1 {name=l129 lab=vdd}
C {lab_pin.sym} 20 2800 0 1 {name=l130 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2950 0 0 {name=MN7a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2920 0 1 {name=l131 lab=mid_cal_fail}
C {lab_pin.sym} -20 2950 0 0 {name=l132 lab=d_fail}
C {lab_pin.sym} 20 2980 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 20 2950 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 2800 0 0 {name=MP7b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2830 0 1 {name=l135 lab=cal_fail}
C {lab_pin.sym} 580 2800 0 0 {name=l136 lab=mid_cal_fail}
C {lab_pin.sym} 620 2770 0 1 {name=l137 lab=vdd}
C {lab_pin.sym} 620 2800 0 1 {name=l138 lab=vdd}
T {drives a pin and its wire in under 1 ns} 660 2790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 2950 0 0 {name=MN7b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 2920 0 1 {name=l139 lab=cal_fail}
C {lab_pin.sym} 580 2950 0 0 {name=l140 lab=mid_cal_fail}
C {lab_pin.sym} 620 2980 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 620 2950 0 1 {name=l142 lab=vss}
C {devices/capa.sym} 1200 2875 0 0 {name=Cw7 m=1 value=30f}
C {lab_pin.sym} 1200 2845 0 1 {name=l143 lab=cal_fail}
C {lab_pin.sym} 1200 2905 0 1 {name=l144 lab=vss}
T {wire estimate} 1260 2865 0 0 0.2 0.2 {}
T {buffer osc_en} 0 3120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3200 0 0 {name=MP8a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3230 0 1 {name=l145 lab=mid_osc_en}
C {lab_pin.sym} -20 3200 0 0 {name=l146 lab=d_osc_en}
C {lab_pin.sym} 20 3170 0 1 {name=l147 lab=vdd}
C {lab_pin.sym} 20 3200 0 1 {name=l148 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3350 0 0 {name=MN8a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3320 0 1 {name=l149 lab=mid_osc_en}
C {lab_pin.sym} -20 3350 0 0 {name=l150 lab=d_osc_en}
C {lab_pin.sym} 20 3380 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 20 3350 0 1 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 3200 0 0 {name=MP8b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3230 0 1 {name=l153 lab=osc_en}
C {lab_pin.sym} 580 3200 0 0 {name=l154 lab=mid_osc_en}
C {lab_pin.sym} 620 3170 0 1 {name=l155 lab=vdd}
C {lab_pin.sym} 620 3200 0 1 {name=l156 lab=vdd}
T {drives the enables of the oscillator and the bias cell in under 1 ns} 660 3190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3350 0 0 {name=MN8b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3320 0 1 {name=l157 lab=osc_en}
C {lab_pin.sym} 580 3350 0 0 {name=l158 lab=mid_osc_en}
C {lab_pin.sym} 620 3380 0 1 {name=l159 lab=vss}
C {lab_pin.sym} 620 3350 0 1 {name=l160 lab=vss}
C {devices/capa.sym} 1200 3275 0 0 {name=Cw8 m=1 value=30f}
C {lab_pin.sym} 1200 3245 0 1 {name=l161 lab=osc_en}
C {lab_pin.sym} 1200 3305 0 1 {name=l162 lab=vss}
T {wire estimate} 1260 3265 0 0 0.2 0.2 {}
T {buffer lf_reset} 0 3520 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3600 0 0 {name=MP9a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3630 0 1 {name=l163 lab=mid_lf_reset}
C {lab_pin.sym} -20 3600 0 0 {name=l164 lab=d_lf_reset}
C {lab_pin.sym} 20 3570 0 1 {name=l165 lab=vdd}
C {lab_pin.sym} 20 3600 0 1 {name=l166 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 3750 0 0 {name=MN9a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3720 0 1 {name=l167 lab=mid_lf_reset}
C {lab_pin.sym} -20 3750 0 0 {name=l168 lab=d_lf_reset}
C {lab_pin.sym} 20 3780 0 1 {name=l169 lab=vss}
C {lab_pin.sym} 20 3750 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 3600 0 0 {name=MP9b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3630 0 1 {name=l171 lab=lf_reset}
C {lab_pin.sym} 580 3600 0 0 {name=l172 lab=mid_lf_reset}
C {lab_pin.sym} 620 3570 0 1 {name=l173 lab=vdd}
C {lab_pin.sym} 620 3600 0 1 {name=l174 lab=vdd}
T {drives the reset switches of both integrators in under 1 ns} 660 3590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 3750 0 0 {name=MN9b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3720 0 1 {name=l175 lab=lf_reset}
C {lab_pin.sym} 580 3750 0 0 {name=l176 lab=mid_lf_reset}
C {lab_pin.sym} 620 3780 0 1 {name=l177 lab=vss}
C {lab_pin.sym} 620 3750 0 1 {name=l178 lab=vss}
C {devices/capa.sym} 1200 3675 0 0 {name=Cw9 m=1 value=30f}
C {lab_pin.sym} 1200 3645 0 1 {name=l179 lab=lf_reset}
C {lab_pin.sym} 1200 3705 0 1 {name=l180 lab=vss}
T {wire estimate} 1260 3665 0 0 0.2 0.2 {}
T {buffer q_en} 0 3920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4000 0 0 {name=MP10a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4030 0 1 {name=l181 lab=mid_q_en}
C {lab_pin.sym} -20 4000 0 0 {name=l182 lab=d_q_en}
C {lab_pin.sym} 20 3970 0 1 {name=l183 lab=vdd}
C {lab_pin.sym} 20 4000 0 1 {name=l184 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4150 0 0 {name=MN10a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4120 0 1 {name=l185 lab=mid_q_en}
C {lab_pin.sym} -20 4150 0 0 {name=l186 lab=d_q_en}
C {lab_pin.sym} 20 4180 0 1 {name=l187 lab=vss}
C {lab_pin.sym} 20 4150 0 1 {name=l188 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 4000 0 0 {name=MP10b L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4030 0 1 {name=l189 lab=q_en}
C {lab_pin.sym} 580 4000 0 0 {name=l190 lab=mid_q_en}
C {lab_pin.sym} 620 3970 0 1 {name=l191 lab=vdd}
C {lab_pin.sym} 620 4000 0 1 {name=l192 lab=vdd}
T {minimum, drives only the comparator's enable inverter and its wire} 660 3990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4150 0 0 {name=MN10b L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4120 0 1 {name=l193 lab=q_en}
C {lab_pin.sym} 580 4150 0 0 {name=l194 lab=mid_q_en}
C {lab_pin.sym} 620 4180 0 1 {name=l195 lab=vss}
C {lab_pin.sym} 620 4150 0 1 {name=l196 lab=vss}
C {devices/capa.sym} 1200 4075 0 0 {name=Cw10 m=1 value=30f}
C {lab_pin.sym} 1200 4045 0 1 {name=l197 lab=q_en}
C {lab_pin.sym} 1200 4105 0 1 {name=l198 lab=vss}
T {wire estimate} 1260 4065 0 0 0.2 0.2 {}
T {buffer cal_limit} 0 4320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 4400 0 0 {name=MP11a L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4430 0 1 {name=l199 lab=mid_cal_limit}
C {lab_pin.sym} -20 4400 0 0 {name=l200 lab=d_limit}
C {lab_pin.sym} 20 4370 0 1 {name=l201 lab=vdd}
C {lab_pin.sym} 20 4400 0 1 {name=l202 lab=vdd}
T {minimum input stage, one small gate load on the bridge} 60 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 4550 0 0 {name=MN11a L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 4520 0 1 {name=l203 lab=mid_cal_limit}
C {lab_pin.sym} -20 4550 0 0 {name=l204 lab=d_limit}
C {lab_pin.sym} 20 4580 0 1 {name=l205 lab=vss}
C {lab_pin.sym} 20 4550 0 1 {name=l206 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 4400 0 0 {name=MP11b L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4430 0 1 {name=l207 lab=cal_limit}
C {lab_pin.sym} 580 4400 0 0 {name=l208 lab=mid_cal_limit}
C {lab_pin.sym} 620 4370 0 1 {name=l209 lab=vdd}
C {lab_pin.sym} 620 4400 0 1 {name=l210 lab=vdd}
T {drives a pin and its wire in under 1 ns} 660 4390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 4550 0 0 {name=MN11b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 4520 0 1 {name=l211 lab=cal_limit}
C {lab_pin.sym} 580 4550 0 0 {name=l212 lab=mid_cal_limit}
C {lab_pin.sym} 620 4580 0 1 {name=l213 lab=vss}
C {lab_pin.sym} 620 4550 0 1 {name=l214 lab=vss}
C {devices/capa.sym} 1200 4475 0 0 {name=Cw11 m=1 value=30f}
C {lab_pin.sym} 1200 4445 0 1 {name=l215 lab=cal_limit}
C {lab_pin.sym} 1200 4505 0 1 {name=l216 lab=vss}
T {wire estimate} 1260 4465 0 0 0.2 0.2 {}

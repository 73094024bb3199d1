v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Common-mode output buffer} -400 -160 0 0 0.3 0.3 {}
T {Two stages with a class AB output. The input pair is nfet_01v8_lvt because at ref = 0.81 V, ss_cold,
a pfet_01v8_lvt pair needs about 0.75 V of V_sg and would leave its tail under 0.1 V, while this pair leaves 0.27 V.
A floating pair from stacked diodes holds both output devices at 10 to 23 uA, and either can carry well over 100 uA,
so the pin serves a sensor's bias current either way at a small standing current.} -400 -120 0 0 0.2 0.2 {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=ref}
C {ipin.sym} -400 120 0 0 {name=p4 lab=sense}
C {opin.sym} -400 160 0 0 {name=p5 lab=out}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbp}
C {ipin.sym} -400 240 0 0 {name=p7 lab=vbpc}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 0 0 0 {name=MIB L=2 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=ib_src}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {2/11 of the dac unit source, 2.3 uA} 60 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 0 0 0 {name=MIBC L=0.5 W=4 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 -30 0 1 {name=l5 lab=ib_src}
C {lab_pin.sym} 480 0 0 0 {name=l6 lab=vbpc}
C {lab_pin.sym} 520 30 0 1 {name=l7 lab=ib}
C {lab_pin.sym} 520 0 0 1 {name=l8 lab=vdd}
T {dac unit cascode, same finger} 560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=MB L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -30 0 1 {name=l9 lab=ib}
C {lab_pin.sym} 980 0 0 0 {name=l10 lab=ib}
C {lab_pin.sym} 1020 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 1020 0 0 1 {name=l12 lab=vss}
T {unit of every nfet source, long so the copies hold at other drain voltages} 1060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=MT L=8 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 -30 0 1 {name=l13 lab=tail}
C {lab_pin.sym} 1480 0 0 0 {name=l14 lab=ib}
C {lab_pin.sym} 1520 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1520 0 0 1 {name=l16 lab=vss}
T {two units, pair and cascode diode} 1560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 0 0 0 {name=M1S L=2 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l17 lab=cas_sense}
C {lab_pin.sym} 1980 0 0 0 {name=l18 lab=sense}
C {lab_pin.sym} 2020 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 2020 0 0 1 {name=l20 lab=vss}
T {weakly inverted, 27 uS at 1.1 uA} 2060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2500 0 0 0 {name=M1R L=2 W=16 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 -30 0 1 {name=l21 lab=cas_ref}
C {lab_pin.sym} 2480 0 0 0 {name=l22 lab=ref}
C {lab_pin.sym} 2520 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 2520 0 0 1 {name=l24 lab=vss}
T {separate instance so the pair mismatch is drawn} 2560 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 0 0 0 {name=MC1 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -30 0 1 {name=l25 lab=mirror}
C {lab_pin.sym} 2980 0 0 0 {name=l26 lab=vcas}
C {lab_pin.sym} 3020 30 0 1 {name=l27 lab=cas_sense}
C {lab_pin.sym} 3020 0 0 1 {name=l28 lab=vss}
T {cascode, lifts the first stage gain} 3060 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 0 0 0 {name=MC2 L=0.5 W=8 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 1 {name=l29 lab=pgate}
C {lab_pin.sym} 3480 0 0 0 {name=l30 lab=vcas}
C {lab_pin.sym} 3520 30 0 1 {name=l31 lab=cas_ref}
C {lab_pin.sym} 3520 0 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MCD L=4 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 1 {name=l33 lab=vcas}
C {lab_pin.sym} -20 200 0 0 {name=l34 lab=vcas}
C {lab_pin.sym} 20 230 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 20 200 0 1 {name=l36 lab=vss}
T {cascode gate one nfet V_gs above the tail, so it follows ref} 60 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 200 0 0 {name=MCF L=8 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 170 0 1 {name=l37 lab=vdd}
C {lab_pin.sym} 480 200 0 0 {name=l38 lab=pref}
C {lab_pin.sym} 520 230 0 1 {name=l39 lab=vcas}
C {lab_pin.sym} 520 200 0 1 {name=l40 lab=vdd}
T {one unit into the cascode diode, returned by the tail} 560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 200 0 0 {name=MM1 L=4 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 170 0 1 {name=l41 lab=vdd}
C {lab_pin.sym} 980 200 0 0 {name=l42 lab=mirror}
C {lab_pin.sym} 1020 230 0 1 {name=l43 lab=mirror}
C {lab_pin.sym} 1020 200 0 1 {name=l44 lab=vdd}
T {W/L = 4 keeps V_dsat low, pgate rises to 0.38 V under vdd at ff_hot} 1060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 200 0 0 {name=MM2 L=4 W=16 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 170 0 1 {name=l45 lab=vdd}
C {lab_pin.sym} 1480 200 0 0 {name=l46 lab=mirror}
C {lab_pin.sym} 1520 230 0 1 {name=l47 lab=pgate}
C {lab_pin.sym} 1520 200 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2000 200 0 0 {name=MNR L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 170 0 1 {name=l49 lab=pref}
C {lab_pin.sym} 1980 200 0 0 {name=l50 lab=ib}
C {lab_pin.sym} 2020 230 0 1 {name=l51 lab=vss}
C {lab_pin.sym} 2020 200 0 1 {name=l52 lab=vss}
T {one unit for the pfet sources} 2060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 200 0 0 {name=MPR L=8 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 170 0 1 {name=l53 lab=vdd}
C {lab_pin.sym} 2480 200 0 0 {name=l54 lab=pref}
C {lab_pin.sym} 2520 230 0 1 {name=l55 lab=pref}
C {lab_pin.sym} 2520 200 0 1 {name=l56 lab=vdd}
T {pfet reference, long so MPT and MNB agree within 3% as pgate and ngate move} 2560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 200 0 0 {name=MPT L=8 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 170 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 2980 200 0 0 {name=l58 lab=pref}
C {lab_pin.sym} 3020 230 0 1 {name=l59 lab=pgate}
C {lab_pin.sym} 3020 200 0 1 {name=l60 lab=vdd}
T {one unit into pgate} 3060 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3500 200 0 0 {name=MNB L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 170 0 1 {name=l61 lab=ngate}
C {lab_pin.sym} 3480 200 0 0 {name=l62 lab=ib}
C {lab_pin.sym} 3520 230 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3520 200 0 1 {name=l64 lab=vss}
T {one unit out of ngate, returns MPT through the floating pair} 3560 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 400 0 0 {name=MFP L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 370 0 1 {name=l65 lab=pgate}
C {lab_pin.sym} -20 400 0 0 {name=l66 lab=pfloat}
C {lab_pin.sym} 20 430 0 1 {name=l67 lab=ngate}
C {lab_pin.sym} 20 400 0 1 {name=l68 lab=vdd}
T {floating pair, its diode copies set the output quiescent current} 60 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 400 0 0 {name=MFN L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l69 lab=pgate}
C {lab_pin.sym} 480 400 0 0 {name=l70 lab=nfloat}
C {lab_pin.sym} 520 430 0 1 {name=l71 lab=ngate}
C {lab_pin.sym} 520 400 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 400 0 0 {name=MPD1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 370 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 980 400 0 0 {name=l74 lab=pstack}
C {lab_pin.sym} 1020 430 0 1 {name=l75 lab=pstack}
C {lab_pin.sym} 1020 400 0 1 {name=l76 lab=vdd}
T {a quarter of MPO} 1060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 400 0 0 {name=MPD2 L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 370 0 1 {name=l77 lab=pstack}
C {lab_pin.sym} 1480 400 0 0 {name=l78 lab=pfloat}
C {lab_pin.sym} 1520 430 0 1 {name=l79 lab=pfloat}
C {lab_pin.sym} 1520 400 0 1 {name=l80 lab=vdd}
T {copy of MFP} 1560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 400 0 0 {name=MPS L=8 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 370 0 1 {name=l81 lab=pfloat}
C {lab_pin.sym} 1980 400 0 0 {name=l82 lab=ib}
C {lab_pin.sym} 2020 430 0 1 {name=l83 lab=vss}
C {lab_pin.sym} 2020 400 0 1 {name=l84 lab=vss}
T {one unit down the pfet stack} 2060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 400 0 0 {name=MNS L=8 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2520 370 0 1 {name=l85 lab=vdd}
C {lab_pin.sym} 2480 400 0 0 {name=l86 lab=pref}
C {lab_pin.sym} 2520 430 0 1 {name=l87 lab=nfloat}
C {lab_pin.sym} 2520 400 0 1 {name=l88 lab=vdd}
T {one unit up the nfet stack} 2560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3000 400 0 0 {name=MND2 L=1 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 370 0 1 {name=l89 lab=nfloat}
C {lab_pin.sym} 2980 400 0 0 {name=l90 lab=nfloat}
C {lab_pin.sym} 3020 430 0 1 {name=l91 lab=nstack}
C {lab_pin.sym} 3020 400 0 1 {name=l92 lab=vss}
T {copy of MFN} 3060 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3500 400 0 0 {name=MND1 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3520 370 0 1 {name=l93 lab=nstack}
C {lab_pin.sym} 3480 400 0 0 {name=l94 lab=nstack}
C {lab_pin.sym} 3520 430 0 1 {name=l95 lab=vss}
C {lab_pin.sym} 3520 400 0 1 {name=l96 lab=vss}
T {a quarter of MNO} 3560 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 600 0 0 {name=MPO L=1 W=32 nf=4 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l97 lab=vdd}
C {lab_pin.sym} -20 600 0 0 {name=l98 lab=pgate}
C {lab_pin.sym} 20 630 0 1 {name=l99 lab=out}
C {lab_pin.sym} 20 600 0 1 {name=l100 lab=vdd}
T {wide, so pgate stays 0.19 V above the cascode when it sources 120 uA at ss_cold} 60 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 600 0 0 {name=MNO L=0.5 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 520 570 0 1 {name=l101 lab=out}
C {lab_pin.sym} 480 600 0 0 {name=l102 lab=ngate}
C {lab_pin.sym} 520 630 0 1 {name=l103 lab=vss}
C {lab_pin.sym} 520 600 0 1 {name=l104 lab=vss}
T {sinks 120 uA with ngate under 0.8 V} 560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 600 0 0 {name=CCP W=25 L=25 MF=6 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 570 0 1 {name=l105 lab=out}
C {lab_pin.sym} 1000 630 0 1 {name=l106 lab=zp}
T {Miller to pgate, 0.3 MHz unity gain with both} 1060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 600 0 0 {name=RZP W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 570 0 1 {name=l107 lab=zp}
C {lab_pin.sym} 1500 630 0 1 {name=l108 lab=pgate}
C {lab_pin.sym} 1480 600 0 0 {name=l109 lab=vss}
T {one R_u, left half-plane zero} 1560 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 600 0 0 {name=CCN W=25 L=25 MF=4 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 2000 570 0 1 {name=l110 lab=out}
C {lab_pin.sym} 2000 630 0 1 {name=l111 lab=zn}
T {Miller to ngate, damps the sinking output near 10 MHz} 2060 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 600 0 0 {name=RZN W=1.41 L=42.2 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2500 570 0 1 {name=l112 lab=zn}
C {lab_pin.sym} 2500 630 0 1 {name=l113 lab=ngate}
C {lab_pin.sym} 2480 600 0 0 {name=l114 lab=vss}
C {devices/capa.sym} 3000 600 0 0 {name=CWO m=1 value=50f}
C {lab_pin.sym} 3000 570 0 1 {name=l115 lab=out}
C {lab_pin.sym} 3000 630 0 1 {name=l116 lab=vss}
T {wire estimate} 3060 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 3500 600 0 0 {name=CWS m=1 value=20f}
C {lab_pin.sym} 3500 570 0 1 {name=l117 lab=sense}
C {lab_pin.sym} 3500 630 0 1 {name=l118 lab=vss}
T {wire estimate} 3560 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 800 0 0 {name=CWR m=1 value=20f}
C {lab_pin.sym} 0 770 0 1 {name=l119 lab=ref}
C {lab_pin.sym} 0 830 0 1 {name=l120 lab=vss}
T {wire estimate} 60 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 500 800 0 0 {name=CWP m=1 value=10f}
C {lab_pin.sym} 500 770 0 1 {name=l121 lab=pgate}
C {lab_pin.sym} 500 830 0 1 {name=l122 lab=vss}
T {wire estimate} 560 790 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 800 0 0 {name=CWN m=1 value=10f}
C {lab_pin.sym} 1000 770 0 1 {name=l123 lab=ngate}
C {lab_pin.sym} 1000 830 0 1 {name=l124 lab=vss}
T {wire estimate} 1060 790 0 0 0.2 0.2 {}

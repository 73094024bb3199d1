v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rcdsm calibrating, then converting a quarter of full scale} -1000 -400 0 0 0.4 0.4 {}
T {Every net on rcdsm carries the name of the port it meets, and vss returns to ground through
vground, so that the netlisted instance can be checked against the .subckt rcdsm line.} -1000 -350 0 0 0.2 0.2 {}
C {cir/rcdsm.sym} 0 0 0 0 {name=xdut}
C {lab_pin.sym} 0 -120 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 0 140 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -120 -80 0 0 {name=l3 lab=inp}
C {lab_pin.sym} -120 -60 0 0 {name=l4 lab=inn}
C {lab_pin.sym} -120 -40 0 0 {name=l53 lab=vcm}
C {lab_pin.sym} -120 -20 0 0 {name=l5 lab=vref}
C {lab_pin.sym} -120 20 0 0 {name=l6 lab=clk}
C {lab_pin.sym} -120 40 0 0 {name=l7 lab=rst_n}
C {lab_pin.sym} 120 -80 0 1 {name=l8 lab=bs}
C {lab_pin.sym} 120 -40 0 1 {name=l9 lab=eoc}
C {lab_pin.sym} 120 -20 0 1 {name=l10 lab=cal_fail}
C {lab_pin.sym} 120 0 0 1 {name=l52 lab=cal_limit}
C {lab_pin.sym} 120 20 0 1 {name=l11 lab=code0}
C {lab_pin.sym} 120 40 0 1 {name=l12 lab=code1}
C {lab_pin.sym} 120 60 0 1 {name=l13 lab=code2}
C {lab_pin.sym} 120 80 0 1 {name=l14 lab=code3}
C {lab_pin.sym} 120 100 0 1 {name=l15 lab=code4}
T {supply and reference} -1000 -280 0 0 0.3 0.3 {}
C {vsource.sym} -1000 -200 0 0 {name=vsupply value="pwl(0 0 1u \{vdd\})"}
C {lab_pin.sym} -1000 -230 0 1 {name=l16 lab=vdd}
C {gnd.sym} -1000 -170 0 0 {name=l17 lab=GND}
C {vsource.sym} -800 -200 0 0 {name=vground value=0}
C {lab_pin.sym} -800 -230 0 1 {name=l18 lab=vss}
C {gnd.sym} -800 -170 0 0 {name=l19 lab=GND}
C {vsource.sym} -600 -200 0 0 {name=vreference value="pwl(0 0 1u 0.5)"}
C {lab_pin.sym} -600 -230 0 1 {name=l20 lab=vref}
C {gnd.sym} -600 -170 0 0 {name=l21 lab=GND}
T {sensor at a quarter of full scale, 500 Ohm a side, its common mode on vcm} -1000 -80 0 0 0.3 0.3 {}
C {vsource.sym} -1000 0 0 0 {name=vsensor_p value=0.0625}
C {lab_pin.sym} -1000 -30 0 1 {name=l22 lab=sensor_p}
C {lab_pin.sym} -1000 30 0 1 {name=l23 lab=vcm}
C {res.sym} -800 0 0 0 {name=rsensor_p value=500 m=1}
C {lab_pin.sym} -800 -30 0 1 {name=l24 lab=sensor_p}
C {lab_pin.sym} -800 30 0 1 {name=l25 lab=inp}
C {vsource.sym} -600 0 0 0 {name=vsensor_n value=0.0625}
C {lab_pin.sym} -600 -30 0 1 {name=l26 lab=vcm}
C {lab_pin.sym} -600 30 0 1 {name=l27 lab=sensor_n}
C {res.sym} -400 0 0 0 {name=rsensor_n value=500 m=1}
C {lab_pin.sym} -400 -30 0 1 {name=l28 lab=sensor_n}
C {lab_pin.sym} -400 30 0 1 {name=l29 lab=inn}
T {clock through 50 Ohm with 200 ps edges, reset held until 11 us} -1000 120 0 0 0.3 0.3 {}
C {vsource.sym} -1000 200 0 0 {name=vclock value="pulse(0 \{vdd\} 0 200p 200p 15.425n 31.25n)"}
C {lab_pin.sym} -1000 170 0 1 {name=l30 lab=clock_source}
C {gnd.sym} -1000 230 0 0 {name=l31 lab=GND}
C {res.sym} -800 200 0 0 {name=rclock value=50 m=1}
C {lab_pin.sym} -800 170 0 1 {name=l32 lab=clock_source}
C {lab_pin.sym} -800 230 0 1 {name=l33 lab=clk}
C {vsource.sym} -600 200 0 0 {name=vreset value="pwl(0 0 11u 0 11.0002u \{vdd\})"}
C {lab_pin.sym} -600 170 0 1 {name=l34 lab=rst_n}
C {gnd.sym} -600 230 0 0 {name=l35 lab=GND}
T {pin loads} 300 -280 0 0 0.3 0.3 {}
C {capa.sym} 300 -200 0 0 {name=cbs value=100f m=1}
C {lab_pin.sym} 300 -230 0 1 {name=l36 lab=bs}
C {gnd.sym} 300 -170 0 0 {name=l37 lab=GND}
C {capa.sym} 420 -200 0 0 {name=ceoc value=100f m=1}
C {lab_pin.sym} 420 -230 0 1 {name=l38 lab=eoc}
C {gnd.sym} 420 -170 0 0 {name=l39 lab=GND}
C {capa.sym} 540 -200 0 0 {name=cfail value=100f m=1}
C {lab_pin.sym} 540 -230 0 1 {name=l40 lab=cal_fail}
C {gnd.sym} 540 -170 0 0 {name=l41 lab=GND}
C {capa.sym} 660 -200 0 0 {name=climit value=100f m=1}
C {lab_pin.sym} 660 -230 0 1 {name=l54 lab=cal_limit}
C {gnd.sym} 660 -170 0 0 {name=l55 lab=GND}
C {capa.sym} 300 0 0 0 {name=ccode0 value=100f m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l42 lab=code0}
C {gnd.sym} 300 30 0 0 {name=l43 lab=GND}
C {capa.sym} 420 0 0 0 {name=ccode1 value=100f m=1}
C {lab_pin.sym} 420 -30 0 1 {name=l44 lab=code1}
C {gnd.sym} 420 30 0 0 {name=l45 lab=GND}
C {capa.sym} 540 0 0 0 {name=ccode2 value=100f m=1}
C {lab_pin.sym} 540 -30 0 1 {name=l46 lab=code2}
C {gnd.sym} 540 30 0 0 {name=l47 lab=GND}
C {capa.sym} 660 0 0 0 {name=ccode3 value=100f m=1}
C {lab_pin.sym} 660 -30 0 1 {name=l48 lab=code3}
C {gnd.sym} 660 30 0 0 {name=l49 lab=GND}
C {capa.sym} 780 0 0 0 {name=ccode4 value=100f m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l50 lab=code4}
C {gnd.sym} 780 30 0 0 {name=l51 lab=GND}
T {Run ngspice on the netlist from a folder that holds build/rtl/cal_ctrl.vvp, because the
controller is co-simulated from that file.} -1000 300 0 0 0.2 0.2 {}
C {code_shown.sym} -1000 360 0 0 {name=cells only_toplevel=true
format="tcleval( @value )"
value=".lib $::SKYWATER_MODELS/sky130.lib.spice tt
.param vdd=1.8
.include [abs_sym_path cir/oscillator.spice]
.include [abs_sym_path build/netlist/bias.spice]
.include [abs_sym_path build/netlist/comparator.spice]
.include [abs_sym_path build/netlist/ctrlbuf.spice]
.include [abs_sym_path build/netlist/dac.spice]
.include [abs_sym_path build/netlist/int1.spice]
.include [abs_sym_path build/netlist/int2.spice]
.include [abs_sym_path build/netlist/relax.spice]
.include [abs_sym_path build/netlist/vcmbuf.spice]"}
C {code_shown.sym} -300 360 0 0 {name=run only_toplevel=true
value=".control
set num_threads=1
set xtrtol=7
option klu abstol=1e-10 vntol=1e-5 chgtol=1e-13 reltol=1e-4 bypass=0
save v(clk) v(bs) v(inp) v(inn) v(eoc) v(cal_fail) v(code0) v(code1) v(code2) v(code3) v(code4) i(vsupply)
tran 0.1n 80u 0 1n
write rcdsm_tb.raw
.endc"}

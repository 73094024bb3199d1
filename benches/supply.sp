* oscillator supply sensitivity
.include ../cir/oscillator.spice

* supplies at the low, nominal and high end
vs1 vdd1 0 {vdd_min}
vs2 vdd2 0 {vdd}
vs3 vdd3 0 {vdd_max}

* shared reference
vref vref 0 0.5

* reset release at 0.2 us
vr1 rst1 0 pwl 0 0 0.2u 0 0.2002u {vdd_min}
vr2 rst2 0 pwl 0 0 0.2u 0 0.2002u {vdd}
vr3 rst3 0 pwl 0 0 0.2u 0 0.2002u {vdd_max}

* bias cells, each on its own supply
xb1 vdd1 0 vref rst1 vdd1 vcm1 iota1a iota1b iosc1 irel1 vbp1 vbpc1 vbn1 vbnc1 bias
xb2 vdd2 0 vref rst2 vdd2 vcm2 iota2a iota2b iosc2 irel2 vbp2 vbpc2 vbn2 vbnc2 bias
xb3 vdd3 0 vref rst3 vdd3 vcm3 iota3a iota3b iosc3 irel3 vbp3 vbpc3 vbn3 vbnc3 bias

* unused opamp currents into diode loads
xd1a iota1a iota1a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xd1b iota1b iota1b 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xd2a iota2a iota2a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xd2b iota2b iota2b 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xd3a iota3a iota3a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xd3b iota3b iota3b 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* oscillators enabled at the nominal code 14
xo1 vdd1 0 vdd1 iosc1 irel1 vcm1 0 vdd1 vdd1 vdd1 0 osc1 oscillator
xo2 vdd2 0 vdd2 iosc2 irel2 vcm2 0 vdd2 vdd2 vdd2 0 osc2 oscillator
xo3 vdd3 0 vdd3 iosc3 irel3 vcm3 0 vdd3 vdd3 vdd3 0 osc3 oscillator

* synchronizer input load
cl1 osc1 0 10f
cl2 osc2 0 10f
cl3 osc3 0 10f

.control
save v(osc1) v(osc2) v(osc3)
echo "supply: transient of three oscillators"
* Hold reltol at 1e-4 with a 1 ns step, because the relax trip needs it: one oscillator at tt
* came within 0.06% of a 0.25 ns run this way, against 0.10% with a 0.5 ns step alone and 0.33%
* with a 1 ns step alone
option reltol=1e-4 bypass=1
tran 0.5n 10u 0 1n

* time eight periods from the seventh rising edge
* At ss_cold that edge comes at 4 us, twice the time that vcm and the frequency
* need to settle, and the fifteenth edge at 9.2 us.
meas tran a1 when v(osc1)=0.8 rise=7
meas tran b1 when v(osc1)=0.8 rise=15
meas tran a2 when v(osc2)=0.8 rise=7
meas tran b2 when v(osc2)=0.8 rise=15
meas tran a3 when v(osc3)=0.8 rise=7
meas tran b3 when v(osc3)=0.8 rise=15
let f1 = 8/(b1-a1)
let f2 = 8/(b2-a2)
let f3 = 8/(b3-a3)
let fmax = f1
let fmin = f1
if f2 > fmax
  let fmax = f2
end
if f3 > fmax
  let fmax = f3
end
if f2 < fmin
  let fmin = f2
end
if f3 < fmin
  let fmin = f3
end
let f_low_mhz = f1/1e6
let f_nom_mhz = f2/1e6
let f_high_mhz = f3/1e6
echo "supply: frequency at vdd_min, vdd and vdd_max"
echo "f_low_mhz = $&f_low_mhz"
echo "f_nom_mhz = $&f_nom_mhz"
echo "f_high_mhz = $&f_high_mhz"
let shift_pct = (fmax-fmin)/f2*100
print shift_pct
.endc
.end

* bias and oscillator start-up
.include ../cir/oscillator.spice

* supply ramp over 1 us
vs vdd 0 pwl 0 0 1u {vdd}

* reference follows the ramp, reset released at 10 us
vref vref 0 pwl 0 0 1u 0.5
vr rst_n 0 pwl 0 0 10u 0 10.002u {vdd}

* bias with every output taken through a current probe or its load
xb vdd 0 vref rst_n vdd vcm iota1 iota2 iosc irel vbp vbpc vbn vbnc bias
vm1 iota1 iota1d 0
vm2 iota2 iota2d 0
vm3 iosc ioscd 0
vm4 irel ireld 0
xd1 iota1d iota1d 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xd2 iota2d iota2d 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* dac holds the mirror gates, its outputs return to vcm
xdac vdd 0 0 0 vbp vbpc vbn vbnc vcm vcm vcm vcm bs dac
cbs bs 0 100f

* oscillator at the mid code
xo vdd 0 vdd ioscd ireld vcm 0 0 0 0 vdd osc oscillator
cl osc 0 10f

.control
save v(vdd) v(vcm) v(vbp) v(vbpc) v(vbn) v(vbnc) i(vm1) i(vm2) i(vm3) i(vm4) v(osc)
echo "startup: supply ramp transient"
tran 1n 13u

* take final values at the end of the run
meas tran fvcm find v(vcm) at=12.9u
meas tran fvbp find v(vbp) at=12.9u
meas tran fvbpc find v(vbpc) at=12.9u
meas tran fvbn find v(vbn) at=12.9u
meas tran fvbnc find v(vbnc) at=12.9u
meas tran fi1 find i(vm1) at=12.9u
meas tran fi2 find i(vm2) at=12.9u

* last time each steady output lay outside 1% of its final value
let e1 = abs(v(vcm)/fvcm-1)
let e2 = abs(v(vbp)/fvbp-1)
let e3 = abs(v(vbpc)/fvbpc-1)
let e4 = abs(v(vbn)/fvbn-1)
let e5 = abs(v(vbnc)/fvbnc-1)
let e6 = abs(i(vm1)/fi1-1)
let e7 = abs(i(vm2)/fi2-1)
let w1 = (e1+e2+abs(e1-e2))/2
let w2 = (e3+e4+abs(e3-e4))/2
let w3 = (e5+e6+abs(e5-e6))/2
let w4 = (w1+w2+abs(w1-w2))/2
let w5 = (w3+e7+abs(w3-e7))/2
let worst = (w4+w5+abs(w4-w5))/2
meas tran tbias when worst=0.01 cross=LAST

* Judge the oscillator's two bias currents on 0.5 us averages, because every
* oscillator edge kicks them by about 15% for a few nanoseconds.
meas tran fi3 avg i(vm3) from=11.9u to=12.9u
meas tran fi4 avg i(vm4) from=11.9u to=12.9u
let tcur = 0
let t0 = 1u
while t0 < 12.4u
  let t1 = t0 + 0.5u
  meas tran a3 avg i(vm3) from=$&t0 to=$&t1
  meas tran a4 avg i(vm4) from=$&t0 to=$&t1
  if abs(a3/fi3-1) > 0.01
    let tcur = t1
  end
  if abs(a4/fi4-1) > 0.01
    let tcur = t1
  end
  let t0 = t0 + 0.1u
end
if tcur > tbias
  let tbias = tcur
end

* Count the oscillator as running at the third edge of a run of periods longer than 100 ns,
* so that start-up chatter is never taken for the oscillation.
let tosc = 0
let tprev = 0
let clean = 0
let k = 1
while k < 600
  meas tran tedge when v(osc)=0.8 rise=$&k
  if tedge <= tprev
    break
  end
  if tedge - tprev > 100n
    let clean = clean + 1
  else
    let clean = 0
  end
  let tprev = tedge
  if clean >= 3
    let tosc = tedge
    break
  end
  let k = k + 1
end
echo "startup: bias settled and oscillator running, in us"
print tbias*1e6 tosc*1e6
let ready_us = tbias*1e6
if tosc*1e6 > ready_us
  let ready_us = tosc*1e6
end
print ready_us
.endc
.end

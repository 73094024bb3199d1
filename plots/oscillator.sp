* oscillator frequency at a fixed code
.include ../cir/oscillator.spice

vsupply vdd 0 {vdd}
vreference vref 0 0.5
vreset rst_n 0 pwl 0 0 0.2u 0 0.2002u {vdd}

* code bits from the code parameter
.param bit0 = {code - 2*floor(code/2)}
.param bit1 = {floor(code/2) - 2*floor(code/4)}
.param bit2 = {floor(code/4) - 2*floor(code/8)}
.param bit3 = {floor(code/8) - 2*floor(code/16)}
.param bit4 = {floor(code/16) - 2*floor(code/32)}
vc0 c0 0 {vdd*bit0}
vc1 c1 0 {vdd*bit1}
vc2 c2 0 {vdd*bit2}
vc3 c3 0 {vdd*bit3}
vc4 c4 0 {vdd*bit4}

* bias cell with the oscillator currents enabled
xbias vdd 0 vref rst_n vdd vcm iota_a iota_b iosc irel vbp vbpc vbn vbnc bias

* unused opamp currents into diode loads
xda iota_a iota_a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xdb iota_b iota_b 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

xosc vdd 0 vdd iosc irel vcm c0 c1 c2 c3 c4 osc oscillator

* synchronizer input load
cl osc 0 10f

* Stop after the fifteenth rising edge at the slowest corner. The period grows with the 31 fixed
* units plus the code, and 0.53 us at 31 units covers ss_cold with about 20% to spare.
.param stop = {0.5u + 15.5*0.53u*(31 + code)/31}
.tran 0.5n {stop} 0 1n

.control
save v(osc)
* Tolerance and step of the supply bench
option reltol=1e-4 bypass=1
run

* time eight periods from the seventh rising edge, as the supply bench does
meas tran first when v(osc)=0.8 rise=7
meas tran last when v(osc)=0.8 rise=15
let f_mhz = 8/(last-first)/1e6
print f_mhz
.endc
.end

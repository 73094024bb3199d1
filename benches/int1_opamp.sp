* int1 opamp unity-gain bandwidth, int1 alone with its next stage as the load

* supplies and bench bias
vdd vdd 0 {vdd}
vvcm vcm 0 {vdd/2}
iib vdd ib 12.5u

* sensor, 500 Ohm per side at vdd/2 - 50 mV
vsc sc 0 {vdd/2-0.05}
vsp sp sc dc 0 ac 0.5
vsn sn sc dc 0 ac 0.5 180
rsp sp inp 500
rsn sn inn 500

* code 14, reset released
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
vlf lf_reset 0 0

xint1 vdd 0 inp inn vg1p vg1n x1p x1n vcm ib c0 c1 c2 c3 c4 lf_reset int1

* next stage: int2's input resistor R2, three R_u in series a side
xr2p1 x1p r2p1 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p2 r2p1 r2p2 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2p3 r2p2 vg2p 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n1 x1n r2n1 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n2 r2n1 r2n2 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1
xr2n3 r2n2 vg2n 0 sky130_fd_pr__res_high_po W=1.41 L=42.2 mult=1 m=1

* Hold int2's virtual grounds with a large capacitor rather than a source,
* because int2 draws no DC current through R2 and its virtual ground follows
* the common mode of x1.
cg2p vg2p 0 1
cg2n vg2n 0 1

* dac output capacitance on each virtual ground of int1
* 30 fF at ss_cold, from the dac's schematic netlist with its bias cell: the
* 20 fF wire estimate on o1p and o1n plus the drains of the two I1 switches,
* with the output at 0.76 V and the bit at 0 (25 fF with the bit at 1).
cdacp vg1p 0 30f
cdacn vg1n 0 30f

* DC servo on the differential output
* The servo integrates the differential output and returns equal and opposite
* currents into the virtual grounds, so the common mode stays free. Its unity
* gain lies far below 1 Hz, so it is open at every measured frequency.
gi1 0 sv1 x1p x1n 1u
cs1 sv1 0 1k
rs1 sv1 0 1e15
gs1p vg1p 0 sv1 0 1u
gs1n 0 vg1n sv1 0 1u

.control
* With no dac current, the virtual grounds sit at the sensor common mode. A
* figure is printed only within 5 mV of it, so a servo that moves the common
* mode is caught.
echo "int1 opamp: operating point"
op
let vout_dm = v(x1p)-v(x1n)
let vg_cm = (v(vg1p)+v(vg1n))/2
let vg_error = vg_cm-v(sc)
print vout_dm vg_cm v(x1p) v(x1n) v(vcm) i(vdd)
set op_valid = 0
if abs(vout_dm) < 0.05 and abs(vg_error) < 0.005
  set op_valid = 1
end

echo "int1 opamp: ac sweep"
ac dec 20 1 1g
let gain = (v(x1p)-v(x1n))/(v(vg1p)-v(vg1n))
let gain_mag = db(gain)
meas ac gain_low find gain_mag at=100
* Take the unity-gain bandwidth from the gain at 10 MHz on the -20 dB/decade slope
* Above about 100 MHz the bank couples vg straight to the output, so |v(out)/v(vg)|
* levels off near 0 dB and its crossing would read several times too high.
meas ac gain_10meg find gain_mag at=10meg
let ugb_mhz = 10*10^(gain_10meg/20)

if $op_valid = 1
  echo "gain_db = $&gain_low"
  echo "ugb_mhz = $&ugb_mhz"
else
  echo "int1 opamp: operating point out of range, no figures printed"
end
.endc
.end

* int1 differential supply rejection at 100 kHz

* supplies and references, ripple on vdd only
vdd vdd 0 dc {vdd} ac 0
vref vref 0 0.5
vrst rst_n 0 {vdd}
vosc osc_en 0 0
xbias vdd 0 vref rst_n osc_en vcm ib1 ib2 ib_osc ib_relax vbp vbpc vbn vbnc bias

* sensor, 500 Ohm per side, common mode on a clean source
vsc sc 0 {vdd/2-0.05}
vsp sp sc dc 0 ac 0
vsn sn sc dc 0 ac 0
rsp sp inp 500
rsn sn inn 500

* code 14, reset released
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
vlf lf_reset 0 0

* first integrator with its dac and next stage
xint1 vdd 0 inp inn vg1p vg1n x1p x1n vcm ib1 c0 c1 c2 c3 c4 lf_reset int1
xint2 vdd 0 x1p x1n vg2p vg2n x2p x2n vcm ib2 c0 c1 c2 c3 c4 lf_reset int2
vq q 0 0
vclk clk 0 0
xdac vdd 0 q clk vbp vbpc vbn vbnc dac1p dac1n vg2p vg2n bs dac
* Probe the dac's first-stage currents, whose common-mode part sets the virtual-ground level
vdac1p dac1p vg1p 0
vdac1n dac1n vg1n 0
cbs bs 0 100f
xcmp vdd 0 x2p x2n clk clkb qc vdd comparator

* DC servo on each differential output
* The servo integrates the differential output and returns equal and opposite
* currents into the virtual grounds, so the common mode stays free. Its unity
* gain lies far below 1 Hz, so it is open at every measured frequency.
gi1 0 sv1 x1p x1n 1u
cs1 sv1 0 1k
rs1 sv1 0 1e15
gs1p vg1p 0 sv1 0 1u
gs1n 0 vg1n sv1 0 1u
gi2 0 sv2 x2p x2n 1u
cs2 sv2 0 1k
rs2 sv2 0 1e15
gs2p vg2p 0 sv2 0 1u
gs2n 0 vg2n sv2 0 1u

.control
set op_valid = 1
let supply_gain_sum = 0
let vdd_level = 0

* check the operating point in one dac state
* The virtual grounds sit at the sensor common mode plus the dac's common-mode
* current through R_in and the source (20.5 kOhm nominal). A figure is printed
* only within 5 mV of that level, so a servo that moves the common mode is caught.
echo "psrr: operating point, q = 0"
op
let vdd_level = v(vdd)
let x1_dm = v(x1p)-v(x1n)
let vg_error = (v(vg1p)+v(vg1n))/2-v(sc)-(i(vdac1p)+i(vdac1n))/2*20.5k
print x1_dm vg_error
if abs(x1_dm) > 0.05 or abs(vg_error) > 0.005
  set op_valid = 0
end

* measure the signal gain
echo "psrr: signal gain, q = 0"
alter @vsp[acmag] = 0.5
alter @vsn[acmag] = 0.5
alter @vsn[acphase] = 180
ac lin 1 100k 100k
let signal_gain = mag((v(x1p)-v(x1n))/(v(inp)-v(inn)))
print signal_gain
alter @vsp[acmag] = 0
alter @vsn[acmag] = 0

* measure the supply gain
echo "psrr: supply gain, q = 0"
alter @vdd[acmag] = 1
ac lin 1 100k 100k
let supply_gain_low = v(x1p)-v(x1n)
print mag(supply_gain_low)
alter @vdd[acmag] = 0

* repeat the supply gain with the dac bit set
echo "psrr: operating point, q = 1"
alter @vq[dc] = $&op1.vdd_level
op
let x1_dm = v(x1p)-v(x1n)
let vg_error = (v(vg1p)+v(vg1n))/2-v(sc)-(i(vdac1p)+i(vdac1n))/2*20.5k
print x1_dm vg_error
if abs(x1_dm) > 0.05 or abs(vg_error) > 0.005
  set op_valid = 0
end
echo "psrr: supply gain, q = 1"
alter @vdd[acmag] = 1
ac lin 1 100k 100k
let supply_gain_high = v(x1p)-v(x1n)
print mag(supply_gain_high)

* average the two states
* Average the complex gains, because the dac's share of the ripple changes
* sign with the bit and cancels over a bitstream of half density.
let supply_gain = mag((ac2.supply_gain_low+supply_gain_high)/2)
let psrr = 20*log10(ac1.signal_gain/supply_gain)
if $op_valid = 1
  echo "psrr_db = $&psrr"
else
  echo "psrr: operating point out of range, no figure printed"
end
.endc
.end

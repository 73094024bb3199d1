* int1 opamp gain and unity-gain bandwidth in situ

* supplies and references
vdd vdd 0 {vdd}
vref vref 0 0.5
vrst rst_n 0 {vdd}
vosc osc_en 0 0
xbias vdd 0 vref rst_n osc_en vcm ib1 ib2 ib_osc ib_relax vbp vbpc vbn vbnc bias

* sensor, 500 Ohm per side at vdd/2 - 50 mV
vsc sc 0 {vdd/2-0.05}
vsp sp sc dc 0 ac 0.5
vsn sn sc dc 0 ac 0.5 180
rsp sp inp 500
rsn sn inn 500

* bank code, set by the control block, reset released
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vlf lf_reset 0 0

* first integrator and its next stage
xint1 vdd 0 inp inn vg1p vg1n x1p x1n vcm ib1 c0 c1 c2 c3 c4 lf_reset int1
xint2 vdd 0 x1p x1n vg2p vg2n x2p x2n vcm ib2 c0 c1 c2 c3 c4 lf_reset int2

* dac held at q = 0 with the clock low, comparator as the load of int2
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
let supply = @vdd[dc]

foreach code 0 31
  echo "opamp: code $code, operating point"

  * set the bank code
  foreach bit 0 1 2 3 4
    let level = supply*(floor($code/2^$bit)-2*floor($code/2^($bit+1)))
    alter vc{$bit} dc = level
  end

  * The virtual grounds sit at the sensor common mode plus the dac's common-mode
  * current through R_in and the source (20.5 kOhm nominal). A figure is printed
  * only within 5 mV of that level, so a servo that moves the common mode is caught.
  op
  let vout_dm = v(x1p)-v(x1n)
  let vg_cm = (v(vg1p)+v(vg1n))/2
  let vs_cm = v(sc)
  let vg_error = vg_cm-vs_cm-(i(vdac1p)+i(vdac1n))/2*20.5k
  print vout_dm vg_cm vs_cm v(x1p) v(x1n) v(vcm) i(vdd) v(c0) v(c4)
  set op_valid = 0
  if abs(vout_dm) < 0.05 and abs(vg_error) < 0.005
    set op_valid = 1
  end

  echo "opamp: code $code, ac sweep"
  ac dec 10 10 1g
  let gain = (v(x1p)-v(x1n))/(v(vg1p)-v(vg1n))
  let gain_mag = db(gain)
  meas ac gain_low find gain_mag at=100
  * Take the unity-gain bandwidth from the gain at 10 MHz on the -20 dB/decade slope
  * Above about 100 MHz the bank couples vg straight to the output, so |v(out)/v(vg)|
  * levels off near 0 dB and its crossing would read several times too high.
  meas ac gain_10meg find gain_mag at=10meg
  let ugb_mhz = 10*10^(gain_10meg/20)
  meas ac crossing when gain_mag=0 cross=1
  let crossing_mhz = crossing/1e6
  echo "opamp: code $code, |v(out)/v(vg)| crosses 0 dB at $&crossing_mhz MHz, above the amplifier's bandwidth"

  if $op_valid = 1
    echo "gain_db = $&gain_low"
    echo "ugb_mhz = $&ugb_mhz"
    echo "opamp: gain_db and ugb_mhz above are at code $code"
  else
    echo "opamp: operating point out of range at code $code, no figures printed"
  end
end
.endc
.end

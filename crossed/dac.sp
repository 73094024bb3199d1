* feedback dac currents into held virtual grounds

* supplies and references
vdd vdd 0 {vdd}
vref vref 0 0.5
vrst rst_n 0 {vdd}
vosc osc_en 0 0
xbias vdd 0 vref rst_n osc_en vcm ib1 ib2 ib_osc ib_relax vbp vbpc vbn vbnc bias
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* bit through 50 Ohm, set at 100 ns, with the latch held transparent
vbit bit 0 pwl(0 0 100n 0 100.2n {vdd})
rbit bit q 50
vclk clk 0 0

* virtual grounds held at the low end of the sensor common mode
vo1p o1p 0 {vdd/2-0.05}
vo1n o1n 0 {vdd/2-0.05}
vo2p o2p 0 {vdd/2-0.05}
vo2n o2n 0 {vdd/2-0.05}
xdac vdd 0 q clk vbp vbpc vbn vbnc o1p o1n o2p o2n bs dac
cbs bs 0 100f

* mid-supply for the control section
.csparam half = {vdd/2}

.control
save v(vdd) i(vo1p) i(vo1n) i(vo2p) i(vo2n)

* read both states at each end of the sensor common mode
foreach level -0.05 0.05
  let held = half+$level
  alter vo1p dc = $&held
  alter vo1n dc = $&held
  alter vo2p dc = $&held
  alter vo2n dc = $&held
  echo "dac: transient with the virtual grounds $level V from mid-supply"
  tran 0.1n 200n
  meas tran i1p0 avg i(vo1p) from=80n to=95n
  meas tran i1n0 avg i(vo1n) from=80n to=95n
  meas tran i1p1 avg i(vo1p) from=180n to=195n
  meas tran i1n1 avg i(vo1n) from=180n to=195n
  meas tran i2p0 avg i(vo2p) from=80n to=95n
  meas tran i2n0 avg i(vo2n) from=80n to=95n
  meas tran i2p1 avg i(vo2p) from=180n to=195n
  meas tran i2n1 avg i(vo2n) from=180n to=195n
end

* turn each reading to the sign of a working cell
* A bit of 1 sinks current from the p outputs and sources it into the n outputs,
* and a source current into a node reads negative.
let i1 = vector(8)
let i2 = vector(8)
let i1[0] = tran1.i1p0
let i1[1] = -tran1.i1n0
let i1[2] = -tran1.i1p1
let i1[3] = tran1.i1n1
let i1[4] = tran2.i1p0
let i1[5] = -tran2.i1n0
let i1[6] = -tran2.i1p1
let i1[7] = tran2.i1n1
let i2[0] = tran1.i2p0
let i2[1] = -tran1.i2n0
let i2[2] = -tran1.i2p1
let i2[3] = tran1.i2n1
let i2[4] = tran2.i2p0
let i2[5] = -tran2.i2n0
let i2[6] = -tran2.i2p1
let i2[7] = tran2.i2n1
let i1_readings = i1*1e6
let i2_readings = i2*1e6
echo "dac: readings in uA, p and n at bit 0, then at bit 1, low then high common mode"
echo "dac: i1 $&i1_readings"
echo "dac: i2 $&i2_readings"

* summarize each cell
let i1_ua = mean(i1)*1e6
let i2_ua = mean(i2)*1e6
let i1_spread_pct = (vecmax(i1)-vecmin(i1))/mean(i1)*100
let i2_spread_pct = (vecmax(i2)-vecmin(i2))/mean(i2)*100
let ratio_error_pct = (mean(i2)/mean(i1)/(4/11)-1)*100
echo "i1_ua = $&i1_ua"
echo "i2_ua = $&i2_ua"
echo "i1_spread_pct = $&i1_spread_pct"
echo "i2_spread_pct = $&i2_spread_pct"
echo "ratio_error_pct = $&ratio_error_pct"
.endc
.end

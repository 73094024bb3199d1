* quantizer decision on 1 mV

* supplies and references
vdd vdd 0 {vdd}
vref vref 0 0.5
vrst rst_n 0 {vdd}
vosc osc_en 0 0
xbias vdd 0 vref rst_n osc_en vcm ib1 ib2 ib_osc ib_relax vbp vbpc vbn vbnc bias
xd1 ib1 ib1 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xd2 ib2 ib2 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* clock through 50 Ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 10n 200p 200p 15.425n 31.25n)
rclock clock_source clk 50

* int2 outputs, 1 mV apart with the sign turned at every falling clock edge
* The common mode sits 40 mV below mid-supply, where the ota holds its outputs.
vin_p in_p 0 pulse({vdd/2-0.04+0.5m} {vdd/2-0.04-0.5m} 26n 1n 1n 30.25n 62.5n)
vin_n in_n 0 pulse({vdd/2-0.04-0.5m} {vdd/2-0.04+0.5m} 26n 1n 1n 30.25n 62.5n)
rin_p in_p inp 100
rin_n in_n inn 100
xcomparator vdd 0 inp inn clk clkb q vdd comparator

* dac as the load of q and clkb, its outputs on held virtual grounds
vvg1 vg1 0 {vdd/2-0.05}
vvg2 vg2 0 {vdd/2-0.04}
xdac vdd 0 q clkb vbp vbpc vbn vbnc vg1 vg1 vg2 vg2 bs dac
cbs bs 0 100f

.control
save v(vdd) v(clk) v(q) v(inp) v(inn)
echo "comparator: transient over eight clock cycles"
tran 5p 260n 0 50p
let vhalf = v(vdd)[0]/2
let input = v(inp)-v(inn)

* judge every decision after the first
* The input changes sign every cycle, so q must turn at every rising edge. A
* decision is timed only when q ends the cycle right, because a failed measure
* keeps its old value.
let decision_ns = 0
let errors = 0
let cycle = 2
while cycle <= 8
  meas tran edge when v(clk)=$&vhalf rise=$&cycle
  let settled = edge+15n
  meas tran sign find input at=$&edge
  meas tran level find v(q) at=$&settled
  if (sign > 0 and level > vhalf) or (sign < 0 and level < vhalf)
    meas tran turn when v(q)=$&vhalf cross=1 td=$&edge
    let delay_ns = (turn-edge)*1e9
    if delay_ns > decision_ns
      let decision_ns = delay_ns
    end
  else
    let errors = errors+1
    echo "comparator: wrong decision in cycle $&cycle"
  end
  let cycle = cycle+1
end
echo "decision_ns = $&decision_ns"
echo "errors = $&errors"
.endc
.end

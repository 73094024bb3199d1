* integrator reset through a supply dip

* supply with a dip to 0.3 V in the middle of the search
vdd vdd 0 pwl 0 0 1u {vdd} 6u {vdd} 6.1u 0.3 7.1u 0.3 7.2u {vdd}
vref vref 0 0.5

* logic levels from the supply, as the controller's buffers give them
vrst rst_n 0 pwl 0 0 3u 0 3.01u {vdd} 6u {vdd} 6.1u 0.3 7.1u 0.3 7.2u {vdd}
vlf lf_reset 0 pwl 0 0 3.1u 0 3.11u {vdd} 6u {vdd} 6.1u 0.3 7.1u 0.3 7.2u {vdd}
vhigh high 0 pwl 0 0 1u {vdd} 6u {vdd} 6.1u 0.3 7.1u 0.3 7.2u {vdd}
vosc osc_en 0 0
xbias vdd 0 vref rst_n osc_en vcm ib1 ib2 ib_osc ib_relax vbp vbpc vbn vbnc bias

* sensor at a quarter of full scale, 500 Ohm a side
vsp sp 0 {vdd/2+0.0625}
vsn sn 0 {vdd/2-0.0625}
rsp sp inp 500
rsn sn inn 500

* clock through 50 Ohm with 200 ps edges
vclock clock_source 0 pulse(0 {vdd} 0 200p 200p 15.425n 31.25n)
rclock clock_source clk 50

* loop at code 14, reset closed and quantizer stopped as during the search
xint1 vdd 0 inp inn vg1p vg1n x1p x1n vcm ib1 0 high high high 0 lf_reset int1
xint2 vdd 0 x1p x1n vg2p vg2n x2p x2n vcm ib2 0 high high high 0 lf_reset int2
xcmp vdd 0 x2p x2n clk clkb q 0 comparator
xdac vdd 0 q clkb vbp vbpc vbn vbnc vg1p vg1n vg2p vg2n bs dac
cbs bs 0 100f

.control
set num_threads=1
save v(x1p) v(x1n) v(x2p) v(x2n) v(vg1p) v(vg1n) v(vcm)
echo "dip: transient with the supply dip"

* run at the loop decks' options and largest step
* The quantizer is stopped, as the controller holds it during the search, and the DAC latch holds
* its bit. With the quantizer still deciding on every edge, these settings gave no decision against
* x2 beyond 3 mV and recovery_us within 0.1 ns of a reference run at reltol 1e-5 with a 0.25 ns step.
option klu abstol=1e-10 vntol=1e-5 chgtol=1e-13 reltol=1e-4 bypass=0
tran 0.1n 10u 0 3n

* take the common modes before the dip as the reference
let x1_cm = (v(x1p)+v(x1n))/2
let x2_cm = (v(x2p)+v(x2n))/2
let vg1_cm = (v(vg1p)+v(vg1n))/2
meas tran x1_ref avg x1_cm from=5u to=5.9u
meas tran x2_ref avg x2_cm from=5u to=5.9u
meas tran x1_end avg x1_cm from=9u to=9.9u
meas tran x2_end avg x2_cm from=9u to=9.9u
meas tran vg1_end avg vg1_cm from=9u to=9.9u
print x1_ref x2_ref x1_end x2_end vg1_end

* find the last time after the dip that a common mode lay 50 mV off
let worst = (abs(x1_cm-x1_ref)+abs(x2_cm-x2_ref)+abs(abs(x1_cm-x1_ref)-abs(x2_cm-x2_ref)))/2
meas tran settled when worst=0.05 cross=LAST
meas tran worst_end max worst from=9u to=9.9u

* Print no figure for integrators still away from their common mode, because a latched pair
* crosses 50 mV only on its way down
if worst_end < 0.05
  let recovery_us = (settled-7.2u)*1e6
  echo "dip: integrators back within 50 mV of their common mode, in us after the supply returns"
  print recovery_us
else
  echo "dip: integrators still $&worst_end V away from their common mode before the reset opens"
end
.endc
.end

* relax window width and int1 replica tracking

* supplies, reference and the shared bias cell
vdd vdd 0 {vdd}
vref vref 0 0.5
vrst rst_n 0 {vdd}
vosc osc_en 0 {vdd}
xbias vdd 0 vref rst_n osc_en vcm ib_loop ib_load ib_copy ib_relax vbp vbpc vbn vbnc bias

* code 14
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0

* Step both integrators from one source, up and then down, so that the opamp
* offset adds to both slopes alike and drops out of their difference.
vstep_p step_p 0 pwl(0 {vdd/2} 100n {vdd/2} 100.2n {vdd/2+0.1} 250n {vdd/2+0.1} 250.4n {vdd/2-0.1}
+ 550n {vdd/2-0.1} 550.2n {vdd/2+0.1} 700n {vdd/2+0.1} 700.2n {vdd/2})
vstep_n step_n 0 pwl(0 {vdd/2} 100n {vdd/2} 100.2n {vdd/2-0.1} 250n {vdd/2-0.1} 250.4n {vdd/2+0.1}
+ 550n {vdd/2+0.1} 550.2n {vdd/2-0.1} 700n {vdd/2-0.1} 700.2n {vdd/2})

* loop integrator, loaded by the input resistors of int2 into its virtual ground
rloop_p step_p loop_inp 500
rloop_n step_n loop_inn 500
xloop vdd 0 loop_inp loop_inn loop_vgp loop_vgn loop_outp loop_outn vcm ib_loop c0 c1 c2 c3 c4 0 int1
xloop_rp1 loop_outp loop_rp1 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xloop_rp2 loop_rp1 loop_rp2 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xloop_rp3 loop_rp2 loop_virtual 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xloop_rn1 loop_outn loop_rn1 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xloop_rn2 loop_rn1 loop_rn2 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xloop_rn3 loop_rn2 loop_virtual 0 sky130_fd_pr__res_high_po w=1.41 l=42.2

* oscillator copy of int1, wired as in the oscillator, loaded by a disabled relax
rcopy_p step_p copy_inp 500
rcopy_n step_n copy_inn 500
xcopy vdd 0 copy_inp copy_inn copy_vgp copy_vgn copy_outp copy_outn vcm ib_copy c0 c1 c2 c3 c4 0 int1
xcopy_load vdd 0 0 ib_load copy_outp copy_outn load_drvp load_drvn load_osc relax

* relax under test, its drive into the input resistors of an integrator
* The ramp rides on the sensed output common mode of the oscillator copy, which
* is what relax sees in the product. It starts above the upper trip, where the
* only operating point has the state high, and crosses a band of 12% of V_th
* each side of either threshold at 40 uV/ns.
.param threshold = {(3+1/6)/(8+1/2+3+1/6)*vdd}
.param start = {1.2*threshold}
.param near = {0.88*threshold}
.param far = {1.12*threshold}
vramp_p ramp_p xcopy.x1.cms pwl(0 {start/2} 1u {start/2} 1.5u {-near/2} 4.5u {-far/2} 5u {near/2} 8u {far/2})
vramp_n xcopy.x1.cms ramp_n pwl(0 {start/2} 1u {start/2} 1.5u {-near/2} 4.5u {-far/2} 5u {near/2} 8u {far/2})
rrelax_p ramp_p relax_outp 500
rrelax_n ramp_n relax_outn 500
xrelax vdd 0 osc_en ib_relax relax_outp relax_outn relax_drvp relax_drvn relax_osc relax
vvirtual virtual 0 {vdd/2}
xdrive_p1 relax_drvp drive_p1 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdrive_p2 drive_p1 virtual 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdrive_n1 relax_drvn drive_n1 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
xdrive_n2 drive_n1 virtual 0 sky130_fd_pr__res_high_po w=1.41 l=42.2
crelax_osc relax_osc 0 10f

* DC servo on each integrator's differential output
* Without it the opamp offset walks an integrator into a rail during the slow
* ramp, which moves the common mode that relax sees. Its unity gain lies far
* below 1 Hz, so it only holds the operating point and leaves the common mode free.
gservo_loop 0 servo_loop loop_outp loop_outn 1u
cservo_loop servo_loop 0 1k
rservo_loop servo_loop 0 1e15
gservo_loop_p loop_vgp 0 servo_loop 0 1u
gservo_loop_n 0 loop_vgn servo_loop 0 1u
gservo_copy 0 servo_copy copy_outp copy_outn 1u
cservo_copy servo_copy 0 1k
rservo_copy servo_copy 0 1e15
gservo_copy_p copy_vgp 0 servo_copy 0 1u
gservo_copy_n 0 copy_vgn servo_copy 0 1u

.control
save v(vdd) v(step_p) v(step_n) v(loop_outp) v(loop_outn) v(copy_outp) v(copy_outn) v(ramp_p) v(ramp_n) v(xrelax.st) v(xcopy.x1.cms)
echo "tracking: transient"

* Limit the step to 1 ns, because at the upper trip the state node first leaves its rail with a
* spike of about a nanosecond. A 20 ns step missed the spike and read that trip up to 26 ns off,
* which moved window_error_pct by up to 0.07 points against a reference run at reltol 1e-5 with a
* 0.25 ns step. At 1 ns it stayed within 0.022 points.
tran 1n 8.05u 0 1n
let vlow = 0.1*v(vdd)[0]
let vhigh = 0.9*v(vdd)[0]

* take each slope from two points of one phase, after the first 20 ns
let loop_out = v(loop_outp)-v(loop_outn)
let copy_out = v(copy_outp)-v(copy_outn)
meas tran loop_up1 find loop_out at=120n
meas tran loop_up2 find loop_out at=245n
meas tran loop_dn1 find loop_out at=270n
meas tran loop_dn2 find loop_out at=545n
meas tran copy_up1 find copy_out at=120n
meas tran copy_up2 find copy_out at=245n
meas tran copy_dn1 find copy_out at=270n
meas tran copy_dn2 find copy_out at=545n
let loop_slope = (loop_up2-loop_up1)/125n-(loop_dn2-loop_dn1)/275n
let copy_slope = (copy_up2-copy_up1)/125n-(copy_dn2-copy_dn1)/275n

* form each time constant from the drive change of 0.4 V
let loop_tau_ns = 0.4/loop_slope*1e9
let copy_tau_ns = 0.4/copy_slope*1e9
echo "tracking: time constants in ns, loop integrator and oscillator copy"
print loop_tau_ns copy_tau_ns
let replica_error_pct = (copy_tau_ns/loop_tau_ns-1)*100

* read the ramp where the state node first leaves its rail
* Past that point the drive switches are half on and the state can rest near
* mid-supply for a microsecond, so the later crossings depend on the time step.
meas tran trip_down when v(xrelax.st)=$&vhigh fall=1 td=1.4u
meas tran trip_up when v(xrelax.st)=$&vlow rise=1 td=4.9u
let ramp = v(ramp_p)-v(ramp_n)
meas tran copy_cm find v(xcopy.x1.cms) at=1u
meas tran window_low find ramp at=$&trip_down
meas tran window_high find ramp at=$&trip_up
let window = window_high-window_low
let window_nominal = 2*(3+1/6)/(8+1/2+3+1/6)*v(vdd)[0]
echo "tracking: trips in V and window against its nominal"
print copy_cm window_low window_high window window_nominal
let window_error_pct = (window/window_nominal-1)*100

* A trip outside its slow band was read on a fast edge, so it gives no figure
let band_low = 0.44*window_nominal
let band_high = 0.56*window_nominal
let in_band = 1
if abs(window_low) < band_low or abs(window_low) > band_high
  let in_band = 0
end
if abs(window_high) < band_low or abs(window_high) > band_high
  let in_band = 0
end
echo "replica_error_pct = $&replica_error_pct"
if in_band = 1
  echo "window_error_pct = $&window_error_pct"
else
  echo "tracking: a trip lies outside its slow band, no window figure"
end
.endc
.end

* oscillator supply sensitivity
.include ../cir/oscillator.spice

* supply of the run, set to vdd_min, vdd and vdd_max in turn
.param supply = {vdd_min}
.csparam supply_low = {vdd_min}
.csparam supply_nominal = {vdd}
.csparam supply_high = {vdd_max}
vsupply vdd 0 {supply}
vref vref 0 0.5

* reset release at 0.2 us and oscillator enable at 1 us
* Hold the oscillator off through the operating point, because with it running the solver finds
* no operating point at 1.8 V and falls back to a transient one. Enable it only once the bias
* and the integrator copy have settled, so that the timed periods do not depend on how the
* copy's common mode starts.
vreset rst 0 pwl 0 0 0.2u 0 0.2002u {supply}
venable en 0 pwl 0 0 1u 0 1.0002u {supply}

* bias cell of the oscillator's own, its oscillator currents routed to the pins from the start
xbias vdd 0 vref rst vdd vcm iota_a iota_b iosc irelax vbp vbpc vbn vbnc bias

* unused opamp currents into diode loads
xdiode_a iota_a iota_a 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0
xdiode_b iota_b iota_b 0 0 sky130_fd_pr__nfet_01v8 L=0.5 W=20 nf=4 ad=1.45 as=1.74 pd=12.9 ps=15.48 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0

* oscillator enabled at the nominal code 14
xosc vdd 0 en iosc irelax vcm 0 vdd vdd vdd 0 osc oscillator

* synchronizer input load
cload osc 0 10f

.control
set frequencies = ( )
set names = ( low nominal high )
set levels = ( $&supply_low $&supply_nominal $&supply_high )
set previous = 0

* Run one oscillator at a time, because three free-running oscillators in one matrix make every
* time point pay for all three. Where two supplies are equal (vdd is vdd_min at ss_cold and vdd_max
* at ff_hot) the second run would repeat the first exactly, so its frequency is taken over.
foreach index 1 2 3
  set name = $names[$index]
  set level = $levels[$index]
  if $level = $previous
    set frequencies = ( $frequencies $frequency )
  else
    alterparam supply = $level
    reset

    * Give the saves and options after each reset, which drops those given before it
    * At reltol 1e-4 and a 1 ns step without device bypass every frequency came within 0.01% of a
    * reference run at reltol 1e-5 and a 0.25 ns step. Device bypass put shift_pct 0.023 points
    * high at ss_cold.
    save v(osc)
    option reltol=1e-4 bypass=0
    echo "supply: transient of the oscillator at $level V"
    tran 0.5n 10u 0 1n

    * time eight periods from the first rising edge after 3.5 us
    * The eight-period frequency is steady within a few ppm from the second edge, 1.8 us into the
    * run, and the ninth edge after 3.5 us comes at 9.0 us at ss_cold.
    meas tran first_$name when v(osc)=0.8 rise=1 td=3.5u
    meas tran last_$name when v(osc)=0.8 rise=9 td=3.5u
    let eight_periods = 8/(last_$name - first_$name )
    set frequency = "$&eight_periods"
    set frequencies = ( $frequencies $frequency )
  end
  set previous = $level
end

let f1 = $frequencies[1]
let f2 = $frequencies[2]
let f3 = $frequencies[3]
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

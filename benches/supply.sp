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

* bank code, set by the control section before each run and changed while it runs
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
xosc vdd 0 en iosc irelax vcm c0 c1 c2 c3 c4 osc oscillator

* synchronizer input load
cload osc 0 10f

.control
* Each supply gets one run. The oscillator starts on the nominal code 14 and, once eight of its
* periods are timed, moves to the code that the calibration settles on at this corner, where
* eight more periods are timed after the period of the change is skipped, as the controller
* skips it. Moving the code within the run spares a second start of the bias and the oscillator.
set names = ( low nominal high )
set levels = ( $&supply_low $&supply_nominal $&supply_high )
set nominal_level = $&supply_nominal

* Run the nominal supply first, because it finds the calibrated code for the other two
foreach index 2 1 3
  set name = $names[$index]
  set level = $levels[$index]
  set repeat = 0
  if $index <> 2
    if $level = $nominal_level
      set repeat = 1
    end
  end
  if $repeat = 1
    * vdd is vdd_min at ss_cold and vdd_max at ff_hot, and a run there would repeat the nominal one
    set period_14_$name = $period_14_nominal
    set period_cal_$name = $period_cal_nominal
  else
    alterparam supply = $level
    reset

    * Give the saves and options after each reset, which drops those given before it
    * At reltol 1e-4 and a 1 ns step without device bypass every frequency came within 0.01% of a
    * reference run at reltol 1e-5 and a 0.25 ns step. Device bypass put shift_pct 0.023 points
    * high at ss_cold, and a 2 ns step put the frequency 0.17% high at ff_hot.
    save v(osc)
    option reltol=1e-4 bypass=0
    delete all

    * start on code 14
    let level_now = $level
    let code = 14
    let rest = code
    foreach bit vc0 vc1 vc2 vc3 vc4
      let bit_level = (rest - 2*floor(rest/2))*level_now
      let rest = floor(rest/2)
      alter $bit dc = $&bit_level
    end

    * Time eight periods from the first rising edge after 2.5 us. The oscillator's first edge comes
    * about 0.4 us after its enable, and from the second period on each period holds within 0.01%.
    * At the nominal supply the run first stops after two periods to learn how long eight take.
    * Away from it the period at code 14 is known within 2%. ngspice reports the first stop of
    * each run as "Too many iterations without convergence". The run goes on, and its frequencies
    * came within 0.01% of runs without a stop.
    echo "supply: oscillator at $level V, code 14"
    if $index = 2
      stop when time = 4.2u
      tran 0.5n 60u 0 1n
      meas tran edge_first when v(osc)=0.8 rise=1 td=2.5u
      meas tran edge_second when v(osc)=0.8 rise=2 td=2.5u
      let switch_time = edge_first + 8.1*(edge_second - edge_first)
      stop when time = $&switch_time
      resume
    else
      let switch_time = 2.5u + 9*$period_14_nominal*1.04
      set switch_at = "$&switch_time"
      stop when time = $switch_at
      tran 0.5n 60u 0 1n
      let switch_time = $switch_at
    end
    meas tran first_14 when v(osc)=0.8 rise=1 td=2.5u
    meas tran last_14 when v(osc)=0.8 rise=9 td=2.5u
    let period_14 = (last_14 - first_14)/8
    set period_14_$name = "$&period_14"

    * At the nominal supply, estimate the calibrated code from code 14, taking 40 ns of each
    * period as not scaling with the bank, and then check it on the line through both codes.
    * At the other supplies, take the code found at the nominal one.
    if $index = 2
      let code = floor(45*(500n - 40n)/(period_14 - 40n) - 31 + 0.5)
      if code < 0
        let code = 0
      end
      if code > 31
        let code = 31
      end
      if code = 14
        if period_14 > 500n
          let code = 13
        else
          let code = 15
        end
      end
    else
      let code = $cal_code
    end

    * move to that code and time it
    let trials = 0
    let settled = 0
    let segment_start = switch_time
    while settled = 0
      let rest = code
      foreach bit vc0 vc1 vc2 vc3 vc4
        let bit_level = (rest - 2*floor(rest/2))*level_now
        let rest = floor(rest/2)
        alter $bit dc = $&bit_level
      end
      * Count from the edge that ends the period of the change, as the controller does. The period
      * at an estimated code lies within 10% of 500 ns at the nominal supply, and the period at the
      * calibrated code within 2% of that at the others.
      if $index = 2
        let segment_end = segment_start + 9*500n*1.1
      else
        let segment_end = segment_start + 9*$period_cal_nominal*1.04
      end
      echo "supply: oscillator at $level V, code $&code"
      stop when time = $&segment_end
      resume
      meas tran edge_first when v(osc)=0.8 rise=1 td=$&segment_start
      meas tran edge_last when v(osc)=0.8 rise=9 td=$&segment_start
      let period_code = (edge_last - edge_first)/8
      let trials = trials + 1
      let settled = 1
      if $index = 2
        * the code whose period lies nearest 500 ns on the line through code 14 and this code
        let nearest = floor(code + (500n - period_code)*(code - 14)/(period_code - period_14) + 0.5)
        if nearest < 0
          let nearest = 0
        end
        if nearest > 31
          let nearest = 31
        end
        if trials = 1
          if nearest <> code
            let settled = 0
            let tried_code = code
            let tried_period = period_code
            let code = nearest
            let segment_start = segment_end
          end
        end
      end
    end

    * of two codes timed at the nominal supply keep the one nearer 500 ns
    if trials = 2
      if abs(tried_period - 500n) < abs(period_code - 500n)
        let code = tried_code
        let period_code = tried_period
        echo "supply: code $&code lies nearer 500 ns"
      end
    end
    if $index = 2
      set cal_code = "$&code"
    end
    set period_cal_$name = "$&period_code"
  end
end

* frequencies at vdd_min, vdd and vdd_max, and their spread over the one at vdd
let f_low_mhz = 1/$period_14_low/1e6
let f_nom_mhz = 1/$period_14_nominal/1e6
let f_high_mhz = 1/$period_14_high/1e6
let f_cal_low_mhz = 1/$period_cal_low/1e6
let f_cal_nom_mhz = 1/$period_cal_nominal/1e6
let f_cal_high_mhz = 1/$period_cal_high/1e6
let cal_code = $cal_code
echo "supply: code 14 at vdd_min, vdd and vdd_max"
echo "f_low_mhz = $&f_low_mhz"
echo "f_nom_mhz = $&f_nom_mhz"
echo "f_high_mhz = $&f_high_mhz"
echo "supply: calibrated code at vdd_min, vdd and vdd_max"
echo "cal_code = $&cal_code"
echo "f_cal_low_mhz = $&f_cal_low_mhz"
echo "f_cal_nom_mhz = $&f_cal_nom_mhz"
echo "f_cal_high_mhz = $&f_cal_high_mhz"

* the spread at each code, and the worse of the two as the figure
let f14 = vector(3)
let f14[0] = f_low_mhz
let f14[1] = f_nom_mhz
let f14[2] = f_high_mhz
let fcal = vector(3)
let fcal[0] = f_cal_low_mhz
let fcal[1] = f_cal_nom_mhz
let fcal[2] = f_cal_high_mhz
let shift_14_pct = (vecmax(f14) - vecmin(f14))/f_nom_mhz*100
let shift_cal_pct = (vecmax(fcal) - vecmin(fcal))/f_cal_nom_mhz*100
echo "shift_14_pct = $&shift_14_pct"
echo "shift_cal_pct = $&shift_cal_pct"
let shift_pct = shift_14_pct
if shift_cal_pct > shift_14_pct
  let shift_pct = shift_cal_pct
end
echo "shift_pct = $&shift_pct"
.endc
.end

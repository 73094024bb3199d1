* common-mode output buffer

* Ramp the supply over 1 us in the transient, and hold it in the other analyses
vs vdd 0 dc {vdd} pwl(0 0 1u {vdd})
vref vref 0 dc 0.5 pwl(0 0 1u 0.5)

* release the reset 10 us after the ramp
vr rst_n 0 dc {vdd} pwl(0 0 11u 0 11.002u {vdd})
vosc osc_en 0 0

* place the bias cell and the buffer as the top cell does
xbias vdd 0 vref rst_n osc_en vcm_ref ib_ota1 ib_ota2 ib_osc ib_relax vbp vbpc vbn vbnc bias
vmeas vdd vdd_buf 0
xbuf vdd_buf 0 vcm_ref sense vcm vbp vbpc vcmbuf

* Break the loop at the sense input. It is a gate, so a series source there gives the loop gain exactly.
vinj sense vcm dc 0 ac 0

* load the idle bias outputs with their receiving diodes
xl2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl3 ib_osc ib_osc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl4 ib_relax ib_relax 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* connect the sensor, 500 Ohm a side from the pin, with no differential signal
rsp vcm inp 500
rsn vcm inn 500

* hold int1 at code 14 with its reset closed and the dac bit held, as before calibration
vc0 c0 0 0
vc1 c1 0 {vdd}
vc2 c2 0 {vdd}
vc3 c3 0 {vdd}
vc4 c4 0 0
vlf lf_reset 0 {vdd}
xint1 vdd 0 inp inn vg1p vg1n x1p x1n vcm_ref ib_ota1 c0 c1 c2 c3 c4 lf_reset int1
vq q 0 0
vclk clk 0 0
xdac vdd 0 q clk vbp vbpc vbn vbnc vg1p vg1n vg2p vg2n bs dac
cbs bs 0 100f

* return the dac currents of the absent int2 to an ideal common mode
vg2 vg2 0 {vdd/2}
vg2p vg2p vg2 0
vg2n vg2n vg2 0

* draw the sensor's bias current out of the pin, stepped in the transient
isen vcm 0 dc 0 pwl(0 0 16u 0 16.01u 100u 22u 100u 22.01u -100u)

* add the load capacitance and the probe for the output resistance
cload vcm 0 0
iprobe 0 vcm dc 0 ac 0

.control
let supply = @vs[dc]
let half = supply/2

* Judge the pin at no load and at 100 uA either way
foreach load 0 100u -100u
  echo "vcm: sensor current $load out of the pin, operating point"
  alter isen dc = $load
  op
  let error_mv = (v(vcm)-half)*1000
  let ref_mv = (v(vcm_ref)-half)*1000
  let input_ua = ((v(vcm)-v(inp))/500+(v(vcm)-v(inn))/500)*1e6
  echo "error_mv = $&error_mv"
  echo "vcm: internal vcm $&ref_mv mV from vdd/2, modulator input draws $&input_ua uA"
  if $load = 0
    let current_ua = i(vmeas)*1e6
    echo "current_ua = $&current_ua"
  end

  * take the output resistance from a 1 Hz current into the pin
  alter iprobe acmag = 1
  ac lin 1 1 1
  let rout_ohm = mag(v(vcm))
  echo "rout_ohm = $&rout_ohm"
  alter iprobe acmag = 0

  * measure the loop gain at both ends of the load capacitance
  alter vinj acmag = 1
  foreach cap 0 100p
    alter cload c = $cap
    ac dec 20 10 100meg
    let loop = -v(vcm)/v(sense)
    let loop_db = db(loop)
    let loop_ph = 180/pi*cph(loop)
    meas ac unity when loop_db=0 fall=last
    meas ac unity_ph find loop_ph at=unity
    let pm_deg = 180+unity_ph
    if pm_deg > 180
      let pm_deg = pm_deg-360
    end
    let unity_mhz = unity/1e6
    echo "pm_deg = $&pm_deg"
    echo "vcm: loop at $cap crosses unity at $&unity_mhz MHz"
  end
  alter vinj acmag = 0
  alter cload c = 0
end
alter isen dc = 0

* Ramp the supply, then step the sensor current to 100 uA out of and into the pin
foreach cap 100p 0
  echo "vcm: supply ramp and load steps at $cap"
  alter cload c = $cap
  tran 50n 28u
  let pin = v(vcm)-v(vdd)/2
  meas tran ramp_end find pin at=15.9u
  meas tran source_end find pin at=21.9u
  meas tran sink_end find pin at=27.9u
  let ramp_error_mv = ramp_end*1000
  echo "error_mv = $&ramp_error_mv"

  * find the last time the pin lay more than 5 mV from the value it settles to
  let off_ramp = abs(pin-ramp_end)
  let off_source = abs(pin-source_end)
  let off_sink = abs(pin-sink_end)
  meas tran ramp_last when off_ramp=5m cross=last to=15.9u
  meas tran source_last when off_source=5m cross=last from=16u to=21.9u
  meas tran sink_last when off_sink=5m cross=last from=22u to=27.9u
  meas tran source_peak max off_source from=16u to=21.9u
  meas tran sink_peak max off_sink from=22u to=27.9u
  let settle_ramp_us = ramp_last*1e6
  let settle_source_us = (source_last-16u)*1e6
  let settle_sink_us = (sink_last-22u)*1e6
  echo "settle_ramp_us = $&settle_ramp_us"
  echo "settle_step_us = $&settle_source_us"
  echo "settle_step_us = $&settle_sink_us"
end
.endc
.end

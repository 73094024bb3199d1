* loop gain of the integrator feedback loops

* supplies and references
vdd vdd 0 {vdd}
vref vref 0 0.5
vrst rst_n 0 {vdd}
vosc osc_en 0 0
xbias vdd 0 vref rst_n osc_en vcm ib1 ib2 ib_osc ib_relax vbp vbpc vbn vbnc bias

* sensor, 500 Ohm per side at vdd/2 - 50 mV, no stimulus
vsc sc 0 {vdd/2-0.05}
rsp sc inp 500
rsn sc inn 500

* bank code, set by the control block, reset released
vc0 c0 0 0
vc1 c1 0 0
vc2 c2 0 0
vc3 c3 0 0
vc4 c4 0 0
vlf lf_reset 0 0

* loop filter with its dac and comparator
xint1 vdd 0 inp inn vg1p vg1n x1p x1n vcm ib1 c0 c1 c2 c3 c4 lf_reset int1
xint2 vdd 0 x1p x1n vg2p vg2n x2p x2n vcm ib2 c0 c1 c2 c3 c4 lf_reset int2
vq q 0 0
vclk clk 0 0
xdac vdd 0 q clk vbp vbpc vbn vbnc vg1p vg1n vg2p vg2n bs dac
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

* test current sources, all off until a run turns a pair on
* Each loop is probed at two nodes, the input and the output of its amplifier.
* The reverse path between them is the passive feedback network only, so the
* admittance matrix from two injections gives the return ratio of the forward
* path (double injection, no break in the loop and no change of bias).
* The common-mode input is fed by two half sources into the sense node, so every
* injection is a p and n pair of equal magnitude. A source is named by its loop
* (dm or cm), its stage, its node (i at the amplifier input, o at its output)
* and its side.
idm1ip 0 vg1p dc 0 ac 0
idm1in vg1n 0 dc 0 ac 0
idm1op 0 x1p dc 0 ac 0
idm1on x1n 0 dc 0 ac 0
idm2ip 0 vg2p dc 0 ac 0
idm2in vg2n 0 dc 0 ac 0
idm2op 0 x2p dc 0 ac 0
idm2on x2n 0 dc 0 ac 0
icm1ip 0 xint1.x1.cms dc 0 ac 0
icm1in 0 xint1.x1.cms dc 0 ac 0
icm1op 0 x1p dc 0 ac 0
icm1on 0 x1n dc 0 ac 0
icm2ip 0 xint2.x1.cms dc 0 ac 0
icm2in 0 xint2.x1.cms dc 0 ac 0
icm2op 0 x2p dc 0 ac 0
icm2on 0 x2n dc 0 ac 0

* Bias loop gain

* The V-to-I loop closes inside the bias cell, so its gain is recovered from the
* closed-loop response x/vref as T = H/(1-H). This holds because vref and x drive
* the two gates of the same input pair, and a break inside a copy of the cell agreed within 1 degree.
vbias_dd bias_dd 0 {vdd}
vbias_ref bias_ref 0 dc 0.5 ac 1
vbias_rst bias_rst 0 {vdd}
xbias_pm bias_dd 0 bias_ref bias_rst bias_dd bias_cm bias_i1 bias_i2 bias_i3 bias_i4
+ bias_bp bias_bpc bias_bn bias_bnc bias

* Load each output with its receiving diode
xbias_l1 bias_i1 bias_i1 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbias_l2 bias_i2 bias_i2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbias_l3 bias_i3 bias_i3 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbias_l4 bias_i4 bias_i4 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

.control
let supply = @vdd[dc]

foreach code 0 31
  echo "stability: code $code, operating point"

  * set the bank code
  foreach bit 0 1 2 3 4
    let level = supply*(floor($code/2^$bit)-2*floor($code/2^($bit+1)))
    alter vc{$bit} dc = level
  end

  op
  let x1_dm = v(x1p)-v(x1n)
  let x2_dm = v(x2p)-v(x2n)
  print x1_dm x2_dm v(x1p) v(x2p) v(vg1p) v(vg2p) v(c0) v(c4)
  set op_valid = 0
  if abs(x1_dm) < 0.05 and abs(x2_dm) < 0.05
    set op_valid = 1
  end

  foreach mode dm cm
    strcmp mode_compare $mode cm
    if $mode_compare = 0
      set loop_kind = common-mode
      set amplitude = 0.5
    else
      set loop_kind = differential
      set amplitude = 1
    end

    foreach stage 1 2
      if $mode_compare = 0
        * Spell the sense node out, because signoff maps only a literal inner net to a drawn cell
        if $stage = 1
          set probe_in = "v(xint1.x1.cms)"
        else
          set probe_in = "v(xint2.x1.cms)"
        end
        set probe_out = "(v(x{$stage}p)+v(x{$stage}n))/2"
      else
        set probe_in = "v(vg{$stage}p)-v(vg{$stage}n)"
        set probe_out = "v(x{$stage}p)-v(x{$stage}n)"
      end
      set loop_name = "int$stage $loop_kind loop at code $code"
      echo "stability: $loop_name"

      * inject at the amplifier input, then at its output
      alter i{$mode}{$stage}ip acmag = $amplitude
      alter i{$mode}{$stage}in acmag = $amplitude
      ac dec 20 10k 3g
      let z11 = $probe_in
      let z21 = $probe_out
      set input_plot = $curplot
      alter i{$mode}{$stage}ip acmag = 0
      alter i{$mode}{$stage}in acmag = 0
      alter i{$mode}{$stage}op acmag = $amplitude
      alter i{$mode}{$stage}on acmag = $amplitude
      ac dec 20 10k 3g
      let z12 = $probe_in
      let z22 = $probe_out
      alter i{$mode}{$stage}op acmag = 0
      alter i{$mode}{$stage}on acmag = 0

      * form the return ratio
      let det = {$input_plot}.z11*z22-z12*{$input_plot}.z21
      let ya = z22/det
      let yb = -z12/det
      let yc = -{$input_plot}.z21/det
      let yd = {$input_plot}.z11/det
      let t = yb*(yb-yc)/(ya*yd-yb*yb)
      let t_mag = mag(t)
      let t_ph = 180/pi*cph(t)
      let t_ph = t_ph-360*floor((t_ph+180)/360)

      * read the margin at the last unity crossing
      meas ac t_ugf when t_mag=1 fall=last
      meas ac t_phase find t_ph when t_mag=1 fall=last
      let pm = 180+t_phase
      * Express the margin in -180 to 180 degrees, because a wrapped phase just past -180 reads near 360
      if pm > 180
        let pm = pm-360
      end
      let ugf_mhz = t_ugf/1e6
      if $op_valid = 1
        echo "pm_{$mode}_deg = $&pm"
        echo "stability: $loop_name crosses unity at $&ugf_mhz MHz"
      else
        echo "stability: operating point out of range, $loop_name not judged"
      end
    end
  end
end

* bias cell loop
* Measure with the filters in, then with the reset bypass closed
foreach bias_state 1 0
  if $bias_state = 0
    alter vbias_rst dc = 0
  end
  echo "bias loop: rst_n = $bias_state"
  op
  let bias_err = abs(v(xbias_pm.x) - 0.5)
  if bias_err < 5m
    ac dec 40 10 1g
    let bias_h = v(xbias_pm.x) / v(bias_ref)
    let bias_t = bias_h / (1 - bias_h)
    let bias_mag = db(bias_t)
    let bias_ph = 180 / pi * cph(bias_t)
    let bias_fu = -1
    meas ac bias_fu when bias_mag = 0 fall = last
    if bias_fu > 0
      meas ac bias_pu find bias_ph at = bias_fu
      let bias_pm = 180 + bias_pu
      if bias_pm > 180
        let bias_pm = bias_pm - 360
      end
      echo "bias loop: unity gain at $&bias_fu Hz"
      echo "pm_cm_deg = $&bias_pm"
    else
      echo "bias loop: no unity-gain crossing, no figure"
    end
  else
    echo "bias loop: x is $&bias_err V away from vref, no figure"
  end
end

.endc
.end

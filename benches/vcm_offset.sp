* common-mode output buffer, pin error under mismatch

* hold the supplies and references
vs vdd 0 {vdd}
vref vref 0 0.5
vr rst_n 0 {vdd}
vosc osc_en 0 0

* place and load the bias cell and the buffer as in the vcm bench
xbias vdd 0 vref rst_n osc_en vcm_ref ib_ota1 ib_ota2 ib_osc ib_relax vbp vbpc vbn vbnc bias
xbuf vdd 0 vcm_ref vcm vcm vbp vbpc vcmbuf
xl2 ib_ota2 ib_ota2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl3 ib_osc ib_osc 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
xl4 ib_relax ib_relax 0 0 sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
rsp vcm inp 500
rsn vcm inn 500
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
vg2 vg2 0 {vdd/2}
vg2p vg2p vg2 0
vg2n vg2n vg2 0
isen vcm 0 0

.control
let half = @vs[dc]/2

* Judge the pin at no load, because a statistic takes one value a run
op
let error_mv = (v(vcm)-half)*1000
let ref_mv = (v(vcm_ref)-half)*1000
echo "error_mv = $&error_mv"
echo "vcm_offset: internal vcm $&ref_mv mV from vdd/2"

* report the pin at 100 uA either way beside it
foreach load 100u -100u
  alter isen dc = $load
  op
  let load_mv = (v(vcm)-half)*1000
  echo "vcm_offset: pin $&load_mv mV from vdd/2 with $load out of it"
end
.endc
.end

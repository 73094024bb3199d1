* rcdsm modulator top

.subckt rcdsm vdd vss inp inn vref clk rst_n bs eoc cal_fail cal_limit code0 code1 code2 code3 code4 vcm

* Bias and references
xbias vdd vss vref rst_n osc_en vcm_ref ib_ota1 ib_ota2 ib_osc ib_relax vbp vbpc vbn vbnc bias

* Common-mode pin for the sensor, sensed at the pin
xvcmbuf vdd vss vcm_ref vcm vcm vbp vbpc vcmbuf

* Loop filter
xint1 vdd vss inp inn vg1p vg1n x1p x1n vcm_ref ib_ota1 code0 code1 code2 code3 code4 lf_reset int1
xint2 vdd vss x1p x1n vg2p vg2n x2p x2n vcm_ref ib_ota2 code0 code1 code2 code3 code4 lf_reset int2

* Quantizer and feedback
xcomparator vdd vss x2p x2n clk clkb q q_en comparator
xdac vdd vss q clkb vbp vbpc vbn vbnc vg1p vg1n vg2p vg2n bs dac

* Calibration oscillator
xoscillator vdd vss osc_en ib_osc ib_relax vcm_ref code0 code1 code2 code3 code4 osc oscillator

* Calibration controller, co-simulated from its SystemVerilog source
xctrlbuf vdd vss rst_n d_c0 d_c1 d_c2 d_c3 d_c4 d_eoc d_fail d_osc_en d_lf_reset d_q_en d_limit rst_n_logic
+ code0 code1 code2 code3 code4 eoc cal_fail osc_en lf_reset q_en cal_limit ctrlbuf
acontrol_in [osc rst_n_logic clkb] [e_osc e_rst_n e_clk] control_in
acontrol [e_osc e_rst_n e_clk] [e_limit e_q_en e_lf_reset e_osc_en e_fail e_eoc e_c4 e_c3 e_c2 e_c1 e_c0] control
acontrol_out [e_limit e_q_en e_lf_reset e_osc_en e_fail e_eoc e_c4 e_c3 e_c2 e_c1 e_c0]
+ [d_limit d_q_en d_lf_reset d_osc_en d_fail d_eoc d_c4 d_c3 d_c2 d_c1 d_c0] control_out

* Use one threshold so that no input edge passes through an unknown state
.model control_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model control d_cosim(simulation="ivlng" sim_args=["cal_ctrl.vvp"])
.model control_out dac_bridge(out_low=0 out_high={vdd} t_rise=100p t_fall=100p)

.ends rcdsm

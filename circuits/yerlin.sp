* Yerlin top level
.subckt yerlin vddh vmid vss rfin en mode clk rst_n trim_start code_load
+ code_in4 code_in3 code_in2 code_in1 code_in0
+ code4 code3 code2 code1 code0 trim_done trim_range out

* Low carrier path
xbuffer rfin buffered vmid vss input_buffer
xdelay_line buffered delay_out code0 code1 code2 code3 code4 vmid vss delay_line
xrx_low delay_out rx_low_out vmid vss rx_low
xchain_low rx_low_out car_low vmid vss chain_low

* High carrier path
xdelay_fixed buffered fixed_out vmid vss delay_fixed
xrx_high fixed_out rx_high_out vddh vmid vss rx_high
xchain_high rx_high_out car_high vddh vmid vss chain_high

* Enable retiming and level shifting
* The shifters give the inverse of their input. The low latch takes its clear through a copy of the
* clear shifter and a delay on the rising edge only, so it clears after the high latch.
xrelease en en_late en_f vmid vss release_delay
xretime en car_low en_late en_f en_r vmid vss en_retime
xshift_high en_r en_h_n vddh vmid vss level_shift_high
xshift_low en_r en_l_n vmid vss level_shift_low
xshift_clear en_late late_h_n vddh vmid vss level_shift_high
xshift_clear_low en_late late_l_n vmid vss level_shift_low
xclear_low late_l_n clear_low vmid vss clear_delay
xlatch_low en_l_n car_low clear_low en_lq vmid vss vss enable_latch
xlatch_high en_h_n car_high late_h_n en_hq vddh vmid vss enable_latch

* Drawn core: gates, final drivers and output stage
xcore car_low en_lq en_late mode car_high en_hq gn gp out vddh vmid vss core

* Supply decoupling
xdecap vddh vmid vss decap

* Edge taps and phase detectors
* Each flip-flop input ends in a chain of edge_inverters, two for pd_a and three for pd_b, so that pd_b
* decides on falling tap edges. Every inverter that drives a flip-flop is driven by one loaded by a single
* gate, so d and clock switch alike at both flip-flops, and each tap carries two inverter gates.
xtap_n gn tn vmid vss tap
xtap_p gp tp vmid vss tap
xinvert_a_n tn a_n vmid vss edge_inverter
xinvert_a_d a_n a_d vmid vss edge_inverter
xinvert_a_p tp a_p vmid vss edge_inverter
xinvert_a_clk a_p a_clk vmid vss edge_inverter
xinvert_b_p tp b_p vmid vss edge_inverter
xinvert_b_pp b_p b_pp vmid vss edge_inverter
xinvert_b_d b_pp b_d vmid vss edge_inverter
xinvert_b_n tn b_n vmid vss edge_inverter
xinvert_b_nn b_n b_nn vmid vss edge_inverter
xinvert_b_clk b_nn b_clk vmid vss edge_inverter
xpd_a a_d a_clk pd_a vmid vss detector_ff
xpd_b b_d b_clk pd_b vmid vss detector_ff

* Trim logic
* The search logic is synthesised on sg13g2 cells; in simulation its RTL runs in Icarus through d_cosim,
* and the bridges stand in for the cells' input thresholds and output drivers. The deck defines the model
* trim_search_rtl, because only the deck knows where the compiled RTL lies.
aadc_trim [clk rst_n trim_start pd_a pd_b code_load code_in4 code_in3 code_in2 code_in1 code_in0]
+ [d_clk d_rst_n d_start d_pd_a d_pd_b d_load d_in4 d_in3 d_in2 d_in1 d_in0] trim_input
atrim [d_clk d_rst_n d_start d_pd_a d_pd_b d_load d_in4 d_in3 d_in2 d_in1 d_in0]
+ [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_range] trim_search_rtl
adac_trim [d_code4 d_code3 d_code2 d_code1 d_code0 d_done d_range]
+ [code4 code3 code2 code1 code0 trim_done trim_range] trim_output
.model trim_input adc_bridge(in_low={vmid/2} in_high={vmid/2} rise_delay=1p fall_delay=1p)
.model trim_output dac_bridge(out_low=0 out_high={vmid} out_undef={vmid/2} t_rise=30p t_fall=30p)
.ends yerlin

.subckt cuadamp_logic clk rst_n cmp trim_cmp code5 code4 code3 code2 code1 code0 swap swap_b
+ hold hold_b strobe cal_done cal_fault trim4 trim3 trim2 trim1 trim0
+ trim4_b trim3_b trim2_b trim1_b trim0_b trim_on trim_on_b trim_bias trim_bias_b vdd vss

* INPUT BUFFERS
Xbuf_clk clk vss vss vdd vdd clk_in sky130_fd_sc_hd__buf_2
Xbuf_rst_n rst_n vss vss vdd vdd rst_n_in sky130_fd_sc_hd__buf_2
Xbuf_cmp cmp vss vss vdd vdd cmp_in sky130_fd_sc_hd__buf_2
Xbuf_trim_cmp trim_cmp vss vss vdd vdd trim_cmp_in sky130_fd_sc_hd__buf_2

* Equal thresholds leave no unknown band, because an unknown level on clk
* would reach Icarus as an extra rising edge.
Ain [%vd(clk_in vss) %vd(rst_n_in vss) %vd(cmp_in vss) %vd(trim_cmp_in vss)] [d_clk d_rst_n d_cmp d_trim_cmp] to_logic
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p

* CALIBRATOR
* Ports follow the module's declaration order with code most significant first.
* The delay is the flip-flop clock-to-output time.
Acal [d_clk d_rst_n d_cmp d_trim_cmp]
+ [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_swap d_hold d_strobe d_cal_done d_cal_fault
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_on d_trim_bias]
+ calibrator
.model calibrator d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/cuadamp_cal.vvp"]
+ delay=350p

* OUTPUT BRIDGES
Aout [d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_swap d_hold d_strobe d_cal_done d_cal_fault
+ d_trim4 d_trim3 d_trim2 d_trim1 d_trim0 d_trim_on d_trim_bias]
+ [%vd(code5_out vss) %vd(code4_out vss) %vd(code3_out vss) %vd(code2_out vss)
+ %vd(code1_out vss) %vd(code0_out vss) %vd(swap_out vss) %vd(hold_out vss)
+ %vd(strobe_out vss) %vd(cal_done_out vss) %vd(cal_fault_out vss)
+ %vd(trim4_out vss) %vd(trim3_out vss) %vd(trim2_out vss) %vd(trim1_out vss) %vd(trim0_out vss)
+ %vd(trim_on_out vss) %vd(trim_bias_out vss)] from_logic
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

* OUTPUT BUFFERS
Xbuf_code5 code5_out vss vss vdd vdd code5 sky130_fd_sc_hd__buf_2
Xbuf_code4 code4_out vss vss vdd vdd code4 sky130_fd_sc_hd__buf_2
Xbuf_code3 code3_out vss vss vdd vdd code3 sky130_fd_sc_hd__buf_2
Xbuf_code2 code2_out vss vss vdd vdd code2 sky130_fd_sc_hd__buf_2
Xbuf_code1 code1_out vss vss vdd vdd code1 sky130_fd_sc_hd__buf_2
Xbuf_code0 code0_out vss vss vdd vdd code0 sky130_fd_sc_hd__buf_2
Xbuf_swap swap_out vss vss vdd vdd swap sky130_fd_sc_hd__buf_2
Xbuf_hold hold_out vss vss vdd vdd hold sky130_fd_sc_hd__buf_2
Xbuf_strobe strobe_out vss vss vdd vdd strobe sky130_fd_sc_hd__buf_2
Xbuf_cal_done cal_done_out vss vss vdd vdd cal_done sky130_fd_sc_hd__buf_2
Xbuf_cal_fault cal_fault_out vss vss vdd vdd cal_fault sky130_fd_sc_hd__buf_2
Xbuf_trim4 trim4_out vss vss vdd vdd trim4 sky130_fd_sc_hd__buf_2
Xbuf_trim3 trim3_out vss vss vdd vdd trim3 sky130_fd_sc_hd__buf_2
Xbuf_trim2 trim2_out vss vss vdd vdd trim2 sky130_fd_sc_hd__buf_2
Xbuf_trim1 trim1_out vss vss vdd vdd trim1 sky130_fd_sc_hd__buf_2
Xbuf_trim0 trim0_out vss vss vdd vdd trim0 sky130_fd_sc_hd__buf_2
Xbuf_trim_on trim_on_out vss vss vdd vdd trim_on sky130_fd_sc_hd__buf_2
Xbuf_trim_bias trim_bias_out vss vss vdd vdd trim_bias sky130_fd_sc_hd__buf_2

* SWITCH COMPLEMENTS
Xinv_swap swap vss vss vdd vdd swap_b sky130_fd_sc_hd__inv_2
Xinv_hold hold vss vss vdd vdd hold_b sky130_fd_sc_hd__inv_2
Xinv_trim4 trim4 vss vss vdd vdd trim4_b sky130_fd_sc_hd__inv_2
Xinv_trim3 trim3 vss vss vdd vdd trim3_b sky130_fd_sc_hd__inv_2
Xinv_trim2 trim2 vss vss vdd vdd trim2_b sky130_fd_sc_hd__inv_2
Xinv_trim1 trim1 vss vss vdd vdd trim1_b sky130_fd_sc_hd__inv_2
Xinv_trim0 trim0 vss vss vdd vdd trim0_b sky130_fd_sc_hd__inv_2
Xinv_trim_on trim_on vss vss vdd vdd trim_on_b sky130_fd_sc_hd__inv_2
Xinv_trim_bias trim_bias vss vss vdd vdd trim_bias_b sky130_fd_sc_hd__inv_2

.ends cuadamp_logic

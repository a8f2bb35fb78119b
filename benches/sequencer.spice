.include $ROOT/build/rtl/sc_hd_cells.spice

.subckt sequencer VDD VSS CLK RST_N CAL CMP SLEEP BI0 BI1 BI2 BI3 BI4 BI5 MI0 MI1 MI2 MI3 MI4 MI5 BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 TXCAL CALSEL ERMODE INTRST HOLD LOCKED AT_LIMIT READY

* INPUT BUFFERS
xin_clk CLK VSS VSS VDD VDD clk_buffered sky130_fd_sc_hd__buf_2
xin_rst_n RST_N VSS VSS VDD VDD rst_n_buffered sky130_fd_sc_hd__buf_2
xin_cal CAL VSS VSS VDD VDD cal_buffered sky130_fd_sc_hd__buf_2
xin_cmp CMP VSS VSS VDD VDD cmp_buffered sky130_fd_sc_hd__buf_2
xin_sleep SLEEP VSS VSS VDD VDD sleep_buffered sky130_fd_sc_hd__buf_2
xin_bi5 BI5 VSS VSS VDD VDD bi5_buffered sky130_fd_sc_hd__buf_2
xin_bi4 BI4 VSS VSS VDD VDD bi4_buffered sky130_fd_sc_hd__buf_2
xin_bi3 BI3 VSS VSS VDD VDD bi3_buffered sky130_fd_sc_hd__buf_2
xin_bi2 BI2 VSS VSS VDD VDD bi2_buffered sky130_fd_sc_hd__buf_2
xin_bi1 BI1 VSS VSS VDD VDD bi1_buffered sky130_fd_sc_hd__buf_2
xin_bi0 BI0 VSS VSS VDD VDD bi0_buffered sky130_fd_sc_hd__buf_2
xin_mi5 MI5 VSS VSS VDD VDD mi5_buffered sky130_fd_sc_hd__buf_2
xin_mi4 MI4 VSS VSS VDD VDD mi4_buffered sky130_fd_sc_hd__buf_2
xin_mi3 MI3 VSS VSS VDD VDD mi3_buffered sky130_fd_sc_hd__buf_2
xin_mi2 MI2 VSS VSS VDD VDD mi2_buffered sky130_fd_sc_hd__buf_2
xin_mi1 MI1 VSS VSS VDD VDD mi1_buffered sky130_fd_sc_hd__buf_2
xin_mi0 MI0 VSS VSS VDD VDD mi0_buffered sky130_fd_sc_hd__buf_2

* INPUT BRIDGES
* A single threshold leaves no unknown band, so a slow edge can never reach
* the RTL as an X and count as an extra clock edge.
abridge_in [clk_buffered rst_n_buffered cal_buffered cmp_buffered sleep_buffered bi5_buffered bi4_buffered bi3_buffered bi2_buffered bi1_buffered bi0_buffered mi5_buffered mi4_buffered mi3_buffered mi2_buffered mi1_buffered mi0_buffered]
+ [clk_digital rst_n_digital cal_digital cmp_digital sleep_digital bi5_digital bi4_digital bi3_digital bi2_digital bi1_digital bi0_digital mi5_digital mi4_digital mi3_digital mi2_digital mi1_digital mi0_digital] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p

* RTL
* The first port of each list is the most significant bit of the wrapper's vector:
* inputs[16:0] = CLK RST_N CAL CMP SLEEP BIAS_INIT[5:0] MOD_INIT[5:0]
* outputs[19:0] = BIAS_CODE[5:0] MOD_CODE[5:0] TXCAL CALSEL ERMODE INTRST HOLD LOCKED AT_LIMIT READY
acore [clk_digital rst_n_digital cal_digital cmp_digital sleep_digital bi5_digital bi4_digital bi3_digital bi2_digital bi1_digital bi0_digital mi5_digital mi4_digital mi3_digital mi2_digital mi1_digital mi0_digital]
+ [bc5_digital bc4_digital bc3_digital bc2_digital bc1_digital bc0_digital mc5_digital mc4_digital mc3_digital mc2_digital mc1_digital mc0_digital txcal_digital calsel_digital ermode_digital intrst_digital hold_digital locked_digital at_limit_digital ready_digital] sequencer_rtl
.model sequencer_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/sequencer.vvp"] delay=100p

* OUTPUT BRIDGES
abridge_out [bc5_digital bc4_digital bc3_digital bc2_digital bc1_digital bc0_digital mc5_digital mc4_digital mc3_digital mc2_digital mc1_digital mc0_digital txcal_digital calsel_digital ermode_digital intrst_digital hold_digital locked_digital at_limit_digital ready_digital]
+ [bc5_analog bc4_analog bc3_analog bc2_analog bc1_analog bc0_analog mc5_analog mc4_analog mc3_analog mc2_analog mc1_analog mc0_analog txcal_analog calsel_analog ermode_analog intrst_analog hold_analog locked_analog at_limit_analog ready_analog] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p

* OUTPUT BUFFERS
xout_bc5 bc5_analog VSS VSS VDD VDD BC5 sky130_fd_sc_hd__buf_2
xout_bc4 bc4_analog VSS VSS VDD VDD BC4 sky130_fd_sc_hd__buf_2
xout_bc3 bc3_analog VSS VSS VDD VDD BC3 sky130_fd_sc_hd__buf_2
xout_bc2 bc2_analog VSS VSS VDD VDD BC2 sky130_fd_sc_hd__buf_2
xout_bc1 bc1_analog VSS VSS VDD VDD BC1 sky130_fd_sc_hd__buf_2
xout_bc0 bc0_analog VSS VSS VDD VDD BC0 sky130_fd_sc_hd__buf_2
xout_mc5 mc5_analog VSS VSS VDD VDD MC5 sky130_fd_sc_hd__buf_2
xout_mc4 mc4_analog VSS VSS VDD VDD MC4 sky130_fd_sc_hd__buf_2
xout_mc3 mc3_analog VSS VSS VDD VDD MC3 sky130_fd_sc_hd__buf_2
xout_mc2 mc2_analog VSS VSS VDD VDD MC2 sky130_fd_sc_hd__buf_2
xout_mc1 mc1_analog VSS VSS VDD VDD MC1 sky130_fd_sc_hd__buf_2
xout_mc0 mc0_analog VSS VSS VDD VDD MC0 sky130_fd_sc_hd__buf_2
xout_txcal txcal_analog VSS VSS VDD VDD TXCAL sky130_fd_sc_hd__buf_2
xout_calsel calsel_analog VSS VSS VDD VDD CALSEL sky130_fd_sc_hd__buf_2
xout_ermode ermode_analog VSS VSS VDD VDD ERMODE sky130_fd_sc_hd__buf_2
xout_intrst intrst_analog VSS VSS VDD VDD INTRST sky130_fd_sc_hd__buf_2
xout_hold hold_analog VSS VSS VDD VDD HOLD sky130_fd_sc_hd__buf_2
xout_locked locked_analog VSS VSS VDD VDD LOCKED sky130_fd_sc_hd__buf_2
xout_at_limit at_limit_analog VSS VSS VDD VDD AT_LIMIT sky130_fd_sc_hd__buf_2
xout_ready ready_analog VSS VSS VDD VDD READY sky130_fd_sc_hd__buf_2

.ends sequencer

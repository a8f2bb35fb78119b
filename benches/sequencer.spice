.subckt sequencer VDD VSS CLK RST_N CAL CMP SLEEP BI0 BI1 BI2 BI3 BI4 BI5 MI0 MI1 MI2 MI3 MI4 MI5 BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 TXCAL CALSEL ERMODE INTRST HOLD LOCKED AT_LIMIT READY

* PORT MODEL
* Each port is a sky130_fd_sc_hd__buf_2 taken from the typical Liberty rather than from its six
* transistors, which doubled the CPU of the system bench: 1.7 fF on an input, and on an output
* the bridge's 100 ps edge through 3.3 kohm, the mean of the cell's rise and fall drive.

* INPUT LOADS
cin_clk CLK VSS 1.7f
cin_rst_n RST_N VSS 1.7f
cin_cal CAL VSS 1.7f
cin_cmp CMP VSS 1.7f
cin_sleep SLEEP VSS 1.7f
cin_bi5 BI5 VSS 1.7f
cin_bi4 BI4 VSS 1.7f
cin_bi3 BI3 VSS 1.7f
cin_bi2 BI2 VSS 1.7f
cin_bi1 BI1 VSS 1.7f
cin_bi0 BI0 VSS 1.7f
cin_mi5 MI5 VSS 1.7f
cin_mi4 MI4 VSS 1.7f
cin_mi3 MI3 VSS 1.7f
cin_mi2 MI2 VSS 1.7f
cin_mi1 MI1 VSS 1.7f
cin_mi0 MI0 VSS 1.7f

* INPUT BRIDGES
* A single threshold leaves no unknown band, so a slow edge can never reach
* the RTL as an X and count as an extra clock edge.
abridge_in [CLK RST_N CAL CMP SLEEP BI5 BI4 BI3 BI2 BI1 BI0 MI5 MI4 MI3 MI2 MI1 MI0]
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
+ [bc5_driven bc4_driven bc3_driven bc2_driven bc1_driven bc0_driven mc5_driven mc4_driven mc3_driven mc2_driven mc1_driven mc0_driven txcal_driven calsel_driven ermode_driven intrst_driven hold_driven locked_driven at_limit_driven ready_driven] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1e-15 t_rise=100p t_fall=100p

* OUTPUT DRIVE
rout_bc5 bc5_driven BC5 3.3k
rout_bc4 bc4_driven BC4 3.3k
rout_bc3 bc3_driven BC3 3.3k
rout_bc2 bc2_driven BC2 3.3k
rout_bc1 bc1_driven BC1 3.3k
rout_bc0 bc0_driven BC0 3.3k
rout_mc5 mc5_driven MC5 3.3k
rout_mc4 mc4_driven MC4 3.3k
rout_mc3 mc3_driven MC3 3.3k
rout_mc2 mc2_driven MC2 3.3k
rout_mc1 mc1_driven MC1 3.3k
rout_mc0 mc0_driven MC0 3.3k
rout_txcal txcal_driven TXCAL 3.3k
rout_calsel calsel_driven CALSEL 3.3k
rout_ermode ermode_driven ERMODE 3.3k
rout_intrst intrst_driven INTRST 3.3k
rout_hold hold_driven HOLD 3.3k
rout_locked locked_driven LOCKED 3.3k
rout_at_limit at_limit_driven AT_LIMIT 3.3k
rout_ready ready_driven READY 3.3k

.ends sequencer

.subckt tia VDD VSS MON VCM ITIA TOUT

* BIAS, 10 UA UNITS
* Every unit is its own instance, because copies made with m share one mismatch draw.
Xdiode ITIA ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ wide, low Vdsat for the tail at ss_cold
Xtail1 tail ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ 60 uA in six units, first stage
Xtail2 tail ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ tail unit
Xtail3 tail ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ tail unit
Xtail4 tail ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ tail unit
Xtail5 tail ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ tail unit
Xtail6 tail ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ tail unit
Xsink1 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ 180 uA in 18 units, carries the 80 uA of full swing through R_F
Xsink2 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink3 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink4 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink5 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink6 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink7 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink8 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink9 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink10 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink11 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink12 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink13 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink14 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink15 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink16 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink17 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit
Xsink18 TOUT ITIA VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ sink unit

* INPUT PAIR
Xinm d1 MON tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1 $ 80 um2 for offset, wide and short for gm near weak inversion
Xinp o1 VCM tail VSS sky130_fd_pr__nfet_01v8_lvt w=80 l=1 nf=1 ad=23.2 as=23.2 pd=160.58 ps=160.58 m=1 $ 80 um2 for offset, lvt for the tail at ss_cold
Xldm d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1.33 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1 $ 32 um2 for offset, Vsg matches the output units so o1 sits at d1
Xldp o1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=24 l=1.33 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58 m=1 $ 32 um2 for offset, short for gm at the mirror pole

* OUTPUT STAGE
Xout1 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 $ 30 uA each, 1.2 mS in six units puts the output pole well above the crossover
Xout2 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 $ output unit
Xout3 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 $ output unit
Xout4 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 $ output unit
Xout5 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 $ output unit
Xout6 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 m=1 $ output unit

* COMPENSATION
* The Rz-Cc zero is placed on the input pole of R_F with the photodiode and the pair (near 12 MHz),
* so the loop gain falls at a single pole through the crossover. Rz is the same poly as R_F, so the
* zero follows that pole over the resistor corners.
Xrz o1 cz VSS sky130_fd_pr__res_high_po w=1.41 l=46 $ 10.9 kohm, zero near 12 MHz with Cc
Xcc cz TOUT sky130_fd_pr__cap_mim_m3_1 w=26 l=26 $ 1.37 pF Miller capacitor, gain-bandwidth near 70 MHz

* FEEDBACK
* The closed-loop bandwidth comes from the loop crossover, not from R_F C_F (near 130 MHz).
Xrf TOUT MON VSS sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5.0 kohm
Xcf TOUT MON sky130_fd_pr__cap_mim_m3_1 w=11 l=11 $ 0.25 pF, damping only, more costs bandwidth at ff_hot_lowv

* WIRE LOADS
Cw_mon MON VSS 50f $ wire load estimate, pad to TIA
Cw_tout TOUT VSS 30f $ wire load estimate
.ends tia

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
Xinm d1 MON tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ 80 um2 for offset, lvt for the tail at ss_cold
Xinp o1 VCM tail VSS sky130_fd_pr__nfet_01v8_lvt w=40 l=2 nf=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 m=1 $ 80 um2 for offset, lvt for the tail at ss_cold
Xldm d1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ long for offset against the pair, mirror pole near 100 MHz
Xldp o1 d1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 m=1 $ long for offset against the pair, mirror pole near 100 MHz

* OUTPUT STAGE
Xout1 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ W/L of one load device, 30 uA each, short for gm at a small Miller-node capacitance
Xout2 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ output unit
Xout3 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ output unit
Xout4 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ output unit
Xout5 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ output unit
Xout6 TOUT o1 VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ output unit

* COMPENSATION
Xrz o1 cz VSS sky130_fd_pr__res_high_po w=1.41 l=33 $ 7.8 kohm, zero in the left half plane near the crossover
Xcc cz TOUT sky130_fd_pr__cap_mim_m3_1 w=21 l=21 $ 0.88 pF Miller capacitor

* FEEDBACK
Xrf TOUT MON VSS sky130_fd_pr__res_high_po w=1.41 l=20.5 $ 5.0 kohm
Xcf TOUT MON sky130_fd_pr__cap_mim_m3_1 w=22 l=22 $ 0.97 pF, closed-loop bandwidth near 30 MHz

* WIRE LOADS
Cw_mon MON VSS 50f $ wire load estimate, pad to TIA
Cw_tout TOUT VSS 30f $ wire load estimate
.ends tia

.subckt integrator VDD VSS INP INN DATA CLK HOLD INTRST IINT OUTP OUTN

* CONTROL LOGIC
Xnorp1 hmid CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair, twice the inverter width
Xnorp2 integrate HOLD hmid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair, twice the inverter width
Xnorn1 integrate CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ minimum, light CLK load
Xnorn2 integrate HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ minimum

* NON-OVERLAPPING PHASES
* The pair-output short and the hold switches must never conduct together, or the short drains the
* capacitors while the switches open or close. Each phase waits for the other's gate drive to
* settle (connect_late, short_late) before it turns on. The capacitors stay connected through a
* reset, so that their common mode is set whenever the integrator is idle.
Xreqp1 qmid integrate VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair
Xreqp2 request INTRST qmid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair
Xreqn1 request integrate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ NOR
Xreqn2 request INTRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ NOR
Xgrp grant request VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ light load
Xgrn grant request VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ light load
Xcnp1 cmid request VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair, twice the inverter width
Xcnp2 connect short_late cmid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair
Xcnn1 connect request VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ NOR
Xcnn2 connect short_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ NOR
Xshp1 smid grant VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair, twice the inverter width
Xshp2 short connect_late smid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair
Xshn1 short grant VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ NOR
Xshn2 short connect_late VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ NOR
Xcbp connectb connect VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ two switch gates
Xcbn connectb connect VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ two switch gates
Xclp connect_late connectb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ follows the PMOS gates
Xcln connect_late connectb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ follows the PMOS gates
Xsbp shortb short VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ one switch gate
Xsbn shortb short VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ one switch gate
Xslp short_late shortb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ follows the PMOS gate
Xsln short_late shortb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ follows the PMOS gate
Xdbp datab DATA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ light DATA load
Xdbn datab DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ light DATA load
Xddp datad datab VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ drives four switch gates
Xddn datad datab VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ drives four switch gates
Xrbp rstb INTRST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ one switch gate
Xrbn rstb INTRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ one switch gate
Xsmp1 sample shortb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ NAND, sample while shorted or reset
Xsmp2 sample rstb VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ NAND
Xsmn1 sample shortb smn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ NAND series pair
Xsmn2 smn rstb VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ NAND series pair
Xsbp2 sampleb sample VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ two switch gates
Xsbn2 sampleb sample VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ two switch gates

* BIAS, 5 UA UNITS
* Every unit is its own instance, because copies made with m share one mismatch draw.
Xdiode1 IINT IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ 10 uA in, two 5 uA units
Xdiode2 IINT IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ diode unit
Xtaila1 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ 20 uA in four units, low for output resistance; the linear range is 2*I/Gm
Xtaila2 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtaila3 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtaila4 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtailb1 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ 20 uA in four units, own instances for independent mismatch
Xtailb2 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtailb3 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtailb4 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit

* DEGENERATED PAIR
* The pair is chopped by the two swaps, so its offset integrates out and a small area is enough.
Xina da INP sa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ lvt keeps the tails in saturation at ss_cold, long for output resistance
Xinb db INN sb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ lvt keeps the tails in saturation at ss_cold
Xrdeg sa sb VSS sky130_fd_pr__res_high_po w=0.69 l=8.9 $ 4.7 kohm sets Gm near 130 uS

* LOADS WITH SAMPLED COMMON-MODE FEEDBACK
* The loads are diode-connected while the pair outputs are shorted or reset, and their gates hold
* that level while integrating. Resistive sensing would leak the capacitors and load the pair outputs.
Xlda da cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=1 $ long for output resistance, narrow for little drain capacitance
Xldb db cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=15 l=4 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=1 $ matches the other side
Xcfa_n da sample cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, the gates settle within the hold
Xcfa_p da sampleb cmfb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length
Xcfb_n db sample cmfb VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ matches the other side
Xcfb_p db sampleb cmfb VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ matches the other side

* HOLD SHORT
* While holding, the pair outputs are shorted so that they carry no differential charge into the next window.
Xshn da short db VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, carries only the signal current
Xshp da shortb db VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length

* OUTPUT SWAP, STRAIGHT WHEN DATA=1
* With the swap straight, OUTP falls while INP is above INN, which gives the chain its sign.
Xsa_n ia datad da VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, low charge injection
Xsa_p ia datab da VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length
Xsb_n ib datad db VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, low charge injection
Xsb_p ib datab db VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length
Xca_n ib datab da VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, low charge injection
Xca_p ib datad da VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length
Xcb_n ia datab db VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, low charge injection
Xcb_p ia datad db VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length

* HOLD SWITCHES, CLOSED WHILE INTEGRATING (CLK=0, HOLD=0) AND IN RESET
Xha_n ia connect OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, low charge injection
Xha_p ia connectb OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length
Xhb_n ib connect OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, low charge injection
Xhb_p ib connectb OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length

* RESET
Xrs_n OUTP INTRST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ clears 460 fF well within one CLK phase
Xrs_p OUTP rstb OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ clears 460 fF well within one CLK phase

* INTEGRATING CAPACITORS
Xcia OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 460 fF, large against the pair-output capacitance that it shares charge with when the switches close
Xcib OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=15 l=15 $ 460 fF, own instance for independent mismatch

* WIRE LOADS
Cw_outp OUTP VSS 10f $ wire load estimate
Cw_outn OUTN VSS 10f $ wire load estimate
.ends integrator

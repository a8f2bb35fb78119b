.subckt integrator VDD VSS INP INN DATA CLK HOLD INTRST IINT OUTP OUTN

* CONTROL LOGIC
Xnorp1 hmid CLK VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair, twice the inverter width
Xnorp2 integrate HOLD hmid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair, twice the inverter width
Xnorn1 integrate CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ minimum, light CLK load
Xnorn2 integrate HOLD VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ minimum
Xholdp holding integrate VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ drives three switch gates
Xholdn holding integrate VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ drives three switch gates
Xdbp datab DATA VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ light DATA load
Xdbn datab DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ light DATA load
Xddp datad datab VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ drives four switch gates
Xddn datad datab VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ drives four switch gates
Xrbp rstb INTRST VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ one switch gate
Xrbn rstb INTRST VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ one switch gate

* BIAS, 5 UA UNITS
* Every unit is its own instance, because copies made with m share one mismatch draw.
Xdiode1 IINT IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ 10 uA in, two 5 uA units
Xdiode2 IINT IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ diode unit
Xtaila1 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ 40 uA in eight units, the linear range is 2*I/Gm
Xtaila2 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtaila3 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtaila4 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtaila5 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtaila6 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtaila7 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtaila8 sa IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtailb1 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ 40 uA in eight units, own instances for independent mismatch
Xtailb2 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtailb3 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtailb4 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtailb5 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtailb6 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtailb7 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit
Xtailb8 sb IINT VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ tail unit

* DEGENERATED PAIR
* The pair is chopped by the two swaps, so its offset integrates out and a small area is enough.
Xina da INP sa VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ lvt keeps the tails in saturation at ss_cold
Xinb db INN sb VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=1 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ lvt keeps the tails in saturation at ss_cold
Xrdeg sa sb VSS sky130_fd_pr__res_high_po w=0.69 l=8.9 $ 4.7 kohm sets Gm near 200 uS

* LOADS WITH RESISTIVE COMMON-MODE SENSING
Xlda da cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1 $ wide, keeps the output common mode above 0.7 V at ss_cold
Xldb db cmfb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=2 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58 m=1 $ long, for output resistance above 1 Mohm
Xcma da cmfb VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm, limits the leak while integrating
Xcmb db cmfb VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 Mohm, limits the leak while integrating

* HOLD SHORT
* While holding, the pair outputs are shorted so that they carry no differential charge into the next window.
Xshn da holding db VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, carries only the signal current
Xshp da integrate db VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length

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

* HOLD SWITCHES, CLOSED ONLY WHILE CLK=0 AND HOLD=0
Xha_n ia integrate OUTP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, low charge injection
Xha_p ia holding OUTP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length
Xhb_n ib integrate OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, low charge injection
Xhb_p ib holding OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length

* RESET
Xrs_n OUTP INTRST OUTN VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ clears 130 fF well within one CLK phase
Xrs_p OUTP rstb OUTN VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ clears 130 fF well within one CLK phase

* INTEGRATING CAPACITORS
Xcia OUTP VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, with the comparator input the gain over 40 ns is above 20
Xcib OUTN VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ 130 fF, own instance for independent mismatch

* WIRE LOADS
Cw_outp OUTP VSS 10f $ wire load estimate
Cw_outn OUTN VSS 10f $ wire load estimate
.ends integrator

.subckt swap VDD VSS INP INN DATA ERMODE OUTP OUTN

* CROSS WHEN ERMODE=0 AND DATA=0
Xnorp1 mid ERMODE VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair, twice the inverter width
Xnorp2 cross DATA mid VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair, twice the inverter width
Xnorn1 cross ERMODE VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ minimum
Xnorn2 cross DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ minimum, light DATA load
Xinvp straight cross VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ drives four switch gates
Xinvn straight cross VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ drives four switch gates

* TRANSMISSION GATES
* Low-threshold devices avoid a dead band near VCM at ss_cold, where both regular devices would be nearly off.
Xsp_n OUTP straight INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, load is a gate
Xsp_p OUTP cross INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length
Xsn_n OUTN straight INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, load is a gate
Xsn_p OUTN cross INN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length
Xcp_n OUTN cross INP VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, load is a gate
Xcp_p OUTN straight INP VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length
Xcn_n OUTP cross INN VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, load is a gate
Xcn_p OUTP straight INN VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ minimum lvt length

* WIRE LOADS
Cw_outp OUTP VSS 10f $ wire load estimate
Cw_outn OUTN VSS 10f $ wire load estimate
.ends swap

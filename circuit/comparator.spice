.subckt comparator VDD VSS INP INN CLK CMP

* CLOCK BUFFER
Xck1p clkb CLK VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ light CLK load
Xck1n clkb CLK VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ light CLK load
Xck2p clki clkb VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ drives the tail and four reset gates
Xck2n clki clkb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ drives the tail and four reset gates

* STRONGARM LATCH
Xtail tail clki VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ fast discharge of the pair sources
Xinp p INP tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ 6.4 um2 for offset, lvt for 0.7 V input common mode
Xinn q INN tail VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ 6.4 um2 for offset, lvt for 0.7 V input common mode
Xlnn outn outp p VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ longer than minimum for offset
Xlnp outp outn q VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ longer than minimum for offset
Xlpn outn outp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ restores the losing side, long for offset
Xlpp outp outn VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ restores the losing side, long for offset
Xrsn outn clki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ precharge within 20 ns
Xrsp outp clki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ precharge within 20 ns
Xrsa p clki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ clears the pair drains against memory
Xrsb q clki VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ clears the pair drains against memory

* OUTPUT INVERTERS
* Inverters isolate the latch nodes from the SR latch, whose input capacitance depends on its state and would otherwise favor the previous decision.
Xiap sa outn VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, light load on the latch
Xian sa outn VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ small, light load on the latch
Xibp sb outp VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ small, light load on the latch
Xibn sb outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ small, light load on the latch

* SR LATCH
* sa rises when INP is above INN and sets the latch.
Xq1p nor_a sb VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ NOR series pair
Xq2p latch_a latch_b nor_a VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ NOR series pair
Xq1n latch_a sb VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ NOR
Xq2n latch_a latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ NOR
Xb1p nor_b sa VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ NOR series pair
Xb2p latch_b latch_a nor_b VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ NOR series pair
Xb1n latch_b sa VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ NOR
Xb2n latch_b latch_a VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ NOR

* OUTPUT BUFFER
Xobp CMP latch_b VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ drives the wire to the sequencer
Xobn CMP latch_b VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ drives the wire to the sequencer
Xodp spare latch_a VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ dummy, equal load on both latch outputs
Xodn spare latch_a VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ dummy, equal load on both latch outputs
Cw_cmp CMP VSS 20f $ wire load estimate
.ends comparator

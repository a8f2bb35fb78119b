.subckt mon_ref VDD VSS MON DATA NREF SLEEP

* DATA BUFFER
* Two NOR gates in place of inverters take both steering devices off in standby, so the step
* current stops while the IREF line stays biased.
Xnor1p mid1 SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ series pair, twice the inverter width
Xnor1q datab DATA mid1 VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=1 $ keeps DATA load low
Xnor1n datab DATA VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1 $ keeps DATA load low
Xnor1s datab SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=1
Xnor2p mid2 SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ series pair, drives the MON switch gate
Xnor2q datad datab mid2 VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ series pair, drives the MON switch gate
Xnor2n datad datab VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1 $ drives the MON switch gate
Xnor2s datad SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=1
Xslpn awake SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=1 $ minimum, static
Xslpp awake SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m=1

* MIRROR, 20 AND 180 UNITS OF W/L 1/8 AGAINST THE 11 OF THE IREF DIODE IN BIAS_GEN
* Each group is one multi-finger device of 1 um fingers, so every group has the unit's
* current per um and a mismatch draw that scales with its own area.
Xbase base NREF VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 nf=20 ad=3.05 as=3.05 pd=12.76 ps=12.76 $ 200/11 uA, always on while awake
Xbasesw MON awake base VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=1 $ standby switch, about 5 mV at 18 uA, like the step's Xon
Xstep step NREF VSS VSS sky130_fd_pr__nfet_01v8 w=180 l=8 nf=180 ad=26.25 as=26.25 pd=105.3 ps=105.3 $ 1800/11 uA, steered by DATA

* STEERING PAIR
* The step current is steered rather than gated, so the mirror gate holds its voltage and the edge is fast.
* The step node still moves by up to 0.3 V (ff_hot), which kicks the mirror gate by about 1 mV through Cgd.
Xon MON datad step VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ wide, so the step device keeps its Vds near the diode
Xdump VDD datab step VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=1 $ matches Xon so the step node moves little
.ends mon_ref

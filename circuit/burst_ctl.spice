.subckt burst_ctl VDD VSS VDDIO BEN READY BONM BOFFM BONB BOFFB CLAMPG

* INPUT GATE
* BEN passes only while the driver is ready, because a burst on a waking VCASN would overshoot.
Xin1n BENB BEN NBEN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter width
Xin1r NBEN READY VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ series pair, twice the inverter width
Xin1p BENB BEN VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xin1q BENB READY VDD VDD sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58
Xin2n BENI BENB VSS VSS sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 nf=1 ad=1.305 as=1.305 pd=9.58 ps=9.58 $ drives the level shifter and the steering chains
Xin2p BENI BENB VDD VDD sky130_fd_pr__pfet_01v8 w=11 l=0.15 nf=1 ad=3.19 as=3.19 pd=22.58 ps=22.58

* MOD STEERING DRIVERS
* Every driver rises fast and falls slowly, and BOFFM has one stage more than BONM. One device of
* each steering pair is then always on, so the tail drain never collapses and the mirror gate
* sees no kick at either burst edge.
Xonm1n ONM1 BENI VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ skewed, BONM falls late
Xonm1p ONM1 BENI VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xonm2n BONM ONM1 VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ skewed, 0.65 pF of steering gate
Xonm2p BONM ONM1 VDD VDD sky130_fd_pr__pfet_01v8 w=46 l=0.15 nf=1 ad=13.34 as=13.34 pd=92.58 ps=92.58
Xoffm1n OFFM1 BENI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ skewed, BOFFM rises early
Xoffm1p OFFM1 BENI VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xoffm2n OFFM2 OFFM1 VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ fanout 4 toward BOFFM
Xoffm2p OFFM2 OFFM1 VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xoffm3n BOFFM OFFM2 VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ skewed, 0.3 pF of steering gate
Xoffm3p BOFFM OFFM2 VDD VDD sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* BIAS STEERING DRIVERS
Xonb1n ONB1 BENI VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed, BONB falls late
Xonb1p ONB1 BENI VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xonb2n BONB ONB1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed, 0.2 pF of steering gate
Xonb2p BONB ONB1 VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58
Xoffb1n OFFB1 BENI VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ skewed, BOFFB rises early
Xoffb1p OFFB1 BENI VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xoffb2n OFFB2 OFFB1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fanout 4 toward BOFFB
Xoffb2p OFFB2 OFFB1 VDD VDD sky130_fd_pr__pfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78
Xoffb3n BOFFB OFFB2 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ skewed, 0.2 pF of steering gate
Xoffb3p BOFFB OFFB2 VDD VDD sky130_fd_pr__pfet_01v8 w=18 l=0.15 nf=1 ad=5.22 as=5.22 pd=36.58 ps=36.58

* LEVEL SHIFTER TO VDDIO
* The clamp releases on the fast pull-down of LSB followed by one VDDIO inverter. The pull-downs
* are wide because their gates see only VDD, 1.62 V at ss_cold.
Xlsdn LSB BENI VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ overpowers lsup at VDD 1.62 V
Xlsdnb LS BENB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches lsdn
Xlsup LSB LS VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ weak, so the pull-down wins fast
Xlsupb LS LSB VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches lsup

* CLAMP GATE DRIVER
Xclampn CLAMPG LSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=6 l=0.5 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 0.1 pF of clamp gate in about 0.3 ns
Xclampp CLAMPG LSB VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
Xlsload VDDIO LS VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=16 l=0.5 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ dummy gate, matches the load on LSB

* WIRE LOADS
Cw_bonm BONM VSS 30f $ wire load estimate
Cw_boffm BOFFM VSS 30f $ wire load estimate
Cw_bonb BONB VSS 30f $ wire load estimate
Cw_boffb BOFFB VSS 30f $ wire load estimate
Cw_clampg CLAMPG VSS 30f $ wire load estimate
.ends burst_ctl

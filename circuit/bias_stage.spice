.subckt bias_stage VDD VSS IBIAS BONB BOFFB VCASN OUT OUTB

* MIRROR DIODE AND ITS REPLICA STACK
* As in mod_stage, the diode's drain sits under one finger of the on-state steering device and
* of the cascode, and every device on that path is 50 fingers of its replica.
Xdiode XD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one finger of the tail
Xrepsteer XS VDD XD VSS sky130_fd_pr__nfet_01v8 w=1.6 l=0.15 nf=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 $ one finger of steeron, gate at the driven high level
Xrepcas IBIAS VCASN XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=0.7 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ one finger of the cascode

* TAIL, 50 FINGERS
* The tail gates are the bypass.
Xtail T IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=80 l=0.2 nf=10 ad=11.6 as=11.6 pd=26.9 ps=26.9 m=5 $ 0.4 mm, 63 uA a finger at full scale

* BURST STEERING
Xsteeron SO BONB T VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=10 ad=2.32 as=2.32 pd=6.4 ps=6.4 m=5 $ 80 um, 0.08 V at 3.15 mA at ss, 85 C and 1.62 V
Xsteeroff SB BOFFB T VSS sky130_fd_pr__nfet_01v8 w=16 l=0.15 nf=10 ad=2.32 as=2.32 pd=6.4 ps=6.4 m=5 $ matches steeron, so T holds still at burst edges

* CASCODES
Xcascode OUT VCASN SO VSS sky130_fd_pr__nfet_g5v0d10v5 w=84 l=0.7 nf=10 ad=12.18 as=12.18 pd=30 ps=30 m=5 $ same current density as the mod cascodes
Xcascodeb OUTB VCASN SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=84 l=0.7 nf=10 ad=12.18 as=12.18 pd=30 ps=30 m=5 $ matches cascode
.ends bias_stage

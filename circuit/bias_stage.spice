.subckt bias_stage VSS IBIAS BONB BOFFB VCASN OUT OUTB

* MIRROR DIODE AND ITS REPLICA STACK
Xdiode XD IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=0.2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one tail unit
Xrepdrop XS VCASN XD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches the steering drop at 63 uA
Xrepcas IBIAS VCASN XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8.4 l=0.7 nf=1 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ 1:50 of the cascode

* TAIL, 50 UNITS
* The tail gates are the bypass.
Xtail T IBIAS VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=14.5 pd=32.9 ps=32.9 m=4 $ 50 diode units, 0.4 mm in 40 fingers; the diode dominates the ratio mismatch

* BURST STEERING
Xsteeron SO BONB T VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ equal drops on both sides, so T holds still at burst edges
Xsteeroff SB BOFFB T VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ matches steeron

* CASCODES
Xcascode OUT VCASN SO VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 m=15 $ same current density as the mod cascodes
Xcascodeb OUTB VCASN SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 m=15 $ matches cascode

* WIRE LOADS
Cw_out OUT VSS 30f $ wire load estimate, to the mod_stage cascodes
Cw_outb OUTB VSS 30f $ wire load estimate, to the mod_stage cascodes
.ends bias_stage

.subckt mod_stage VDD VSS VDDIO IMOD D DB BONM BOFFM CLAMPG VCASN OUT OUTB

* MIRROR DIODE AND ITS REPLICA STACK
* The diode's drain sits under one finger of each device on the on-state path (steering, switch,
* cascode), with the same gate voltages, so it runs at the tail's drain voltage. Every device on
* that path is 100 fingers of its replica, so the 1:100 ratio holds to the finger.
Xdiode XD IMOD VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.2 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ one finger of the tail
Xrepsteer XR VDD XD VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ one finger of steeron, gate at the driven high level
Xrepswitch XS VDD XR VSS sky130_fd_pr__nfet_01v8 w=2.5 l=0.15 nf=1 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ one finger of switch
Xrepcas IMOD VCASN XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16.8 l=0.7 nf=1 ad=4.872 as=4.872 pd=34.18 ps=34.18 $ one finger of the cascode

* TAIL, 100 FINGERS
* The tail gates (about 3 pF) are the only bypass, because any more would stretch a 2 uA
* code step past 20 ns.
Xtail T IMOD VSS VSS sky130_fd_pr__nfet_01v8 w=130 l=0.2 nf=10 ad=18.85 as=18.85 pd=41.9 ps=41.9 m=10 $ 1.3 mm, 126 uA a finger at full scale

* BURST STEERING
Xsteeron S BONM T VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=4.35 pd=8.7 ps=8.7 m=10 $ 300 um, 0.06 V at 12.6 mA at ss, 85 C and 1.62 V
Xsteeroff SB BOFFM T VSS sky130_fd_pr__nfet_01v8 w=30 l=0.15 nf=10 ad=4.35 as=4.35 pd=8.7 ps=8.7 m=4 $ drop of steeron plus switch, so T holds still at burst edges

* DATA SWITCH PAIR
Xswitch SO D S VSS sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=10 ad=3.625 as=3.625 pd=7.9 ps=7.9 m=10 $ 250 um, 0.11 V at 12.6 mA at ss, 85 C and 1.62 V
Xswitchb SB DB S VSS sky130_fd_pr__nfet_01v8 w=25 l=0.15 nf=10 ad=3.625 as=3.625 pd=7.9 ps=7.9 m=10 $ matches switch

* CASCODES
Xcascode OUT VCASN SO VSS sky130_fd_pr__nfet_g5v0d10v5 w=168 l=0.7 nf=10 ad=24.36 as=24.36 pd=50 ps=50 m=10 $ 1.7 mm, 7.5 uA/um at full scale, L for output resistance
Xcascodeb OUTB VCASN SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=168 l=0.7 nf=10 ad=24.36 as=24.36 pd=50 ps=50 m=10 $ matches cascode, so SB sits at SO

* VCASN RESERVOIR
* OUT falls about 2 V at burst-on and pulls its charge from VCASN through the cascode gates,
* so the gate is held by 100 pF of MIM beside the cascodes.
XCcas VCASN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 $ 100 pF

* OUT CLAMP
Xclamp OUT CLAMPG VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ empties the junction through 40 ohm in under 1 ns
.ends mod_stage

.subckt mod_stage VSS VDDIO IMOD D DB BONM BOFFM CLAMPG VCASN OUT OUTB

* MIRROR DIODE AND ITS REPLICA STACK
* The diode sits under a 1:100 replica of the cascode and of the on-state steering and switch
* drop, so its drain runs at the tail's 0.2 V and the 1:100 ratio holds over the OUT range.
Xdiode XD IMOD VSS VSS sky130_fd_pr__nfet_01v8 w=13 l=0.2 nf=1 ad=3.77 as=3.77 pd=26.58 ps=26.58 $ one tail unit
Xrepdrop XS VCASN XD VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 0.2 V at 126 uA, as steering plus switch
Xrepcas IMOD VCASN XS VSS sky130_fd_pr__nfet_g5v0d10v5 w=17 l=0.7 nf=1 ad=4.93 as=4.93 pd=34.58 ps=34.58 $ 1:100 of the cascode

* TAIL, 100 UNITS
* The tail gates (about 3 pF) are the only bypass, because any more would stretch a 2 uA
* code step past 20 ns.
Xtail T IMOD VSS VSS sky130_fd_pr__nfet_01v8 w=100 l=0.2 nf=10 ad=14.5 as=14.5 pd=32.9 ps=32.9 m=13 $ 100 diode units, 1.3 mm in 130 fingers; the diode dominates the ratio mismatch

* BURST STEERING
Xsteeron S BONM T VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=8 $ about 60 mV at 12.6 mA
Xsteeroff SB BOFFM T VSS sky130_fd_pr__nfet_01v8 w=15 l=0.15 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58 m=4 $ drop of steering plus switch, so T holds still at burst edges

* DATA SWITCH PAIR
Xswitch SO D S VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5 $ about 0.15 V at 12.6 mA with D at 1.62 V
Xswitchb SB DB S VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=5 $ matches switch

* CASCODES
Xcascode OUT VCASN SO VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 m=60 $ 1.7 mm, 7.5 uA/um at full scale, L for output resistance
Xcascodeb OUTB VCASN SB VSS sky130_fd_pr__nfet_g5v0d10v5 w=28 l=0.7 nf=1 ad=8.12 as=8.12 pd=56.58 ps=56.58 m=60 $ matches cascode, so SB sits at SO

* VCASN RESERVOIR
* OUT falls about 2 V at burst-on and pulls its charge from VCASN through the cascode gates,
* so the gate is held by 100 pF of MIM beside the cascodes.
XCcas VCASN VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=56 $ 100 pF

* OUT CLAMP
Xclamp OUT CLAMPG VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 m=2 $ empties the junction through 40 ohm in under 1 ns

* WIRE LOADS
Cw_out OUT VSS 100f $ wire load estimate, to the pad
Cw_outb OUTB VSS 100f $ wire load estimate, to the pad
.ends mod_stage

.subckt bias_gen VDD VSS VDDIO IREF IDACB IDACM IPRE ITIA IINT VCM VCASN SLEEP

* STANDBY CONTROL
Xslpn AWAKE SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static, drives a few switch gates
Xslpp AWAKE SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* REFERENCE DIODE
* The IREF net is also mon_ref's mirror gate, so the monitor reference is one mirror away
* from the reference current. Every NMOS here uses the same 1 um by 8 um finger as mon_ref.
Xnref IREF IREF VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=8 nf=11 ad=1.74 as=1.74 pd=7.54 ps=7.54 $ 11 fingers of 0.91 uA, 88 um2 for matching
Cref IREF VSS 1p $ bench pin and route

* SWITCHED MIRROR GATE
* The IREF line stays biased in standby, so it needs no recharge at wake. The DAC sinks and the
* PMOS distribution hang on a copy of it behind a pass gate, which carries no DC current and so
* adds no mirror error, and a pull-down turns them off.
Xgaten NREFS AWAKE IREF VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ low VT, IREF sits near 0.8 V and VDD can be 1.62 V
Xgatep NREFS SLEEP IREF VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum lvt length
Xgateoff NREFS SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ empties 2.3 pF of sink gates

* DAC REFERENCE SINKS
Xndacb IDACB NREFS VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=8 nf=11 ad=1.74 as=1.74 pd=7.54 ps=7.54 $ 1:1, sets the bias DAC unit
Xndacm IDACM NREFS VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=8 nf=11 ad=1.74 as=1.74 pd=7.54 ps=7.54 $ 1:1, sets the modulation DAC unit

* PMOS DISTRIBUTION
Xnpd VPB NREFS VSS VSS sky130_fd_pr__nfet_01v8 w=11 l=8 nf=11 ad=1.74 as=1.74 pd=7.54 ps=7.54 $ 10 uA into the PMOS diode
Xppd VPB VPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ about 0.3 V overdrive at 10 uA
Xppre IPRE VPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 m=2 $ 20 uA predriver tail reference
Xptia ITIA VPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA TIA reference
Xpint IINT VPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA integrator reference
Xpcas NC1 VPB VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 10 uA into the thick-oxide reference
Xcvpb VPB VDD sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5 m=2 $ 2 pF against output kicks, two units within the 30 um limit, bottom plate on VDD
Xvpboff VPB AWAKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ holds every PMOS source off in standby
Xipreoff IPRE SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, leaks little into the 20 uA diode
Xitiaoff ITIA SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, leaks little into the 10 uA diode
Xiintoff IINT SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long, leaks little into the 10 uA diode

* COMMON-MODE REFERENCE
* VCM drives gates only, so a plain divider is enough; the MIM keeps it quiet.
Xcmsw VCMT SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, drops about 3 mV of the 0.9 V
Xrcm1 VCMT VCM VSS sky130_fd_pr__res_high_po w=0.35 l=105 $ 100 kohm, 9 uA through the pair at 1.8 V
Xrcm2 VCM VSS VSS sky130_fd_pr__res_high_po w=0.35 l=105 $ matched half
Xccm VCM VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF

* CASCODE BIAS REPLICA
* A thick-oxide diode at the output cascodes' current density sits on a resistor that stands
* for the tail, steering and switch drops (0.33 V), so the stack keeps 0.8 V of compliance.
* The replica runs at 300 uA because VCASN is discharged in standby and must recharge its
* 100 pF within the wake time; its conductance also sets the final approach (0.2 us).
Xnhv NC1 NC1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 10 uA thick-oxide reference diode
Xnhv2 NP1 NC1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 1:10, 100 uA replica current
Xphv1 NP1 NP1 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ VDDIO mirror diode
Xphv2 VCASN NP1 VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 nf=3 ad=23.2 as=23.2 pd=161.16 ps=161.16 $ 1:3, 300 uA slews the 100 pF on VCASN in about 0.6 us at wake
Xncr VCASN VCASN NCS VSS sky130_fd_pr__nfet_g5v0d10v5 w=12 l=0.5 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 $ same density as the mod cascodes at 12.6 mA
Xrcs NCS VSS VSS sky130_fd_pr__res_high_po w=6 l=20 $ 1.1 kohm, 0.33 V at 300 uA

* CASCODE BIAS IN STANDBY
* A floating VCASN would leak up toward VDDIO through the replica PMOS and overstress the core
* devices under the cascodes, so it is pulled to VSS. The VDDIO mirror is held off through its
* own level shifter, so the pull-down carries no current.
Xcasoff VCASN SLEEP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide, its gate sees only 1.62 V at ss_cold; empties 100 pF well within 1 us
Xlsn LSN SLEEP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers lsa with a 1.62 V gate
Xlsnb LSP AWAKE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches lsn
Xlsa LSN LSP VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so the pull-down wins
Xlsb LSP LSN VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches lsa
Xnpoff NP1 LSN VDDIO VDDIO sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ ties the mirror gate to VDDIO in standby

* WIRE LOADS
Cw_ipre IPRE VSS 30f $ route to predriver
Cw_itia ITIA VSS 30f $ route to tia
Cw_iint IINT VSS 30f $ route to integrator
Cw_iref IREF VSS 30f $ route to mon_ref
Cw_idacb IDACB VSS 20f $ route to bias DAC
Cw_idacm IDACM VSS 20f $ route to modulation DAC
Cw_vcm VCM VSS 50f $ route to tia and swap
Cw_vcasn VCASN VSS 50f $ route to the output cascodes
.ends bias_gen

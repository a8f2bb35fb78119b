.subckt predriver VDD VSS DP DN TXCAL CALSEL IPRE D DB DATA SLEEP

* TERMINATION
XRterm DP DN VSS sky130_fd_pr__res_high_po w=10 l=1.8 $ 100 ohm

* TAIL BIAS
Xbias IPRE IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 uA
Xtaila TA IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ 160 uA at 5 uA/um, saturated near 0.1 V
Xtailb TB IPRE VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=8 $ matches taila

* INPUT STAGES
* Two stages with swapped inputs feed the D and DB chains, one each, so the chains are loaded
* alike. Their outputs still reach the squaring threshold at different times, which the
* cross-coupled pair below takes out.
* The pairs are low-VT to keep the tails in saturation at 0.8 V of common mode and -40 C.
Xina DIA DP TA VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ low density keeps the tail near 0.1 V at 0.8 V CM, ss_cold
Xinab OA DN TA VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches ina
Xloada DIA DIA VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ wide, so the balanced output stays near mid-supply
Xloadab OA DIA VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches loada
Xinb DIB DN TB VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches ina
Xinbb OB DP TB VSS sky130_fd_pr__nfet_01v8_lvt w=32 l=0.15 nf=1 ad=9.28 as=9.28 pd=64.58 ps=64.58 $ matches ina
Xloadb DIB DIB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches loada
Xloadbb OB DIB VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ matches loada

* LOGIC LEVEL
Xsqan NA OA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ threshold near the stage's balanced output
Xsqap NA OA VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xsqbn NB OB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches sqa
Xsqbp NB OB VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
* The two squaring inverters meet their stage outputs at different levels, so one chain can lead
* the other by 0.15 ns at ff_hot and more at the minimum input. The cross-coupled pair holds NA and
* NB complementary until both inverters have switched, and the chains then leave together.
Xlatan NA NB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as strong as sqa, so one inverter alone cannot flip it
Xlatap NA NB LATV VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
Xlatbn NB NA VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches latan
Xlatbp NB NA LATV VDD sky130_fd_pr__pfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* CALIBRATION MUX
Xcalsn CALSELB CALSEL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ static during a burst
Xcalsp CALSELB CALSEL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xtxcn TXCALB TXCAL VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 12.5 MHz only
Xtxcp TXCALB TXCAL VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xmuxan MA CALSELB NA VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ equal on-resistance up and down
Xmuxap MA CALSEL NA VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmuxatn MA CALSEL TXCALB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches muxa
Xmuxatp MA CALSELB TXCALB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmuxbn MB CALSELB NB VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches muxa
Xmuxbp MB CALSEL NB VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xmuxbtn MB CALSEL TXCAL VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches muxa
Xmuxbtp MB CALSELB TXCAL VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TAPER TO D
* The last stage has a strong PMOS and a weak NMOS, so D and DB cross near 1.2 V and the
* switch pair never turns fully off at a data edge.
Xda1n DA1 MA VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fanout near 4
Xda1p DA1 MA VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xda2n DA2 DA1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ fanout near 4
Xda2p DA2 DA1 VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=0.15 nf=1 ad=5.075 as=5.075 pd=35.58 ps=35.58
Xda3n D DA2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ skewed, 0.4 pF of switch gate
Xda3p D DA2 VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.15 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58

* TAPER TO DB
Xdb1n DB1 MB VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches da1
Xdb1p DB1 MB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Xdb2n DB2 DB1 VSS VSS sky130_fd_pr__nfet_01v8 w=7.5 l=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58 $ matches da2
Xdb2p DB2 DB1 VDD VDD sky130_fd_pr__pfet_01v8 w=17.5 l=0.15 nf=1 ad=5.075 as=5.075 pd=35.58 ps=35.58
Xdb3n DB DB2 VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches da3
Xdb3p DB DB2 VDD VDD sky130_fd_pr__pfet_01v8 w=55 l=0.15 nf=1 ad=15.95 as=15.95 pd=110.58 ps=110.58

* DATA COPY
* DATA taps DA1 and the same load hangs on DB1, to keep the two chains equal.
Xdc1n DC1 DA1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fanout near 4
Xdc1p DC1 DA1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Xdc2n DATA DC1 VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 90 fF of logic plus wire
Xdc2p DATA DC1 VDD VDD sky130_fd_pr__pfet_01v8 w=6 l=0.15 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
Xdd1n DD1 DB1 VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ dummy, matches dc1
Xdd1p DD1 DB1 VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* STANDBY
* With the tails off, the mirror loads and the pairs leak equal currents and would leave OA and
* OB anywhere, with the squaring inverters conducting. Both are pulled to VDD, because a pull-down
* on either would draw current from the other stage's load through the input pair. NA and NB then
* both rest low, so the cross-coupled pair loses its pull-up in standby instead of fighting them.
Xslpn awake SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
Xslpp awake SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xoaoff OA awake VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, about 1 fF on OA
Xoboff OB awake VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matches oaoff
Xlatoff LATV SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=12 l=0.15 nf=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ four times the pair's PMOS, so the pair keeps most of its strength

* WIRE LOADS
Cw_d D VSS 30f $ wire load estimate
Cw_db DB VSS 30f $ wire load estimate
Cw_data DATA VSS 60f $ wire load estimate, three blocks
.ends predriver

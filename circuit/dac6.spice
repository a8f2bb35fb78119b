.subckt dac6 VDD VSS IREFP B0 B1 B2 B3 B4 B5 IOUT SLEEP unit=1
* REFERENCE
Xref IREFP IREFP VDD VDD sky130_fd_pr__pfet_01v8 w=20 l=4 nf=10 ad=3.19 as=3.19 pd=14.19 ps=14.19 $ ten unit fingers at 10 uA, about 0.3 V overdrive

* BINARY-WEIGHTED SOURCES AND STEERING
* Every source is built of the same 2 um by 4 um finger as the reference, because fingers of
* other widths carry visibly different current per um and broke monotonicity. Off bits dump to
* VSS, so no source ever collapses. The low-VT switches keep the source drains near
* 0.9 V, because a standard PMOS with its gate at VSS would need about 1.2 V there.
* Each source is one instance with all its fingers, because the PDK scales its mismatch by the
* width of one instance and copies made with m share one draw.
Xsrc0 S0 IREFP VDD VDD sky130_fd_pr__pfet_01v8 w={2*1*unit} l=4 nf={1*unit} ad={0.29*(1*unit+1)} as={0.29*(1*unit+1)} pd={1.29*(1*unit+1)} ps={1.29*(1*unit+1)} $ one 1 uA finger per unit, long, so 0.3 V of overdrive keeps the carry step within 0.5 LSB
Xon0 IOUT B0N S0 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,0.5*unit)} l=0.35 ad={0.29*max(0.42,0.5*unit)} as={0.29*max(0.42,0.5*unit)} pd={2*max(0.42,0.5*unit)+0.58} ps={2*max(0.42,0.5*unit)+0.58} $ minimum length of the low-VT PMOS
Xoff0 VSS B0 S0 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,0.5*unit)} l=0.35 ad={0.29*max(0.42,0.5*unit)} as={0.29*max(0.42,0.5*unit)} pd={2*max(0.42,0.5*unit)+0.58} ps={2*max(0.42,0.5*unit)+0.58}
Xsrc1 S1 IREFP VDD VDD sky130_fd_pr__pfet_01v8 w={2*2*unit} l=4 nf={2*unit} ad={0.29*(2*unit+1)} as={0.29*(2*unit+1)} pd={1.29*(2*unit+1)} ps={1.29*(2*unit+1)} $ weight 2
Xon1 IOUT B1N S1 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,1.0*unit)} l=0.35 ad={0.29*max(0.42,1.0*unit)} as={0.29*max(0.42,1.0*unit)} pd={2*max(0.42,1.0*unit)+0.58} ps={2*max(0.42,1.0*unit)+0.58}
Xoff1 VSS B1 S1 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,1.0*unit)} l=0.35 ad={0.29*max(0.42,1.0*unit)} as={0.29*max(0.42,1.0*unit)} pd={2*max(0.42,1.0*unit)+0.58} ps={2*max(0.42,1.0*unit)+0.58}
Xsrc2 S2 IREFP VDD VDD sky130_fd_pr__pfet_01v8 w={2*4*unit} l=4 nf={4*unit} ad={0.29*(4*unit+1)} as={0.29*(4*unit+1)} pd={1.29*(4*unit+1)} ps={1.29*(4*unit+1)} $ weight 4
Xon2 IOUT B2N S2 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,2.0*unit)} l=0.35 ad={0.29*max(0.42,2.0*unit)} as={0.29*max(0.42,2.0*unit)} pd={2*max(0.42,2.0*unit)+0.58} ps={2*max(0.42,2.0*unit)+0.58}
Xoff2 VSS B2 S2 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,2.0*unit)} l=0.35 ad={0.29*max(0.42,2.0*unit)} as={0.29*max(0.42,2.0*unit)} pd={2*max(0.42,2.0*unit)+0.58} ps={2*max(0.42,2.0*unit)+0.58}
Xsrc3 S3 IREFP VDD VDD sky130_fd_pr__pfet_01v8 w={2*8*unit} l=4 nf={8*unit} ad={0.29*(8*unit+1)} as={0.29*(8*unit+1)} pd={1.29*(8*unit+1)} ps={1.29*(8*unit+1)} $ weight 8
Xon3 IOUT B3N S3 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,4.0*unit)} l=0.35 ad={0.29*max(0.42,4.0*unit)} as={0.29*max(0.42,4.0*unit)} pd={2*max(0.42,4.0*unit)+0.58} ps={2*max(0.42,4.0*unit)+0.58}
Xoff3 VSS B3 S3 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,4.0*unit)} l=0.35 ad={0.29*max(0.42,4.0*unit)} as={0.29*max(0.42,4.0*unit)} pd={2*max(0.42,4.0*unit)+0.58} ps={2*max(0.42,4.0*unit)+0.58}
Xsrc4 S4 IREFP VDD VDD sky130_fd_pr__pfet_01v8 w={2*16*unit} l=4 nf={16*unit} ad={0.29*(16*unit+1)} as={0.29*(16*unit+1)} pd={1.29*(16*unit+1)} ps={1.29*(16*unit+1)} $ weight 16
Xon4 IOUT B4N S4 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,8.0*unit)} l=0.35 ad={0.29*max(0.42,8.0*unit)} as={0.29*max(0.42,8.0*unit)} pd={2*max(0.42,8.0*unit)+0.58} ps={2*max(0.42,8.0*unit)+0.58}
Xoff4 VSS B4 S4 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,8.0*unit)} l=0.35 ad={0.29*max(0.42,8.0*unit)} as={0.29*max(0.42,8.0*unit)} pd={2*max(0.42,8.0*unit)+0.58} ps={2*max(0.42,8.0*unit)+0.58}
Xsrc5 S5 IREFP VDD VDD sky130_fd_pr__pfet_01v8 w={2*32*unit} l=4 nf={32*unit} ad={0.29*(32*unit+1)} as={0.29*(32*unit+1)} pd={1.29*(32*unit+1)} ps={1.29*(32*unit+1)} $ weight 32
Xon5 IOUT B5N S5 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,16.0*unit)} l=0.35 ad={0.29*max(0.42,16.0*unit)} as={0.29*max(0.42,16.0*unit)} pd={2*max(0.42,16.0*unit)+0.58} ps={2*max(0.42,16.0*unit)+0.58}
Xoff5 VSS B5 S5 VDD sky130_fd_pr__pfet_01v8_lvt w={max(0.42,16.0*unit)} l=0.35 ad={0.29*max(0.42,16.0*unit)} as={0.29*max(0.42,16.0*unit)} pd={2*max(0.42,16.0*unit)+0.58} ps={2*max(0.42,16.0*unit)+0.58}

* BIT INVERTERS
Xinvn0 B0N B0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, drives two small gates
Xinvp0 B0N B0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn1 B1N B1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp1 B1N B1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn2 B2N B2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp2 B2N B2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn3 B3N B3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp3 B3N B3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn4 B4N B4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp4 B4N B4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xinvn5 B5N B5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
Xinvp5 B5N B5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* STANDBY
* The output is pulled to VSS so that the output-stage mirror turns off at once instead of
* decaying through its diode.
Xslpn AWAKE SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, static
Xslpp AWAKE SLEEP VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
Xrefoff IREFP AWAKE VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds the sources off while the sink is off
Xoutoff IOUT SLEEP VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, for little leakage from the mirror gate

* WIRE LOAD
Cw_iout IOUT VSS 20f $ route to the output-stage mirror
.ends dac6

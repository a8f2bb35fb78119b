duiker-beam wake bench

* OPTIONS
.options method=gear maxord=2

* PARAMETERS
* The circuit runs awake with the sequencer in reset, which gives the final bias currents, then
* enters standby long enough to discharge VCASN, with BEN high throughout. SLEEP falls between
* CLK edges, READY rises 80 rising CLK edges later and lets the burst through, and the data
* source starts four periods before so that a rising data edge meets READY.
.param tbit=5n tedge=200p tclk=40n
.param tsleep=300n trst=400n twake=1290n tdata=4420.3n tstop=4800n
.param vcm=0.8 vswing=0.2
.param aging=0

* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvld VLD 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u

* DATA, 100 MHz FROM 50 OHM, IDLE LOW UNTIL tdata
vdp DPS 0 PULSE({vcm-vswing} {vcm+vswing} {tdata} {tedge} {tedge} {tbit-tedge} {2*tbit})
vdn DNS 0 PULSE({vcm+vswing} {vcm-vswing} {tdata} {tedge} {tedge} {tbit-tedge} {2*tbit})
rdp DPS DP 50
rdn DNS DN 50

* BURST ENABLE HELD HIGH THROUGH THE WAKE
vben BENS 0 {vdd}
rben BENS BEN 50

* CLOCK, 25 MHz FROM 50 OHM, RUNNING FOR THE READY COUNT
vclk CLKS 0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk CLKS CLK 50

* RESET, CALIBRATION IDLE, STANDBY
vrst RSTS 0 PWL(0 0 {trst} 0 {trst+tedge} {vdd})
rrst RSTS RST_N 50
rcal CAL 0 50
vsleep SLEEPS 0 PWL(0 0 {tsleep} 0 {tsleep+tedge} {vdd} {twake} {vdd} {twake+tedge} 0)
rsleep SLEEPS SLEEP 50

* CODES AT THE LOCK POINT, LOADED AT RESET
.include benches/lock_codes.spice
xinit VDD 0 BI0 BI1 BI2 BI3 BI4 BI5 MI0 MI1 MI2 MI3 MI4 MI5 lock_codes aging={aging}

* SEQUENCER
.include benches/sequencer.spice
xsequencer VDD 0 CLK RST_N CAL CMP SLEEP BI0 BI1 BI2 BI3 BI4 BI5 MI0 MI1 MI2 MI3 MI4 MI5
+ BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 TXCAL CALSEL ERMODE INTRST HOLD LOCKED AT_LIMIT READY sequencer

* DUT
.include circuit/duiker_beam.spice
xdut VDD 0 VDDIO DP DN BEN IREF MON OUT OUTB CLK TXCAL CALSEL ERMODE INTRST HOLD
+ BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 CMP SLEEP READY duiker_beam

* LASER AND DUMP
.include benches/vcsel.spice
xlaser VLD OUT MON VDD 0 ILD PO vcsel aging={aging}
xdump OUTB VLD dump

.tran 1n {tstop} 0 5n

.control
set num_threads=1
save v(ild) v(sleep) v(ready) v(dp) v(dn) v(xdut.vcasn) @m.xdut.xdac_bias.xsrc5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac_mod.xsrc5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtia.xtail1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xintegrator.xtaila1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmon_ref.xbase.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpredriver.xtaila.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias_gen.xncr.msky130_fd_pr__nfet_g5v0d10v5[id]
run
let dac_bias = abs(@m.xdut.xdac_bias.xsrc5.msky130_fd_pr__pfet_01v8[id])
let dac_mod = abs(@m.xdut.xdac_mod.xsrc5.msky130_fd_pr__pfet_01v8[id])
let tia_tail = abs(@m.xdut.xtia.xtail1.msky130_fd_pr__nfet_01v8[id])
let integrator_tail = abs(@m.xdut.xintegrator.xtaila1.msky130_fd_pr__nfet_01v8[id])
let mon_ref_unit = abs(@m.xdut.xmon_ref.xbase.msky130_fd_pr__nfet_01v8[id])
let predriver_tail = abs(@m.xdut.xpredriver.xtaila.msky130_fd_pr__nfet_01v8[id])
let vcasn_replica = abs(@m.xdut.xbias_gen.xncr.msky130_fd_pr__nfet_g5v0d10v5[id])
let vcasn = v(xdut.vcasn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata wake.dat v(ild) v(sleep) v(ready) v(dp) v(dn) vcasn dac_bias dac_mod tia_tail integrator_tail mon_ref_unit predriver_tail vcasn_replica
.endc
.end

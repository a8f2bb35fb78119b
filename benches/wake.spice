duiker-beam wake bench

* OPTIONS
.options method=gear maxord=2

* PARAMETERS
* The record starts in standby from its operating point, so every bias node starts fully
* discharged, with BEN high throughout. SLEEP falls between CLK edges, and READY rises half a
* nanosecond after the 80th rising CLK edge after it, as the sequencer's output did in
* co-simulation. The data source starts four periods before that edge, so that a rising data
* edge comes just ahead of READY.
.param tbit=5n tedge=200p tclk=40n
.param twake=50n tcount={twake+10n+79*tclk} tready={tcount+0.45n} tdata={tcount-39.7n}
.param tstop={tcount+340n}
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

* CLOCK, 25 MHz FROM 50 OHM, RUNNING THROUGH THE WAKE
vclk CLKS 0 PULSE(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk CLKS CLK 50

* STANDBY
* vstandby at 0 holds SLEEP low for the awake run that gives the final values.
vsleepwave SLEEPWAVE 0 PWL(0 1 {twake} 1 {twake+tedge} 0)
vstandby STANDBY 0 1
bsleep SLEEPS 0 V = {vdd}*v(SLEEPWAVE)*v(STANDBY)
rsleep SLEEPS SLEEP 50

* SEQUENCER OUTPUTS
* READY and the calibration outputs are stimuli at the levels that the sequencer drives with no
* window running. The logic bench checks the 80-edge count and these levels. READY has the
* sequencer port's drive (benches/sequencer.spice).
vready READYS 0 PWL(0 0 {tready} 0 {tready+100p} {vdd})
rready READYS READY 3.3k
rtxcal TXCAL 0 1k
rcalsel CALSEL 0 1k
rermode ERMODE 0 1k
rintrst INTRST VDD 1k
rhold HOLD 0 1k

* CODES AT THE LOCK POINT
.include benches/lock_codes.spice
xcodes VDD 0 BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 lock_codes aging={aging}

* DUT
.include circuit/duiker_beam.spice
xdut VDD 0 VDDIO DP DN BEN IREF MON OUT OUTB CLK TXCAL CALSEL ERMODE INTRST HOLD
+ BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 CMP SLEEP READY duiker_beam
ccmp CMP 0 5f

* LASER AND DUMP
.include benches/vcsel.spice
xlaser VLD OUT MON VDD 0 ILD PO vcsel aging={aging}
xdump OUTB VLD dump

.tran 1n {tstop} 0 5n

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(ild) v(sleep) v(ready) v(dp) v(dn) v(xdut.vcasn) @m.xdut.xdac_bias.xsrc5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac_mod.xsrc5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtia.xtail1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xintegrator.xtaila1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmon_ref.xbase.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpredriver.xtaila.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias_gen.xncr.msky130_fd_pr__nfet_g5v0d10v5[id]

* AWAKE, FOR THE FINAL VALUES
alter vstandby dc=0
tran 1n 300n 0 5n
wrdata wake_awake.dat v(sleep) @m.xdut.xdac_bias.xsrc5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac_mod.xsrc5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtia.xtail1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xintegrator.xtaila1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmon_ref.xbase.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpredriver.xtaila.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias_gen.xncr.msky130_fd_pr__nfet_g5v0d10v5[id]

* FROM STANDBY
alter vstandby dc=1
run
wrdata wake.dat v(ild) v(sleep) v(ready) v(dp) v(dn) v(xdut.vcasn) @m.xdut.xdac_bias.xsrc5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac_mod.xsrc5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtia.xtail1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xintegrator.xtaila1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmon_ref.xbase.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpredriver.xtaila.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias_gen.xncr.msky130_fd_pr__nfet_g5v0d10v5[id]
.endc
.end

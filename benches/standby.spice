duiker-beam standby bench

* OPTIONS
.options method=gear maxord=2

* PARAMETERS
* A 100 MHz burst runs until SLEEP rises, the data source idles 20 ns later, and BEN stays high
* through the standby, where it must be ignored.
.param tbit=5n tedge=200p
.param tready=100n tsleep=400n tdata_stop=420n tstop=3400n
.param vcm=0.8 vswing=0.2
.param aging=0

* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvld VLD 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u

* DATA, 100 MHz FROM 50 OHM, THEN IDLE LOW
* The sources stop after their last period, so that no edge breakpoint holds the time step
* short through the standby.
vdp DPS 0 PULSE({vcm-vswing} {vcm+vswing} 0 {tedge} {tedge} {tbit-tedge} {2*tbit} {floor(tdata_stop/(2*tbit)+0.5)})
vdn DNS 0 PULSE({vcm+vswing} {vcm-vswing} 0 {tedge} {tedge} {tbit-tedge} {2*tbit} {floor(tdata_stop/(2*tbit)+0.5)})
rdp DPS DP 50
rdn DNS DN 50

* BURST ENABLE HELD HIGH
vben BENS 0 {vdd}
rben BENS BEN 50

* STANDBY
vsleep SLEEPS 0 PWL(0 0 {tsleep} 0 {tsleep+tedge} {vdd})
rsleep SLEEPS SLEEP 50

* READY AND CALIBRATION INPUTS
* The sequencer's READY is a bench stimulus here, as its codes are: it rises after the reset
* release and falls with SLEEP, as the logic bench checks. CLK is stopped in standby, and INTRST
* rests high, as the sequencer holds it with no window running.
vready READYS 0 PWL(0 0 {tready} 0 {tready+tedge} {vdd} {tsleep+tedge} {vdd} {tsleep+2*tedge} 0)
rready READYS READY 1k
rclk CLK 0 50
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

.tran 1n {tstop} 0 10n

.control
set num_threads=1
save v(ild) v(sleep) i(vvdd) i(vvddio) i(vvld) v(xdut.vcasn) v(xdut.imod) v(xdut.ibias) v(xdut.xmod_stage.so) v(xdut.xmod_stage.sb) v(xdut.xbias_stage.so) v(xdut.xbias_stage.sb)
run
let ivdd = -i(vvdd)
let ivddio = -i(vvddio)
let ilaser = -i(vvld)
let vcasn = v(xdut.vcasn)
let imod = v(xdut.imod)
let ibias = v(xdut.ibias)
let mod_so = v(xdut.xmod_stage.so)
let mod_sb = v(xdut.xmod_stage.sb)
let bias_so = v(xdut.xbias_stage.so)
let bias_sb = v(xdut.xbias_stage.sb)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata standby.dat v(ild) v(sleep) ivdd ivddio ilaser vcasn imod ibias mod_so mod_sb bias_so bias_sb
.endc
.end

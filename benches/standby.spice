duiker-beam standby bench

* OPTIONS
.options method=gear maxord=2

* PARAMETERS
* CLK runs only for the reset release. A 100 MHz burst runs until SLEEP rises, the data source
* idles 20 ns later, and BEN stays high through the standby, where it must be ignored.
.param tbit=5n tedge=200p tclk=40n
.param trst=50n tclk_stop=290n tsleep=400n tdata_stop=420n tstop=3400n
.param vcm=0.8 vswing=0.2
.param aging=0

* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvld VLD 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u

* DATA, 100 MHz FROM 50 OHM, THEN IDLE LOW
vdraw DRAW 0 PULSE(-1 1 0 {tedge} {tedge} {tbit-tedge} {2*tbit})
vdrun DRUN 0 PWL(0 1 {tdata_stop} 1 {tdata_stop+tedge} 0)
bdp DPS 0 V = {vcm} + {vswing}*(v(DRAW)*v(DRUN) + v(DRUN) - 1)
bdn DNS 0 V = {vcm} - {vswing}*(v(DRAW)*v(DRUN) + v(DRUN) - 1)
rdp DPS DP 50
rdn DNS DN 50

* BURST ENABLE HELD HIGH
vben BENS 0 {vdd}
rben BENS BEN 50

* CLOCK, 25 MHz FROM 50 OHM, STOPPED LOW BEFORE SLEEP
vclkraw CLKRAW 0 PULSE(0 1 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkrun CLKRUN 0 PWL(0 1 {tclk_stop} 1 {tclk_stop+tedge} 0)
bclk CLKS 0 V = {vdd}*v(CLKRAW)*v(CLKRUN)
rclk CLKS CLK 50

* RESET, CALIBRATION IDLE, STANDBY
vrst RSTS 0 PWL(0 0 {trst} 0 {trst+tedge} {vdd})
rrst RSTS RST_N 50
rcal CAL 0 50
vsleep SLEEPS 0 PWL(0 0 {tsleep} 0 {tsleep+tedge} {vdd})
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

.tran 1n {tstop} 0 10n

.control
set num_threads=1
save v(ild) v(sleep) v(ready) i(vvdd) i(vvddio) i(vvld) v(xdut.vcasn) v(xdut.imod) v(xdut.ibias) v(xdut.xmod_stage.so) v(xdut.xmod_stage.sb) v(xdut.xbias_stage.so) v(xdut.xbias_stage.sb)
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
wrdata standby.dat v(ild) v(sleep) v(ready) ivdd ivddio ilaser vcasn imod ibias mod_so mod_sb bias_so bias_sb
.endc
.end

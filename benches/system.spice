duiker-beam system bench

* OPTIONS
.options method=gear maxord=2

* PARAMETERS
* CAL rises between CLK edges and falls cal_periods comparator periods later; CLK stops after the
* next falling edge. BEN drops after the window and rises again on a data rising edge.
* The modulation code starts code_offset from the lock point with mod_direction = 1, as the bias
* code does, and against it with mod_direction = -1. bias_fixed and mod_fixed, where not negative,
* replace the code offset from the lock point.
.param tbit=5n tedge=200p tclk=40n
.param cal_periods=64 mod_direction=1 bias_fixed=-1 mod_fixed=-1
.param trst=90n tcal=190n tcal_end={190n+cal_periods*40n} tclk_stop={tcal_end+25n}
.param tben_off={tcal_end+40n} tdata={tcal_end+50n} tben_on={tcal_end+100n} tstop={tcal_end+350n}
.param vcm=0.8 vswing=0.2
.param aging=0
.csparam tstop={tstop}

* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvld VLD 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u

* DATA, 100 MHz FROM 50 OHM, IDLE LOW DURING THE WINDOW
vdp DPS 0 PULSE({vcm-vswing} {vcm+vswing} {tdata} {tedge} {tedge} {tbit-tedge} {2*tbit})
vdn DNS 0 PULSE({vcm+vswing} {vcm-vswing} {tdata} {tedge} {tedge} {tbit-tedge} {2*tbit})
rdp DPS DP 50
rdn DNS DN 50

* BURST ENABLE
vben BENS 0 PWL(0 {vdd} {tben_off} {vdd} {tben_off+tedge} 0 {tben_on-tedge/2} 0 {tben_on+tedge/2} {vdd})
rben BENS BEN 50

* CLOCK, 25 MHz FROM 50 OHM, STOPPED AFTER THE WINDOW
vclkraw CLKRAW 0 PULSE(0 1 {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
vclkrun CLKRUN 0 PWL(0 1 {tclk_stop} 1 {tclk_stop+tedge} 0)
bclk CLKS 0 V = {vdd}*v(CLKRAW)*v(CLKRUN)
rclk CLKS CLK 50

* RESET AND CALIBRATION WINDOW
vrst RSTS 0 PWL(0 0 {trst} 0 {trst+tedge} {vdd})
rrst RSTS RST_N 50
vcal CALS 0 PWL(0 0 {tcal} 0 {tcal+tedge} {vdd} {tcal_end} {vdd} {tcal_end+tedge} 0)
rcal CALS CAL 50

* AWAKE THROUGHOUT
vsleep SLEEPS 0 0
rsleep SLEEPS SLEEP 50

* INITIAL CODES, code_offset FROM THE LOCK POINT
.include benches/lock_codes.spice
xinit VDD 0 BI0 BI1 BI2 BI3 BI4 BI5 MI0 MI1 MI2 MI3 MI4 MI5 lock_codes bias_offset={code_offset} mod_offset={mod_direction*code_offset}
+ bias_fixed={bias_fixed} mod_fixed={mod_fixed} aging={aging}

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

.control
set num_threads=1
save v(po) v(ild) v(clk) v(cal) v(ben) v(dp) v(dn) v(txcal) v(ermode) v(locked) v(at_limit) v(cmp) v(bc0) v(bc1) v(bc2) v(bc3) v(bc4) v(bc5) v(mc0) v(mc1) v(mc2) v(mc3) v(mc4) v(mc5)
tran 0.5n $&tstop
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata system.dat v(po) v(ild) v(clk) v(cal) v(ben) v(dp) v(dn) v(txcal) v(ermode) v(locked) v(at_limit) v(cmp) v(bc0) v(bc1) v(bc2) v(bc3) v(bc4) v(bc5) v(mc0) v(mc1) v(mc2) v(mc3) v(mc4) v(mc5)
.endc
.end

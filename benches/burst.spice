duiker-beam burst bench

* OPTIONS
.options method=gear maxord=2

* PARAMETERS
* BEN rises and falls just after a rising data edge, so tben and tburst are whole data periods.
* The burst holds at least 14 of them, enough for the settled cycles at 20 MHz.
.param rate_mhz=100 tedge=200p
.param tbit={0.5e-6/rate_mhz}
.param tben={2*tbit*max(1, floor(25n/tbit+0.5))}
.param tburst={2*tbit*max(14, floor(100n/tbit+0.5))}

* Each source swings vswing either side of vcm, 4*vswing peak-to-peak differential with no load.
* The two 50 ohm sources and the 100 ohm termination halve that, so vswing = 0.2 gives the
* specification's 400 mV at the pins. The termination follows the resistor corner, so the pins
* see a little more at ss_cold and a little less at ff_hot (input_pp_mv).
.param vcm=0.8 vswing=0.2

* LASER
* 8.0 mA of modulation on a new laser. A corner's own parameters override these, so a corner
* can take the aged laser at its lock point (burst_mod_code = -1).
.param aging=0 burst_mod_code=40

* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvld VLD 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u

* DATA FROM 50 OHM
vdp DPS 0 PULSE({vcm-vswing} {vcm+vswing} 0 {tedge} {tedge} {tbit-tedge} {2*tbit})
vdn DNS 0 PULSE({vcm+vswing} {vcm-vswing} 0 {tedge} {tedge} {tbit-tedge} {2*tbit})
rdp DPS DP 50
rdn DNS DN 50

* BURST ENABLE, RISING ON A DATA RISING EDGE
vben BENS 0 PULSE(0 {vdd} {tben-tedge/2} {tedge} {tedge} {tburst} 1)
rben BENS BEN 50

* CALIBRATION INPUTS IDLE
* INTRST rests high, as the sequencer holds it in reset and with no window running.
rclk CLK 0 50
rtxcal TXCAL 0 1k
rcalsel CALSEL 0 1k
rermode ERMODE 0 1k
rintrst INTRST VDD 1k
rhold HOLD 0 1k

* CODES, BIAS AT THE LOCK POINT
.include benches/lock_codes.spice
xcodes VDD 0 BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 lock_codes mod_fixed={burst_mod_code} aging={aging}

* DUT
.include circuit/duiker_beam.spice
xdut VDD 0 VDDIO DP DN BEN IREF MON OUT OUTB CLK TXCAL CALSEL ERMODE INTRST HOLD
+ BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 CMP SLEEP READY duiker_beam
ccmp CMP 0 5f

* AWAKE, READY HELD HIGH
rsleep SLEEP 0 1k
rready READY VDD 1k

* LASER AND DUMP
.include benches/vcsel.spice
xlaser VLD OUT MON VDD 0 ILD PO vcsel aging={aging}
xdump OUTBL VLD dump
vdump OUTBL OUTB 0

* ngspice does not evaluate parameter expressions in a tran command of .control, so the
* analysis stays here and .control runs it.
.tran 0.2n {tben+tburst+15n} 0 0.5n

.control
set num_threads=1
save v(ild) v(ben) v(dp) v(dn) i(vvdd) i(vvddio) i(vdump) v(xdut.vcasn) v(xdut.imod) v(xdut.xmod_stage.t)
run
let ivdd = -i(vvdd)
let ivddio = -i(vvddio)
let vcasn = v(xdut.vcasn)
let gate = v(xdut.imod)
let tail = v(xdut.xmod_stage.t)
let idump = i(vdump)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata burst.dat v(ild) v(ben) v(dp) v(dn) ivdd ivddio vcasn gate tail idump
.endc
.end

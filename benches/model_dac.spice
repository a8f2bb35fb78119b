* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvld VLD 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u

* DATA HIGH FROM 50 OHM, BEN HIGH
vdp DPS 0 1.0
vdn DNS 0 0.6
rdp DPS DP 50
rdn DNS DN 50
vben BENS 0 {vdd}
rben BENS BEN 50

* CALIBRATION INPUTS IDLE, MONITOR AT ITS LOCKED MEAN
* INTRST rests high, as the sequencer holds it in reset and with no window running.
rclk CLK 0 50
rtxcal TXCAL 0 1k
rcalsel CALSEL 0 1k
rermode ERMODE 0 1k
rintrst INTRST VDD 1k
rhold HOLD 0 1k
ipd VDD MON 100u

* CODE BITS
vbcode BCODE 0 0
vmcode MCODE 0 0
xbias_bits VDD BCODE BC0 BC1 BC2 BC3 BC4 BC5 code_bits
xmod_bits VDD MCODE MC0 MC1 MC2 MC3 MC4 MC5 code_bits

* DUT
xdut VDD 0 VDDIO DP DN BEN IREF MON OUT OUTB CLK TXCAL CALSEL ERMODE INTRST HOLD
+ BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 CMP SLEEP READY duiker_beam
ccmp CMP 0 5f

* AWAKE, READY HELD HIGH
rsleep SLEEP 0 1k
rready READY VDD 1k

* LASER ON OUT, DUMP ON OUTB
* The laser's own photodiode is tied off, so its light does not reach the TIA at DC.
vout OUTL OUT 0
xlaser VLD OUTL MONL VDD 0 ILD PO vcsel
vmonl MONL 0 {vdd/2}
xdump OUTB VLD dump

* STARTING GUESSES
* As in the dac bench, ngspice's HSPICE mode solves every point of a DC sweep from scratch, and
* plain Newton converges there only from these guesses. They do not move the solution.
.nodeset v(MON)={vdd/2} v(xdut.TOUT)={vdd/2+0.4} v(xdut.xtia.tail)={vdd/2-0.55}
.nodeset v(xdut.xtia.d1)={vdd-0.7} v(xdut.xtia.o1)={vdd-0.8}
.nodeset v(xdut.IBIAS)=0.78 v(xdut.xbias_stage.XS)=0.43 v(xdut.xbias_stage.XD)=0.37
.nodeset v(xdut.IMOD)=0.8 v(xdut.xmod_stage.XS)=0.43 v(xdut.xmod_stage.XR)=0.37 v(xdut.xmod_stage.XD)=0.32
.nodeset v(xdut.xbias_stage.SB)=1.2 v(xdut.xmod_stage.SB)=1.2
.nodeset v(xdut.xpredriver.NA)=0 v(xdut.xpredriver.NB)={vdd}

* PRECISION
* As in the dac bench, the tighter tolerance takes each directly solved point to its converged value.
.option reltol=1e-6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
* A point that no method solves fails the run instead of ending on a transient.
optran 1 1 1 0 0 0

* BIAS DAC, MODULATION AT CODE 0
dc vbcode 0 63 1
let bias_ma = 1e3*i(vout)
wrdata @FOLDER@/bias_table.dat bias_ma

* MODULATION DAC, BIAS AT CODE 0
dc vmcode 0 63 1
let mod_ma = 1e3*i(vout)
wrdata @FOLDER@/mod_table.dat mod_ma
.endc

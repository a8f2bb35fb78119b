duiker-beam DAC and output stage DC bench

* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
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
.include benches/lib/code_bits.spice
xbias_bits VDD BCODE BC0 BC1 BC2 BC3 BC4 BC5 code_bits
xmod_bits VDD MCODE MC0 MC1 MC2 MC3 MC4 MC5 code_bits

* DUT, OUT AND OUTB FORCED
.include circuit/duiker_beam.spice
xdut VDD 0 VDDIO DP DN BEN IREF MON OUT OUTB CLK TXCAL CALSEL ERMODE INTRST HOLD
+ BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 CMP SLEEP READY duiker_beam
ccmp CMP 0 5f

* AWAKE, READY HELD HIGH
rsleep SLEEP 0 1k
rready READY VDD 1k
vout OUT 0 1.5
voutb OUTB 0 1.5

* STARTING GUESSES
* In its HSPICE mode ngspice solves every point of a DC sweep from scratch, not from the point
* before. Plain Newton did not converge from zero, so every point fell back to gmin stepping. The
* nodesets are released before the last iterations and do not move the solution.
* The TIA carries the 82 uA by which the DATA-high reference exceeds the monitor, so TOUT sits
* about 0.4 V above VCM. From zero, its iterates swing between the output device off and on.
.nodeset v(MON)={vdd/2} v(xdut.TOUT)={vdd/2+0.4} v(xdut.xtia.tail)={vdd/2-0.55}
.nodeset v(xdut.xtia.d1)={vdd-0.7} v(xdut.xtia.o1)={vdd-0.8}
* mirror diodes under replica stacks
.nodeset v(xdut.IBIAS)=0.78 v(xdut.xbias_stage.XS)=0.43 v(xdut.xbias_stage.XD)=0.37
.nodeset v(xdut.IMOD)=0.8 v(xdut.xmod_stage.XS)=0.43 v(xdut.xmod_stage.XR)=0.37 v(xdut.xmod_stage.XD)=0.32
* off sides of the steering pairs
.nodeset v(xdut.xbias_stage.SB)=1.2 v(xdut.xmod_stage.SB)=1.2
* The predriver's cross-coupled pair starts balanced and is as strong as the inverters that set it.
.nodeset v(xdut.xpredriver.NA)=0 v(xdut.xpredriver.NB)={vdd}

* PRECISION
* A directly solved point stops at its first iterate within the default tolerances, which left the
* full-scale current up to 3e-6 off its converged value. The tighter tolerance costs three
* iterations a point.
.option reltol=1e-6

* MEASURES
* The sweeps and measures sit in their own file, so the tests can run them on a known sink.
.include benches/lib/dac_measure.spice
.end

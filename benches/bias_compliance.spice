bias_stage output current at 0.8 V and 1.5 V, full scale

* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}

* CASCODE BIAS FROM THE IP's GENERATOR
.include circuit/bias_gen.spice
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u
xbias_gen VDD 0 VDDIO IREF IDACB IDACM IPRE ITIA IINT VCM VCASN 0 bias_gen
vidacb IDACB 0 1.0
vidacm IDACM 0 1.0
vipre IPRE 0 0.7
vitia ITIA 0 0.7
viint IINT 0 0.7

* FULL-SCALE DAC CURRENT INTO THE MIRROR GATE, BEN HIGH
iibias VDD GATE 63u
rbon BONS BONB 50
rboff BOFFS BOFFB 50
vbon BONS 0 {vdd}
vboff BOFFS 0 0

* DUT, OUT FORCED
xdut VDD 0 GATE BONB BOFFB VCASN OUT OUTB bias_stage
vout OUT 0 1.5
voutb OUTB 0 1.5

* MEASURES
* The sweep and measures are shared with the other output stage and run by the tests on a known
* sink.
.include benches/lib/compliance_measure.spice
.end

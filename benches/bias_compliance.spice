bias_stage output current at 0.8 V and 1.5 V, full scale

* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}

* CASCODE BIAS FROM THE IP's GENERATOR
.include circuit/bias_gen.spice
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u
xbias_gen VDD 0 VDDIO IREF IDACB IDACM IPRE ITIA IINT VCM VCASN bias_gen
vidacb IDACB 0 1.0
vidacm IDACM 0 1.0
vipre IPRE 0 0.7
vitia ITIA 0 0.7
viint IINT 0 0.7

* FULL-SCALE DAC CURRENT, BEN HIGH
iibias VDD IBIAS 63u
rbon BONS BONB 50
rboff BOFFS BOFFB 50
vbon BONS 0 {vdd}
vboff BOFFS 0 0

* DUT, OUT FORCED
xdut VDD 0 IBIAS BONB BOFFB VCASN OUT OUTB bias_stage
vout OUT 0 1.5
voutb OUTB 0 1.5

.control
set num_threads=1
dc vout 0.8 1.5 0.7
let iout = -i(vout)
meas dc i_low find iout at=0.8
meas dc i_high find iout at=1.5
let out_ma_1v5 = 1e3*i_high
let compliance_pct = 100*i_low/i_high

* A mirror gate outside the supplies is a false operating point, and then nothing is printed.
let gate = v(IBIAS)
let supply = v(VDD)
meas dc gate_v find gate at=1.5
meas dc supply_v find supply at=1.5
if gate_v < supply_v
  print out_ma_1v5 compliance_pct
else
  echo "compliance: mirror gate at $&gate_v V, a false operating point"
end
.endc
.end

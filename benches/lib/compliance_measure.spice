.control
set num_threads=1
dc vout 0.8 1.5 0.7
let iout = -i(vout)
meas dc i_low find iout at=0.8
meas dc i_high find iout at=1.5
let out_ma_1v5 = 1e3*i_high
let compliance_pct = 100*i_low/i_high

* A mirror gate outside the supplies is a false operating point, and then nothing is printed.
let gate = v(GATE)
let supply = v(VDD)
meas dc gate_v find gate at=1.5
meas dc supply_v find supply at=1.5
if gate_v < supply_v
  print out_ma_1v5 compliance_pct
else
  echo "compliance: mirror gate at $&gate_v V, a false operating point"
end
.endc

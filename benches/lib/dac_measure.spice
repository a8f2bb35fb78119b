.control
set num_threads=1
* A point that neither Newton nor gmin or source stepping solves must fail the run, because ngspice
* would otherwise take the end of a short transient as its operating point.
optran 1 1 1 0 0 0

* BIAS DAC, ENDS AND MID-SCALE CARRY
dc vbcode 0 63 63
let iout = -i(vout)
meas dc bias_zero find iout at=0
meas dc bias_full find iout at=63
let bias_fs_ma = 1e3*bias_full
print bias_fs_ma
let bias_lsb = (bias_full - bias_zero)/63
set bias_lsb = "$&bias_lsb"
dc vbcode 31 32 1
let iout = -i(vout)
meas dc bias_31 find iout at=31
meas dc bias_32 find iout at=32
let bias_carry_lsb = (bias_32 - bias_31)/$bias_lsb
print bias_carry_lsb

* MODULATION DAC, ENDS AND MID-SCALE CARRY
alter vbcode dc=0
dc vmcode 0 63 63
let iout = -i(vout)
meas dc mod_zero find iout at=0
meas dc mod_full find iout at=63
let mod_fs_ma = 1e3*mod_full
print mod_fs_ma
let mod_lsb = (mod_full - mod_zero)/63
set mod_lsb = "$&mod_lsb"
dc vmcode 31 32 1
let iout = -i(vout)
meas dc mod_31 find iout at=31
meas dc mod_32 find iout at=32
let mod_carry_lsb = (mod_32 - mod_31)/$mod_lsb
print mod_carry_lsb

* BOTH AT FULL SCALE, OUT AT 0.8 V AND 1.5 V
alter vbcode dc=63
alter vmcode dc=63
dc vout 0.8 1.5 0.7
let iout = -i(vout)
meas dc full_low find iout at=0.8
meas dc full_high find iout at=1.5
let full_ma = 1e3*full_high
let compliance_pct = 100*full_low/full_high
print full_ma compliance_pct
.endc

* SUPPLIES AND REFERENCE
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvld VLD 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u
xbias_gen VDD 0 VDDIO IREF IDACB IDACM IPRE ITIA IINT VCM VCASN 0 bias_gen
vidacm IDACM 0 1.0
vipre IPRE 0 0.7
vitia ITIA 0 0.7
viint IINT 0 0.7

* BIAS DAC AND OUTPUT STAGE INTO THE LASER
vb0 B0 0 0
vb1 B1 0 0
vb2 B2 0 0
vb3 B3 0 0
vb4 B4 0 0
vb5 B5 0 0
xdac_bias VDD 0 IDACB B0 B1 B2 B3 B4 B5 IBIAS 0 dac6 unit=1
vbon BON 0 {vdd}
vboff BOFF 0 0
xbias_stage VDD 0 IBIAS BON BOFF VCASN OUTS OUTB bias_stage
vout OUTS OUT 0
xlaser VLD OUT MON VDD 0 ILD PO vcsel
xdump OUTB VLD dump
vmon MON 0 {vdd/2}

.control
set num_threads=1
@CODES@
.endc

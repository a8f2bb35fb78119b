* SUPPLIES AND REFERENCE
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u
xbias_gen VDD 0 VDDIO IREF IDACB IDACM IPRE ITIA IINT VCM VCASN 0 bias_gen
vidacb IDACB 0 1.0
vidacm IDACM 0 1.0
vipre IPRE 0 0.7
viint IINT 0 0.7

* MON_REF AT VCM, BOTH DATA LEVELS
vdata DATA 0 0
vmon MON 0 {vdd/2}
xmon_ref VDD 0 MON DATA IREF 0 mon_ref

* TIA, NO REFERENCE ON ITS INPUT
iin 0 MONT 0
cpd MONT 0 2p
xtia VDD 0 MONT VCM ITIA TOUT tia

.control
set num_threads=1
op
let vdd_level = v(vdd)
let sink_low_ua = -1e6*i(vmon)
let tout_zero_v = v(tout) - v(vcm)
print sink_low_ua tout_zero_v
alter vdata dc=$&vdd_level
alter iin dc=10u
op
let sink_high_ua = -1e6*i(vmon)
let tout_input_v = v(tout) - v(vcm)
print sink_high_ua tout_input_v
.endc

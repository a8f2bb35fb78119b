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

* MON_REF AT DATA HIGH, PHOTODIODE AS IN THE LASER MODEL
vdata DATA 0 {vdd}
ipd VDD MON 0
cpd MON 0 2p
xmon_ref VDD 0 MON DATA IREF 0 mon_ref
xtia VDD 0 MON VCM ITIA TOUT tia

* TOUT is highest with no light against the high reference. It falls with the light until the TIA
* can no longer sink the input current (near 160 uA net at tt), where MON lets go and TOUT folds
* back up, so the low clip is the lowest TOUT of a sweep across that point. Each point of a DC
* sweep costs a full solution here, so the sweep is coarse and kept near the fold.
.control
set num_threads=1
op
let tout_high_mv = 1e3*(v(tout) - v(vcm))
print tout_high_mv
dc ipd 260u 380u 6u
let tout_low_mv = 1e3*vecmin(v(tout) - v(vcm))
print tout_low_mv
.endc

tia loop gain and closed-loop bandwidth

* The feedback network is inside the tia, so the loop is not cut. Copy b has MON forced by an AC
* source at copy a's operating point, copy c has TOUT forced as well, and the loop gain is
* T = i_b/i_c - 1, the ratio of the MON admittances with the amplifier active and with its output held.
* The integrator is held in reset, so its outputs stay balanced and its pair loads TOUT as in operation.

* Every copy has its own bias_gen, so all three sit at the same operating point.
* The TIA of copy a takes VDD through its own zero-volt source, which gives the block's supply current.

* SUPPLIES
vdd VDD 0 {vdd}
vddio VDDIO 0 {vddio}

* COPY A, CLOSED LOOP
iiref_a VDD iref_a 10u
xbias_gen_a VDD 0 VDDIO iref_a idacb_a idacm_a ipre_a itia_a iint_a vcm_a vcasn_a 0 bias_gen
vidacb_a idacb_a 0 1.0
vidacm_a idacm_a 0 1.0
vipre_a ipre_a 0 0.7
ipd_a VDD mon_a dc 181.8u ac 0
cpd_a mon_a 0 2p
xref_a VDD 0 mon_a VDD iref_a 0 mon_ref
vsupply_a VDD vdd_tia_a 0
xtia_a vdd_tia_a 0 mon_a vcm_a itia_a tout_a tia
xswap_a VDD 0 tout_a vcm_a VDD VDD gp_a gn_a swap
xint_a VDD 0 gp_a gn_a VDD 0 0 VDD iint_a op_a on_a integrator

* COPY B, MON FORCED
iiref_b VDD iref_b 10u
xbias_gen_b VDD 0 VDDIO iref_b idacb_b idacm_b ipre_b itia_b iint_b vcm_b vcasn_b 0 bias_gen
vidacb_b idacb_b 0 1.0
vidacm_b idacm_b 0 1.0
vipre_b ipre_b 0 0.7
ipd_b VDD mon_b dc 181.8u
cpd_b mon_b 0 2p
emon_b mon_fb 0 mon_a 0 1
vmon_b mon_b mon_fb dc 0 ac 1
xref_b VDD 0 mon_b VDD iref_b 0 mon_ref
xtia_b VDD 0 mon_b vcm_b itia_b tout_b tia
xswap_b VDD 0 tout_b vcm_b VDD VDD gp_b gn_b swap
xint_b VDD 0 gp_b gn_b VDD 0 0 VDD iint_b op_b on_b integrator

* COPY C, MON AND TOUT FORCED
iiref_c VDD iref_c 10u
xbias_gen_c VDD 0 VDDIO iref_c idacb_c idacm_c ipre_c itia_c iint_c vcm_c vcasn_c 0 bias_gen
vidacb_c idacb_c 0 1.0
vidacm_c idacm_c 0 1.0
vipre_c ipre_c 0 0.7
ipd_c VDD mon_c dc 181.8u
cpd_c mon_c 0 2p
emon_c mon_fc 0 mon_a 0 1
vmon_c mon_c mon_fc dc 0 ac 1
etout_c tout_c 0 tout_a 0 1
xref_c VDD 0 mon_c VDD iref_c 0 mon_ref
xtia_c VDD 0 mon_c vcm_c itia_c tout_c tia
xswap_c VDD 0 tout_c vcm_c VDD VDD gp_c gn_c swap
xint_c VDD 0 gp_c gn_c VDD 0 0 VDD iint_c op_c on_c integrator

.control
set num_threads=1
save tout_a vmon_b#branch vmon_c#branch vsupply_a#branch

* SUPPLY CURRENT
op
let supply_ua = i(vsupply_a)*1e6
print supply_ua

* LOOP GAIN
ac dec 40 1k 3g
let loop_gain = i(vmon_b)/i(vmon_c) - 1
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
let phase_margin_deg = 180 + phase_unity
print phase_margin_deg

* CLOSED LOOP
alter vmon_b acmag=0
alter vmon_c acmag=0
alter ipd_a acmag=1
ac dec 40 1k 3g
let z_tout = mag(v(tout_a))
meas ac z_low find z_tout at=10k
let z_norm = z_tout/z_low
meas ac f_3db when z_norm=0.7071 fall=1
let bandwidth_mhz = f_3db/1e6
let transimpedance_kohm = z_low/1e3
print bandwidth_mhz transimpedance_kohm

* LOOP GAIN, 4 PF PHOTODIODE
* A 4 pF photodiode leaves the least margin. The figure is printed for review and gates nothing.
alter cpd_a capacitance=4p
alter cpd_b capacitance=4p
alter cpd_c capacitance=4p
alter ipd_a acmag=0
alter vmon_b acmag=1
alter vmon_c acmag=1
ac dec 40 1k 3g
let loop_gain_4pd = i(vmon_b)/i(vmon_c) - 1
let loop_mag_4pd = mag(loop_gain_4pd)
let loop_phase_4pd = 180/pi*cph(loop_gain_4pd)
meas ac f_unity_4pd when loop_mag_4pd=1 fall=1
meas ac phase_unity_4pd find loop_phase_4pd at=f_unity_4pd
let phase_margin_4pd_deg = 180 + phase_unity_4pd
print phase_margin_4pd_deg
.endc
.end

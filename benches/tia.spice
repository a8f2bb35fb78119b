tia loop gain and closed-loop bandwidth

* The feedback network is inside the tia, so the loop is not cut. Copy b has MON forced by an AC
* source at copy a's operating point, copy c has TOUT forced as well, and the loop gain is
* T = i_b/i_c - 1, the ratio of the MON admittances with the amplifier active and with its output held.
* The integrator is held in reset, so its outputs stay balanced and its pair loads TOUT as in operation.

* Each bias current enters through 50 kohm with 100 fF at the source, standing in for a bias_gen
* mirror output. The resistor is in series, so it takes no share of the 10 uA.

* SUPPLY AND VCM
vdd VDD 0 {vdd}
rvcm_hi VDD VCM 100k
rvcm_lo VCM 0 100k
cvcm VCM 0 1p

* COPY A, CLOSED LOOP
iitia_a VDD itia_sa 10u
ritia_a itia_sa itia_a 50k
citia_a itia_sa 0 100f
imref_a VDD imref_sa 10u
rmref_a imref_sa imref_a 50k
cmref_a imref_sa 0 100f
iint_a VDD iint_sa 10u
rint_a iint_sa iint_a 50k
cint_a iint_sa 0 100f
ipd_a VDD mon_a dc 181.8u ac 0
cpd_a mon_a 0 2p
xref_a VDD 0 mon_a VDD imref_a mon_ref
xtia_a VDD 0 mon_a VCM itia_a tout_a tia
xswap_a VDD 0 tout_a VCM VDD VDD gp_a gn_a swap
xint_a VDD 0 gp_a gn_a VDD 0 0 VDD iint_a op_a on_a integrator

* COPY B, MON FORCED
iitia_b VDD itia_sb 10u
ritia_b itia_sb itia_b 50k
citia_b itia_sb 0 100f
imref_b VDD imref_sb 10u
rmref_b imref_sb imref_b 50k
cmref_b imref_sb 0 100f
iint_b VDD iint_sb 10u
rint_b iint_sb iint_b 50k
cint_b iint_sb 0 100f
ipd_b VDD mon_b dc 181.8u
cpd_b mon_b 0 2p
emon_b mon_fb 0 mon_a 0 1
vmon_b mon_b mon_fb dc 0 ac 1
xref_b VDD 0 mon_b VDD imref_b mon_ref
xtia_b VDD 0 mon_b VCM itia_b tout_b tia
xswap_b VDD 0 tout_b VCM VDD VDD gp_b gn_b swap
xint_b VDD 0 gp_b gn_b VDD 0 0 VDD iint_b op_b on_b integrator

* COPY C, MON AND TOUT FORCED
iitia_c VDD itia_sc 10u
ritia_c itia_sc itia_c 50k
citia_c itia_sc 0 100f
imref_c VDD imref_sc 10u
rmref_c imref_sc imref_c 50k
cmref_c imref_sc 0 100f
iint_c VDD iint_sc 10u
rint_c iint_sc iint_c 50k
cint_c iint_sc 0 100f
ipd_c VDD mon_c dc 181.8u
cpd_c mon_c 0 2p
emon_c mon_fc 0 mon_a 0 1
vmon_c mon_c mon_fc dc 0 ac 1
etout_c tout_c 0 tout_a 0 1
xref_c VDD 0 mon_c VDD imref_c mon_ref
xtia_c VDD 0 mon_c VCM itia_c tout_c tia
xswap_c VDD 0 tout_c VCM VDD VDD gp_c gn_c swap
xint_c VDD 0 gp_c gn_c VDD 0 0 VDD iint_c op_c on_c integrator

.control
set num_threads=1
save tout_a vmon_b#branch vmon_c#branch
ac dec 40 1k 3g

let loop_gain = i(vmon_b)/i(vmon_c) - 1
let loop_mag = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac f_unity when loop_mag=1 fall=1
meas ac phase_unity find loop_phase at=f_unity
let phase_margin_deg = 180 + phase_unity
print phase_margin_deg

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
.endc
.end

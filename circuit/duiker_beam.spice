.subckt duiker_beam VDD VSS VDDIO DP DN BEN IREF MON OUT OUTB CLK TXCAL CALSEL ERMODE INTRST HOLD
+ BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 CMP SLEEP READY
* BIAS AND CODES
xbias_gen VDD VSS VDDIO IREF IDACB IDACM IPRE ITIA IINT VCM VCASN SLEEP bias_gen
xdac_bias VDD VSS IDACB BC0 BC1 BC2 BC3 BC4 BC5 IBIAS SLEEP dac6 unit=1
xdac_mod VDD VSS IDACM MC0 MC1 MC2 MC3 MC4 MC5 IMOD SLEEP dac6 unit=2

* DATA AND BURST PATH
xpredriver VDD VSS DP DN TXCAL CALSEL IPRE D DB DATA SLEEP predriver
xburst_ctl VDD VSS VDDIO BEN READY BONM BOFFM BONB BOFFB CLAMPG burst_ctl
xmod_stage VDD VSS VDDIO IMOD D DB BONM BOFFM CLAMPG VCASN OUT OUTB mod_stage
xbias_stage VDD VSS IBIAS BONB BOFFB VCASN OUT OUTB bias_stage

* MONITOR LOOP FRONT END
xmon_ref VDD VSS MON DATA IREF SLEEP mon_ref
xtia VDD VSS MON VCM ITIA TOUT tia
xswap VDD VSS TOUT VCM DATA ERMODE SWP SWN swap
xintegrator VDD VSS SWP SWN DATA CLK HOLD INTRST IINT INTP INTN integrator
xcomparator VDD VSS INTP INTN CLK CMP comparator
.ends duiker_beam

* SUPPLIES AND REFERENCE
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u

* BIAS WITH ITS DAC LOADS
xbias_gen VDD 0 VDDIO IREF IDACB IDACM IPRE ITIA IINT VCM VCASN 0 bias_gen
xdac_bias VDD 0 IDACB 0 0 0 0 0 0 IBIAS 0 dac6 unit=1
xdac_mod VDD 0 IDACM 0 0 0 0 0 0 IMOD 0 dac6 unit=2
vibias IBIAS 0 0.7
vimod IMOD 0 0.7

* CALIBRATION PATTERN, TOGGLING ON EACH RISING CLK EDGE
vtx TXS 0 PULSE(0 {vdd} 20n 200p 200p 39.8n 80n)
rtx TXS TXCAL 50
vcalsel CALSELS 0 {vdd}
rcalsel CALSELS CALSEL 1k
vdp DP 0 0.8
vdn DN 0 0.8
xpredriver VDD 0 DP DN TXCAL CALSEL IPRE D DB DATA 0 predriver
cd D 0 1p
cdb DB 0 1p

* PHOTODIODE
* The light follows DATA through a 1 ns lag, between the two levels under test. The levels are
* voltage sources read as amperes, so that the testbench can alter them between analyses.
bdata DATAS 0 V = v(DATA)
rlag DATAS LIGHT 1k
clag LIGHT 0 1p
bpd VDD MON I = v(LEVELLOW)+(v(LEVELHIGH)-v(LEVELLOW))*v(LIGHT)/{vdd}
vlevellow LEVELLOW 0 0
vlevelhigh LEVELHIGH 0 0
cpd MON 0 2p

* DETECTION CHAIN
xmon_ref VDD 0 MON DATA IREF 0 mon_ref
xtia VDD 0 MON VCM ITIA TOUT tia
xswap VDD 0 TOUT VCM DATA ERMODE SWP SWN swap
xintegrator VDD 0 SWP SWN DATA CLK HOLD INTRST IINT INTP INTN integrator
xcomparator VDD 0 INTP INTN CLK CMP comparator
vermode ERMODES 0 0
rermode ERMODES ERMODE 1k
rhold HOLD 0 1k
ccmp CMP 0 5f

* CLOCK AND RESET
* The integrator is reset until the edge at 100 ns, integrates one data period and is strobed at 180 ns.
vclk CLKS 0 PULSE(0 {vdd} 20n 200p 200p 19.8n 40n)
rclk CLKS CLK 50
vrst RSTS 0 PWL(0 {vdd} 100n {vdd} 100.2n 0)
rrst RSTS INTRST 50

* The testbench alters the levels and ERMODES and runs each transient through the pipe.
.control
set num_threads=1
.endc

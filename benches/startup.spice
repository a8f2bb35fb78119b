duiker-beam startup bench

* OPTIONS
.options method=gear maxord=2

* SUPPLIES, 0 TO FULL IN 1 us, REFERENCE CURRENT APPLIED
vvdd VDD 0 PWL(0 0 1u {vdd})
vvddio VDDIO 0 PWL(0 0 1u {vddio})
vvld VLD 0 PWL(0 0 1u {vddio})
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u

* INPUTS AT REST, DATA AT ITS COMMON MODE
* INTRST rests high, as the sequencer holds it in reset and with no window running.
vdp DPS 0 0.85
vdn DNS 0 0.75
rdp DPS DP 50
rdn DNS DN 50
rben BEN 0 50
rclk CLK 0 50
rtxcal TXCAL 0 1k
rcalsel CALSEL 0 1k
rermode ERMODE 0 1k
rintrst INTRST VDD 1k
rhold HOLD 0 1k

* CODES AT THE LOCK POINT
.include benches/lock_codes.spice
xcodes VDD 0 BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 lock_codes

* DUT
.include circuit/duiker_beam.spice
xdut VDD 0 VDDIO DP DN BEN IREF MON OUT OUTB CLK TXCAL CALSEL ERMODE INTRST HOLD
+ BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 CMP SLEEP READY duiker_beam
ccmp CMP 0 5f

* AWAKE, READY HELD HIGH
rsleep SLEEP 0 1k
rready READY VDD 1k

* LASER AND DUMP
.include benches/vcsel.spice
xlaser VLD OUT MON VDD 0 ILD PO vcsel
xdump OUTB VLD dump

.control
set num_threads=1
save v(vdd) v(vddio) @m.xdut.xdac_bias.xsrc5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xdac_mod.xsrc5.msky130_fd_pr__pfet_01v8[id] @m.xdut.xtia.xtail1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xintegrator.xtaila1.msky130_fd_pr__nfet_01v8[id] @m.xdut.xmon_ref.xbase.msky130_fd_pr__nfet_01v8[id] @m.xdut.xpredriver.xtaila.msky130_fd_pr__nfet_01v8[id] @m.xdut.xbias_gen.xncr.msky130_fd_pr__nfet_g5v0d10v5[id]
tran 5n 15u 0 10n
let dac_bias = abs(@m.xdut.xdac_bias.xsrc5.msky130_fd_pr__pfet_01v8[id])
let dac_mod = abs(@m.xdut.xdac_mod.xsrc5.msky130_fd_pr__pfet_01v8[id])
let tia_tail = abs(@m.xdut.xtia.xtail1.msky130_fd_pr__nfet_01v8[id])
let integrator_tail = abs(@m.xdut.xintegrator.xtaila1.msky130_fd_pr__nfet_01v8[id])
let mon_ref_unit = abs(@m.xdut.xmon_ref.xbase.msky130_fd_pr__nfet_01v8[id])
let predriver_tail = abs(@m.xdut.xpredriver.xtaila.msky130_fd_pr__nfet_01v8[id])
let vcasn_replica = abs(@m.xdut.xbias_gen.xncr.msky130_fd_pr__nfet_g5v0d10v5[id])
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata startup.dat v(vdd) v(vddio) dac_bias dac_mod tia_tail integrator_tail mon_ref_unit predriver_tail vcasn_replica
.endc
.end

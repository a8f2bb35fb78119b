* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvld VLD 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u

* CALIBRATION DATA, 12.5 MHz FROM 50 OHM
* TXCAL and CALSEL stand in for the sequencer's outputs in a window, with the
* comparator chain held in reset.
.param tedge=200p tdata=80n
vtxcal TXCALS 0 PULSE(0 {vdd} 20n {tedge} {tedge} {tdata/2-tedge} {tdata})
rtxcal TXCALS TXCAL 50
vcalsel CALSELS 0 {vdd}
rcalsel CALSELS CALSEL 50
vintrst INTRSTS 0 {vdd}
rintrst INTRSTS INTRST 50
rermode ERMODE 0 50
rhold HOLD 0 50
rclk CLK 0 50

* MODULATION DATA IDLE LOW, BEN HIGH
vdp DPS 0 0.6
vdn DNS 0 1.0
rdp DPS DP 50
rdn DNS DN 50
vben BENS 0 {vdd}
rben BENS BEN 50

* CODE BITS
vbcode BCODE 0 @BIAS@
vmcode MCODE 0 @MOD@
xbias_bits VDD BCODE BC0 BC1 BC2 BC3 BC4 BC5 code_bits
xmod_bits VDD MCODE MC0 MC1 MC2 MC3 MC4 MC5 code_bits

* DUT
xdut VDD 0 VDDIO DP DN BEN IREF MON OUT OUTB CLK TXCAL CALSEL ERMODE INTRST HOLD
+ BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 CMP SLEEP READY duiker_beam
ccmp CMP 0 5f

* AWAKE, READY HELD HIGH
rsleep SLEEP 0 1k
rready READY VDD 1k

* LASER AND DUMP
xlaser VLD OUT MON VDD 0 ILD PO vcsel
xdump OUTB VLD dump

.control
set num_threads=1
save v(po) v(ild)

* Four whole data periods after 160 ns of settling.
tran 0.2n 480n
meas tran light_mw avg v(po) from=160n to=480n
meas tran laser_ma avg v(ild) from=160n to=480n
let monitor_ua = 25*light_mw
print monitor_ua laser_ma
.endc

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

* CODE BITS THROUGH 1 KOHM
.param bias_code=@BIAS@ mod_code=@MOD@
.func bit(code, k) {floor(code/pow(2, k) + 1e-3) - 2*floor(code/pow(2, k + 1) + 1e-3)}
bb0 NB0 0 V = v(VDD)*bit(bias_code, 0)
bb1 NB1 0 V = v(VDD)*bit(bias_code, 1)
bb2 NB2 0 V = v(VDD)*bit(bias_code, 2)
bb3 NB3 0 V = v(VDD)*bit(bias_code, 3)
bb4 NB4 0 V = v(VDD)*bit(bias_code, 4)
bb5 NB5 0 V = v(VDD)*bit(bias_code, 5)
bm0 NM0 0 V = v(VDD)*bit(mod_code, 0)
bm1 NM1 0 V = v(VDD)*bit(mod_code, 1)
bm2 NM2 0 V = v(VDD)*bit(mod_code, 2)
bm3 NM3 0 V = v(VDD)*bit(mod_code, 3)
bm4 NM4 0 V = v(VDD)*bit(mod_code, 4)
bm5 NM5 0 V = v(VDD)*bit(mod_code, 5)
rb0 NB0 BC0 1k
rb1 NB1 BC1 1k
rb2 NB2 BC2 1k
rb3 NB3 BC3 1k
rb4 NB4 BC4 1k
rb5 NB5 BC5 1k
rm0 NM0 MC0 1k
rm1 NM1 MC1 1k
rm2 NM2 MC2 1k
rm3 NM3 MC3 1k
rm4 NM4 MC4 1k
rm5 NM5 MC5 1k

* DUT
xdut VDD 0 VDDIO DP DN BEN IREF MON OUT OUTB CLK TXCAL CALSEL ERMODE INTRST HOLD
+ BC0 BC1 BC2 BC3 BC4 BC5 MC0 MC1 MC2 MC3 MC4 MC5 CMP duiker_beam
ccmp CMP 0 5f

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

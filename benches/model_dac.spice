* SUPPLIES
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvld VLD 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u

* DATA HIGH FROM 50 OHM, BEN HIGH
vdp DPS 0 1.0
vdn DNS 0 0.6
rdp DPS DP 50
rdn DNS DN 50
vben BENS 0 {vdd}
rben BENS BEN 50

* CALIBRATION INPUTS IDLE, MONITOR AT ITS LOCKED MEAN
rclk CLK 0 50
rtxcal TXCAL 0 1k
rcalsel CALSEL 0 1k
rermode ERMODE 0 1k
rintrst INTRST 0 1k
rhold HOLD 0 1k
ipd VDD MON 100u

* CODE BITS THROUGH 1 KOHM
* One volt a code step, decoded by the bit sources, so one DC sweep walks a whole DAC.
vbcode BCODE 0 0
vmcode MCODE 0 0
.func bit(code, k) {floor(code/pow(2, k) + 1e-3) - 2*floor(code/pow(2, k + 1) + 1e-3)}
bb0 NB0 0 V = v(VDD)*bit(v(BCODE), 0)
bb1 NB1 0 V = v(VDD)*bit(v(BCODE), 1)
bb2 NB2 0 V = v(VDD)*bit(v(BCODE), 2)
bb3 NB3 0 V = v(VDD)*bit(v(BCODE), 3)
bb4 NB4 0 V = v(VDD)*bit(v(BCODE), 4)
bb5 NB5 0 V = v(VDD)*bit(v(BCODE), 5)
bm0 NM0 0 V = v(VDD)*bit(v(MCODE), 0)
bm1 NM1 0 V = v(VDD)*bit(v(MCODE), 1)
bm2 NM2 0 V = v(VDD)*bit(v(MCODE), 2)
bm3 NM3 0 V = v(VDD)*bit(v(MCODE), 3)
bm4 NM4 0 V = v(VDD)*bit(v(MCODE), 4)
bm5 NM5 0 V = v(VDD)*bit(v(MCODE), 5)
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

* LASER ON OUT, DUMP ON OUTB
* The laser's own photodiode is tied off, so its light does not reach the TIA at DC.
vout OUTL OUT 0
xlaser VLD OUTL MONL VDD 0 ILD PO vcsel
vmonl MONL 0 {vdd/2}
xdump OUTB VLD dump

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7

* BIAS DAC, MODULATION AT CODE 0
dc vbcode 0 63 1
let bias_ma = 1e3*i(vout)
wrdata @FOLDER@/bias_table.dat bias_ma

* MODULATION DAC, BIAS AT CODE 0
dc vmcode 0 63 1
let mod_ma = 1e3*i(vout)
wrdata @FOLDER@/mod_table.dat mod_ma
.endc

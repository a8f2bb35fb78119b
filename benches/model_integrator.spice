* SUPPLIES AND REFERENCE
vvdd VDD 0 {vdd}
vvddio VDDIO 0 {vddio}
vvref VREFSUP 0 {vdd}
iiref VREFSUP IREF 10u
xbias_gen VDD 0 VDDIO IREF IDACB IDACM IPRE ITIA IINT VCM VCASN 0 bias_gen
vidacb IDACB 0 1.0
vidacm IDACM 0 1.0
vipre IPRE 0 0.7
vitia ITIA 0 0.7

* COMPARATOR PERIODS
* Eight periods of 40 ns, CLK high in the first half of each. DATA is high in the odd periods,
* and ERMODE and HOLD stay low. The integrator is reset in periods 0, 3, 5 and 7. TOUT stands
* small_input above VCM in period 1 and at VCM in period 2, for the gain and the retention, then
* 800 mV above and below VCM in periods 4 and 6, for the clips.
.param tedge=200p small_input=20m
.csparam small_input={small_input}
vclk CLKS 0 PULSE({vdd} 0 20n {tedge} {tedge} {20n-tedge} 40n)
rclk CLKS CLK 50
vdata DATAS 0 PULSE(0 {vdd} 41n {tedge} {tedge} {40n-tedge} 80n)
rdata DATAS DATA 50
vintrst INTRSTS 0 PWL(0 {vdd} 40n {vdd} {40n+tedge} 0 120n 0 {120n+tedge} {vdd}
+ 160n {vdd} {160n+tedge} 0 200n 0 {200n+tedge} {vdd} 240n {vdd} {240n+tedge} 0
+ 280n 0 {280n+tedge} {vdd})
rintrst INTRSTS INTRST 50
rermode ERMODE 0 50
rhold HOLD 0 50
vtout TOUT VCM PWL(0 0 41n 0 42n {small_input} 81n {small_input} 82n 0
+ 161n 0 162n 0.8 201n 0.8 202n 0 241n 0 242n -0.8 281n -0.8 282n 0)

* SWAP, INTEGRATOR AND COMPARATOR
xswap VDD 0 TOUT VCM DATA ERMODE SWP SWN swap
xintegrator VDD 0 SWP SWN DATA CLK HOLD INTRST IINT INTP INTN integrator
xcomparator VDD 0 INTP INTN CLK CMP comparator
ccmp CMP 0 5f

* INTP-INTN just before the strobes that end periods 1, 2, 4 and 6.
.control
set num_threads=1
tran 0.5n 320n
let int_v = v(intp) - v(intn)
meas tran small_v FIND int_v AT=79.8n
meas tran next_v FIND int_v AT=119.8n
meas tran below_v FIND int_v AT=199.8n
meas tran above_v FIND int_v AT=279.8n
print small_input
.endc

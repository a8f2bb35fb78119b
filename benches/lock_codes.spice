.subckt lock_codes VDD VSS B0 B1 B2 B3 B4 B5 M0 M1 M2 M3 M4 M5 bias_offset=0 mod_offset=0 bias_fixed=-1 mod_fixed=-1 aging=0
* Code bits of the laser model's lock point at the simulator temperature. The lock point holds 4 mW
* of mean light at 10 dB, so bias = Ith + 0.7273 mW / slope and modulation = 6.545 mW / slope.
* The bits are bench stimuli standing in for the sequencer's registers, each through 1 kohm.
.func ith_ma() {1.0+4.944e-3*(temper-25)+2.872e-5*(temper-25)*(temper-25)}
.func slope() {0.8*(1-0.0025*(temper-25))*(1-aging)}
.func bias_code() {bias_fixed >= 0 ? bias_fixed : min(63,max(0,floor((ith_ma()+0.72727/slope())/0.05+0.5)+bias_offset))}
.func mod_code() {mod_fixed >= 0 ? mod_fixed : min(63,max(0,floor(6.5455/slope()/0.2+0.5)+mod_offset))}
.func bit(code,k) {floor(code/pow(2,k))-2*floor(code/pow(2,k+1))}
Bb0 NB0 VSS V = v(VDD)*bit(bias_code(),0)
Bb1 NB1 VSS V = v(VDD)*bit(bias_code(),1)
Bb2 NB2 VSS V = v(VDD)*bit(bias_code(),2)
Bb3 NB3 VSS V = v(VDD)*bit(bias_code(),3)
Bb4 NB4 VSS V = v(VDD)*bit(bias_code(),4)
Bb5 NB5 VSS V = v(VDD)*bit(bias_code(),5)
Bm0 NM0 VSS V = v(VDD)*bit(mod_code(),0)
Bm1 NM1 VSS V = v(VDD)*bit(mod_code(),1)
Bm2 NM2 VSS V = v(VDD)*bit(mod_code(),2)
Bm3 NM3 VSS V = v(VDD)*bit(mod_code(),3)
Bm4 NM4 VSS V = v(VDD)*bit(mod_code(),4)
Bm5 NM5 VSS V = v(VDD)*bit(mod_code(),5)
Rb0 NB0 B0 1k
Rb1 NB1 B1 1k
Rb2 NB2 B2 1k
Rb3 NB3 B3 1k
Rb4 NB4 B4 1k
Rb5 NB5 B5 1k
Rm0 NM0 M0 1k
Rm1 NM1 M1 1k
Rm2 NM2 M2 1k
Rm3 NM3 M3 1k
Rm4 NM4 M4 1k
Rm5 NM5 M5 1k
.ends lock_codes

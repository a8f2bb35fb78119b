.subckt vcsel VLD OUT MON VPD VSS ILD PO aging=0
* SERIES RESISTANCE AND JUNCTION
Rs VLD JA 40
Vj JA JB 0
Dj JB OUT dvcsel
Cj JA OUT 1p
Cpad OUT VSS 0.5p

* THRESHOLD AND SLOPE AT THE SIMULATOR TEMPERATURE
.param ith0=1.0e-3 knee=20e-6
Bld ILD VSS V = i(Vj)*1e3
* The knee is a softplus, taken as its asymptote far above threshold because exp() overflows there.
Bx X VSS V = (i(Vj)-(ith0+4.944e-6*(temper-25)+2.872e-8*(temper-25)*(temper-25)))/knee
Bpo PO VSS V = 0.8*(1-0.0025*(temper-25))*(1-aging)*knee*1e3*(v(X) > 30 ? v(X) : ln(1+exp(v(X))))

* PHOTODIODE, 0.025 A/W
Bpd VPD MON I = 0.025*v(PO)*1e-3
Cpd MON VSS 2p

* n = 2, 1.50 V at 1 mA and 25 C
.model dvcsel d (is=2.1e-16 n=2 eg=1.42 xti=3 rs=0 cjo=0 tnom=25)
.ends vcsel

.subckt dump OUTB VLD
Rdump OUTB VLD 50
.ends dump

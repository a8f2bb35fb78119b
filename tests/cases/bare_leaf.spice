.subckt leaf VDD VSS IN OUT
* C1 IN OUT 1p is a comment
Xm1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xc1 OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
Cw_out OUT VSS 10f $ wire load estimate
Cref IN VSS 1p
Chold OUT VDD 2p $ ideal
Rload OUT
+ VDD 10k
vbias IN VSS 0.9
Bgain OUT VSS V = 2*v(IN)
Eamp OUT VSS IN VSS 10
Sswitch OUT VSS IN VSS model
.ends leaf
.subckt bias_gen VDD VSS IREF
Cref IREF VSS 1p $ pin and route
Cvpb IREF VDD 2p
.ends bias_gen

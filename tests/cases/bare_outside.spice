C1 IN VSS 1p
.subckt leaf VDD VSS IN OUT
Xm1 OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends leaf

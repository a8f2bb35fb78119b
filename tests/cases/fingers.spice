* three fingers of one device, an edge finger with its own diffusion, a finger on other nets
.subckt cell D G S B
X0 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X1 D G S B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X2 D G S B sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=1 ps=4 w=2 l=0.15
X3 S G D B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
X4 D B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
X5 D B sky130_fd_pr__cap_mim_m3_1 l=30 w=30
C0 D S 1.5f
.ends cell

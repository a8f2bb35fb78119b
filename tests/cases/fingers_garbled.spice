* a transistor with three nets
.subckt cell D G S B
X0 D G sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=2 l=0.15
.ends cell

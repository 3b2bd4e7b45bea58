* a transistor line cut short
.subckt garbled d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5
X1 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.4
.ends garbled

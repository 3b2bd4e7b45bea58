* a parasitic with a value that is no number
.subckt bad_number d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5
Cw0 d g 1.25e-15
Cw1 d s 3,5f
.ends bad_number

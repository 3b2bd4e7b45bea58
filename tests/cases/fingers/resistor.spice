* a poly resistor beside one nfet finger
.subckt resistor a b vss
X0 a b vss sky130_fd_pr__res_high_po_0p35 l=12
X1 b a vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=1
.ends resistor

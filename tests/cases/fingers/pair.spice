* two fingers of one nfet, the second drawn the other way round, a shorted dummy and two MIM units
.subckt pair d g s b
X0 d g s b sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5
X1 vss vss vss vss sky130_fd_pr__nfet_01v8 ad=0.87 pd=6.58 as=0 ps=0 w=3 l=0.5
X2 d s sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X3 s g d b sky130_fd_pr__nfet_01v8 ad=0.435 pd=3.29 as=0.29 ps=2.29 w=3 l=0.5
X4 d s sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw0 d g 1.25e-15
Cw1 d s 3.5e-16
.ends pair

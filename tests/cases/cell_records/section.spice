* made-up section, in the form of Magic's netlist
.subckt section in out vg1 vg2 v2 vss
X0 vg1 out sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 vg2 v2 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X2 out vg1 vss vss sky130_fd_pr__nfet_01v8_lvt ad=0.87 pd=6.58 as=0.435 ps=3.29 w=3 l=0.5
Cw0 vg1 vss 2e-14
Cw1 vg1 out 1.5e-15
Cw2 vg2 v2 3f $ across the plates
Cw3 vg2 vss 0.01p
Cw4 out vss 4.0e-14
Cw5 v2 vss 5e-14
Cw6 in vss 7e-15
.ends section

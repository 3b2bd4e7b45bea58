* made-up section with a varactor
.subckt section out vg1 vss
X0 vg1 out sky130_fd_pr__cap_var_lvt w=2 l=1
Cw0 vg1 vss 2e-14
.ends section

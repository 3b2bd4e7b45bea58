* made-up sum_sh, in the form of Magic's netlist
.subckt sum_sh out vg cd_top vss
X0 vg out sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
Cw0 vg vss 1e-14
Cw1 out vss 2e-14
Cw2 cd_top vg 1e-15
.ends sum_sh

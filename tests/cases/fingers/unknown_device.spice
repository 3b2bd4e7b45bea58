* a junction diode, which the merge does not handle
.subckt unknown_device a b vss
X0 a vss sky130_fd_pr__diode_pw2nd_05v5 area=0.5 pj=3
.ends unknown_device

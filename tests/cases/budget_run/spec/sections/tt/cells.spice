* Test input: the drawn section as an extracted netlist holds the kit's MIM devices
.subckt biquad_7k50 in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss
X0 vg1 out sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
X1 vg2 v2 sky130_fd_pr__cap_mim_m3_1 l=6.92 w=6.92
C0 vg1 vss 0.34p
.ends biquad_7k50

* a poly resistor, which the merge does not handle
.subckt unknown_device a b vss
X0 a b vss sky130_fd_pr__res_high_po_0p35 l=12
.ends unknown_device

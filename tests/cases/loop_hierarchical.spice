* two-level section: the OTA input sits in the core, on a port of the core
.subckt core out vg1 v2 vg2 vcm vdd vss
Xota1 vcm vg1 out vb vb vb vb vdd vss ota
Xota2 vcm vg2 v2 vb vb vb vb vdd vss ota
Xsw vg1 vcm phi vss sw_n w=2
.ends core

.subckt section in out vcm vdd vss
Xcore out vg1 v2 vg2 vcm vdd vss core
Xc_int1_2 vg1 out vss cu2
.ends section

.subckt cu2 top bot vss
XC top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends cu2

.subckt sw_n a b g vss w=2
XM1 a g b vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.5
.ends sw_n

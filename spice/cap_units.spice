* Unit capacitor arrays for the ratioed capacitors
* Each unit is its own cap_mim_m3_1 instance so that it takes its own mismatch draw.

* 100 fF unit
* vss is not used inside. It stays a port so that every array keeps one form, and the plate
* loads of an undrawn block (2 fF a met3 bottom plate, 0.2 fF a top-plate strap) sit beside it.
.subckt cu1 top bot vss
* 6.92 um square plus the kit's 0.15 um edge gives 7.07 um, 100 fF at 2 fF/um2
XC top bot sky130_fd_pr__cap_mim_m3_1 w=6.92 l=6.92
.ends cu1

.subckt cu2 top bot vss
X1 top bot vss cu1
X2 top bot vss cu1
.ends cu2

.subckt cu4 top bot vss
X1 top bot vss cu2
X2 top bot vss cu2
.ends cu4

.subckt cu8 top bot vss
X1 top bot vss cu4
X2 top bot vss cu4
.ends cu8

.subckt cu16 top bot vss
X1 top bot vss cu8
X2 top bot vss cu8
.ends cu16

.subckt cu32 top bot vss
X1 top bot vss cu16
X2 top bot vss cu16
.ends cu32

.subckt cu64 top bot vss
X1 top bot vss cu32
X2 top bot vss cu32
.ends cu64

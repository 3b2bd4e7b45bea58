* flat section as an extractor writes it: the input pair split in two fingers
.subckt section in out vcm vdd vss
X0 fold_a vg1 tail vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1
X1 fold_a vg1 tail vss sky130_fd_pr__nfet_01v8_lvt w=34 l=1
X2 fold_b vcm tail vss sky130_fd_pr__nfet_01v8_lvt w=68 l=1
X3 vg1 phi1 vcm vss sky130_fd_pr__nfet_01v8_lvt
+ w=2 l=0.5
C0 vg1 out 7p
.ends section

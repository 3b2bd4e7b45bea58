* Folded-cascode OTA, nfet_01v8_lvt input pair, single-ended output

.subckt ota inp inn out vbn vbp vcn vcp vdd vss

* nf is the finger count that the layout draws, because the kit's models depend on the
* width of each finger. Diffusion is that of nf fingers with the source strips outside.

* input pair and tail
xin_n fold_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=68 l=1 nf=8 ad=9.86 as=12.32 pd=70.32 ps=87.9 $ gm/ID 22 for 390 uS at 17.7 uA, long for low flicker
xin_p fold_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=68 l=1 nf=8 ad=9.86 as=12.32 pd=70.32 ps=87.9 $ gm/ID 22 for 390 uS at 17.7 uA, long for low flicker
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=23 l=1 nf=2 ad=3.335 as=6.67 pd=23.58 ps=47.16 $ 23/3.5 of the reference diode, 35 uA at tt

* folding current sources
xsrc_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=1.5 nf=8 ad=19.72 as=24.65 pd=138.3 ps=172.9 $ gm/ID 15 at 22 uA, wide enough to stay saturated on 0.16 V at ff, 1.62 V, 85 C
xsrc_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=1.5 nf=8 ad=19.72 as=24.65 pd=138.3 ps=172.9 $ gm/ID 15 at 22 uA, wide enough to stay saturated on 0.16 V at ff, 1.62 V, 85 C

* The folding sources carry less than the tail, so in a large step one folding node would fall
* onto the tail and let the far input device steal slew current. These diodes hold it about
* 0.75 V below vdd instead, and they stay off with the node at vdd - 0.16 V.
xclamp_n vdd vdd fold_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ supplies the tail's excess in a step
xclamp_p vdd vdd fold_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ supplies the tail's excess in a step

* pmos cascodes
xpc_n out vcp fold_n vdd sky130_fd_pr__pfet_01v8 w=96 l=1.2 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ gm/ID 17 at 5.8 uA; long and wide for the gain at the top of the swing at ff, 1.62 V, 85 C
xpc_p mir vcp fold_p vdd sky130_fd_pr__pfet_01v8 w=96 l=1.2 nf=8 ad=13.92 as=17.4 pd=98.32 ps=122.9 $ gm/ID 17 at 5.8 uA; long and wide for the gain at the top of the swing at ff, 1.62 V, 85 C

* nmos cascodes
xnc_n out vcn low_n vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ gm/ID 20, vdsat near 0.08 V for the low end of the swing
xnc_p mir vcn low_p vss sky130_fd_pr__nfet_01v8 w=12 l=1 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 $ gm/ID 20, vdsat near 0.08 V for the low end of the swing

* wide-swing mirror, gate on the cascode drain
xmir_n low_n mir vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ gm/ID 17 at 0.17 V, lvt for a quarter of the regular nfet's flicker
xmir_p low_p mir vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2 nf=4 ad=2.03 as=3.045 pd=15.16 ps=22.74 $ gm/ID 17 at 0.17 V, lvt for a quarter of the regular nfet's flicker
.ends ota

* Folded-cascode OTA, nfet_01v8_lvt input pair, single-ended output

.subckt ota inp inn out vbn vbp vcn vcp vdd vss

* input pair and tail
xin_n fold_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=68 l=1 ad=19.72 as=19.72 pd=136.6 ps=136.6 $ gm/ID 22 for 390 uS at 17.7 uA, long for low flicker
xin_p fold_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=68 l=1 ad=19.72 as=19.72 pd=136.6 ps=136.6 $ gm/ID 22 for 390 uS at 17.7 uA, long for low flicker
xtail tail vbn vss vss sky130_fd_pr__nfet_01v8 w=23 l=1 ad=6.67 as=6.67 pd=46.58 ps=46.58 $ 23/3.5 of the reference diode, 35 uA at tt

* folding current sources
xsrc_n fold_n vbp vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=1.5 ad=39.44 as=39.44 pd=272.6 ps=272.6 $ gm/ID 15 at 22 uA, wide enough to stay saturated on 0.16 V at ff, 1.62 V, 85 C
xsrc_p fold_p vbp vdd vdd sky130_fd_pr__pfet_01v8 w=136 l=1.5 ad=39.44 as=39.44 pd=272.6 ps=272.6 $ gm/ID 15 at 22 uA, wide enough to stay saturated on 0.16 V at ff, 1.62 V, 85 C

* The folding sources carry less than the tail, so in a large step one folding node would fall
* onto the tail and let the far input device steal slew current. These diodes hold it about
* 0.75 V below vdd instead, and they stay off with the node at vdd - 0.16 V.
xclamp_n vdd vdd fold_n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ supplies the tail's excess in a step
xclamp_p vdd vdd fold_p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ supplies the tail's excess in a step

* pmos cascodes
xpc_n out vcp fold_n vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ gm/ID 17 at 5.8 uA, vdsat 0.07 V for the top of the swing
xpc_p mir vcp fold_p vdd sky130_fd_pr__pfet_01v8 w=72 l=1 ad=20.88 as=20.88 pd=144.6 ps=144.6 $ gm/ID 17 at 5.8 uA, vdsat 0.07 V for the top of the swing

* nmos cascodes
xnc_n out vcn low_n vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/ID 20, vdsat near 0.08 V for the low end of the swing
xnc_p mir vcn low_p vss sky130_fd_pr__nfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ gm/ID 20, vdsat near 0.08 V for the low end of the swing

* wide-swing mirror, gate on the cascode drain
xmir_n low_n mir vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 17 at 0.17 V, lvt for a quarter of the regular nfet's flicker
xmir_p low_p mir vss vss sky130_fd_pr__nfet_01v8_lvt w=14 l=2 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ gm/ID 17 at 0.17 V, lvt for a quarter of the regular nfet's flicker
.ends ota

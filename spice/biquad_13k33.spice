* 13.333 kHz section (high corrector): capacitor arrays around biquad_core
* A drawn section: its schematic carries no estimated loads, because extraction gives them.

.subckt biquad_13k33 in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss
Xcore in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss
+ vg1 v2 vg2 in_bot in_top cp_bot cp_top fr_bot fr_top biquad_core

* c_int1, 78 units
Xc_int1_64 vg1 out vss cu64
Xc_int1_8 vg1 out vss cu8
Xc_int1_4 vg1 out vss cu4
Xc_int1_2 vg1 out vss cu2

* c_int2, 70 units
Xc_int2_64 vg2 v2 vss cu64
Xc_int2_4 vg2 v2 vss cu4
Xc_int2_2 vg2 v2 vss cu2

* c_in, 2 units
Xc_in_2 in_top in_bot vss cu2

* c_couple, 8 units
Xc_couple_8 cp_top cp_bot vss cu8

* c_freq, 16 units
Xc_freq_16 fr_top fr_bot vss cu16

* c_damp, 13 units
Xc_damp_8 vg1 v2 vss cu8
Xc_damp_4 vg1 v2 vss cu4
Xc_damp_1 vg1 v2 vss cu1

* In phi2 a positive section's output carries only c_couple besides c_int1, which left OTA1
* at 54 deg of phase margin at ff_cold. In phi2 OTA2 sees almost nothing on vg2 and ran at
* 35 deg with only c_damp on v2, so every section carries a load on v2 too.
XCload_out out vss sky130_fd_pr__cap_mim_m3_1 w=22.2 l=22.2 $ 1 pF
XCload_v2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF
.ends biquad_13k33

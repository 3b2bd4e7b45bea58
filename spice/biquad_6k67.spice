* 6.667 kHz section (low corrector): capacitor arrays around biquad_core
* A drawn section: its schematic carries no estimated loads, because extraction gives them.

.subckt biquad_6k67 in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss
Xcore in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss
+ vg1 v2 vg2 in_bot in_top cp_bot cp_top fr_bot fr_top biquad_core

* c_int1, 51 units
Xc_int1_32 vg1 out vss cu32
Xc_int1_16 vg1 out vss cu16
Xc_int1_2 vg1 out vss cu2
Xc_int1_1 vg1 out vss cu1

* c_int2, 66 units
Xc_int2_64 vg2 v2 vss cu64
Xc_int2_2 vg2 v2 vss cu2

* c_in, 1 unit
Xc_in_1 in_top in_bot vss cu1

* c_couple, 4 units
Xc_couple_4 cp_top cp_bot vss cu4

* c_freq, 5 units
Xc_freq_4 fr_top fr_bot vss cu4
Xc_freq_1 fr_top fr_bot vss cu1

* c_damp, 16 units
Xc_damp_16 vg1 v2 vss cu16

* In phi1 a negative section's output carries neither c_couple nor its summing capacitor, which
* left OTA1 at 45 deg of phase margin at ss_cold. The load on out gives it back what a positive
* section has there. In phi2 OTA2 sees almost nothing on vg2 and ran at 35 deg with only c_damp
* on v2, so every section carries a load on v2 too.
XCload_out out vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF
XCload_v2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5 $ 2 pF
.ends biquad_6k67

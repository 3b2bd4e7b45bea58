* 7.500 kHz section (main): capacitor arrays around biquad_core
* A drawn section: its schematic carries no estimated loads, because extraction gives them.

.subckt biquad_7k50 in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss
Xcore in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss
+ vg1 v2 vg2 in_bot in_top cp_bot cp_top fr_bot fr_top biquad_core

* c_int1, 80 units
Xc_int1_64 vg1 out vss cu64
Xc_int1_16 vg1 out vss cu16

* c_int2, 75 units
Xc_int2_64 vg2 v2 vss cu64
Xc_int2_8 vg2 v2 vss cu8
Xc_int2_2 vg2 v2 vss cu2
Xc_int2_1 vg2 v2 vss cu1

* c_in, 2 units
Xc_in_2 in_top in_bot vss cu2

* c_couple, 5 units
Xc_couple_4 cp_top cp_bot vss cu4
Xc_couple_1 cp_top cp_bot vss cu1

* c_freq, 9 units
Xc_freq_8 fr_top fr_bot vss cu8
Xc_freq_1 fr_top fr_bot vss cu1

* c_damp, 23 units
Xc_damp_16 vg1 v2 vss cu16
Xc_damp_4 vg1 v2 vss cu4
Xc_damp_2 vg1 v2 vss cu2
Xc_damp_1 vg1 v2 vss cu1

* In phi2 a positive section's output carries only c_couple besides c_int1, which left OTA1
* at 54 deg of phase margin at ff_cold. In phi2 OTA2 sees almost nothing on vg2 and ran at
* 35 deg with only c_damp on v2, so every section carries a load on v2 too.
* Both loads are larger here than the phase margin needs. They narrow the band of the OTA noise
* that c_couple and c_freq sample, and this section's weight makes that noise count. They also
* make this the slowest section to settle, which is why it is the drawn one.
XCload_out out vss sky130_fd_pr__cap_mim_m3_1 w=27.3 l=27.3 $ 1.5 pF
XCload_v2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
.ends biquad_7k50

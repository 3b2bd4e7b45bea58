* 9.167 kHz section (main): capacitor arrays around biquad_core

.subckt biquad_9k17 in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss
Xcore in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss
+ vg1 v2 vg2 in_bot in_top cp_bot cp_top fr_bot fr_top biquad_core

* c_int1, 69 units
Xc_int1_64 vg1 out vss cu64
Xc_int1_4 vg1 out vss cu4
Xc_int1_1 vg1 out vss cu1

* c_int2, 78 units
Xc_int2_64 vg2 v2 vss cu64
Xc_int2_8 vg2 v2 vss cu8
Xc_int2_4 vg2 v2 vss cu4
Xc_int2_2 vg2 v2 vss cu2

* c_in, 2 units
Xc_in_2 in_top in_bot vss cu2

* c_couple, 6 units
Xc_couple_4 cp_top cp_bot vss cu4
Xc_couple_2 cp_top cp_bot vss cu2

* c_freq, 10 units
Xc_freq_8 fr_top fr_bot vss cu8
Xc_freq_2 fr_top fr_bot vss cu2

* c_damp, 17 units
Xc_damp_16 vg1 v2 vss cu16
Xc_damp_1 vg1 v2 vss cu1

* estimated wire and plate loads, 2 fF a bottom plate and 0.2 fF a top plate
Cw_vg1 vg1 vss 35.2f $ 15 wire, 3 OTA input, 86 top plates
Cw_vg2 vg2 vss 33.6f $ 15 wire, 3 OTA input, 78 top plates
Cw_out out vss 183f $ 40 wire to sum_sh, 5 OTA output, 69 bottom plates
Cw_v2 v2 vss 215f $ 20 wire, 5 OTA output, 95 bottom plates
Cw_in_bot in_bot vss 9f $ 5 wire, 2 bottom plates
Cw_in_top in_top vss 0.4f $ 2 top plates
Cw_cp_bot cp_bot vss 17f $ 5 wire, 6 bottom plates
Cw_cp_top cp_top vss 1.2f $ 6 top plates
Cw_fr_bot fr_bot vss 25f $ 5 wire, 10 bottom plates
Cw_fr_top fr_top vss 2f $ 10 top plates
Cw_vcm vcm vss 6f $ two OTA inputs

* In phi1 a negative section's output carries neither c_couple nor its summing capacitor, which
* left OTA1 at 45 deg of phase margin at ss_cold. The load on out gives it back what a positive
* section has there. In phi2 OTA2 sees almost nothing on vg2 and ran at 35 deg with only c_damp
* on v2, so every section carries a load on v2 too.
* Both loads are larger here than the phase margin needs. They narrow the band of the OTA noise
* that c_couple and c_freq sample, and this section's weight makes that noise count. Its OTAs
* still settle before the drawn 7.5 kHz section's.
XCload_out out vss sky130_fd_pr__cap_mim_m3_1 w=38.6 l=38.6 $ 3 pF
XCload_v2 v2 vss sky130_fd_pr__cap_mim_m3_1 w=44.6 l=44.6 $ 4 pF
.ends biquad_9k17

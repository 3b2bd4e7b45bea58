* Haclin: z-plane Lerner switched-capacitor bandpass filter, 545 kHz clock

.subckt haclin vin vout vcm clk pd vdd vss

* clocks and bias
Xclock clk pd phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd vss phase_gen
Xbias vbn vbp vcn vcp pd vdd vss bias_ref

* six sections, in order of centre frequency
Xs6k67 vin s6k67 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss biquad_6k67
Xs7k50 vin s7k50 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss biquad_7k50
Xs9k17 vin s9k17 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss biquad_9k17
Xs10k83 vin s10k83 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss biquad_10k83
Xs12k50 vin s12k50 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss biquad_12k50
Xs13k33 vin s13k33 vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd vss biquad_13k33

* summing sample-and-hold
Xsum s6k67 s7k50 s9k17 s10k83 s12k50 s13k33 vout vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ vbn vbp vcn vcp vdd vss sum_sh

* power-down
* vout is held at vcm while every OTA is off. lvt, so that the switch still has 0.7 V of
* overdrive at ss with vcm at 0.81 V.
Xpd_out vout pd vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
* clock lines cross all seven sections, about 1.5 mm of met2 each
Cw_phi1 phi1 vss 150f
Cw_phi1b phi1b vss 150f
Cw_phi1d phi1d vss 150f
Cw_phi1db phi1db vss 150f
Cw_phi2 phi2 vss 150f
Cw_phi2b phi2b vss 150f
Cw_phi2d phi2d vss 150f
Cw_phi2db phi2db vss 150f
Cw_vbn vbn vss 150f
Cw_vbp vbp vss 150f
Cw_vcn vcn vss 150f
Cw_vcp vcp vss 150f
Cw_vcm vcm vss 300f
Cw_vin vin vss 150f
* each section output to sum_sh
Cw_s6k67 s6k67 vss 40f
Cw_s7k50 s7k50 vss 40f
Cw_s9k17 s9k17 vss 40f
Cw_s10k83 s10k83 vss 40f
Cw_s12k50 s12k50 vss 40f
Cw_s13k33 s13k33 vss 40f
.ends haclin

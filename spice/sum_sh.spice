* Summing sample-and-hold: damped integrator, positive sections taken in phi1, negative in phi2

.subckt sum_sh s6k67 s7k50 s9k17 s10k83 s12k50 s13k33 out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ vbn vbp vcn vcp vdd vss

* Two OTAs in parallel, 80 uA in all, to drive the 5 pF output and the 0.14 feedback factor of phi2.
* With one OTA a negative section's output, tied to vg through its Cs in phi2, settled in
* 620 ns at ss_cold.
Xota1 vcm vg out vbn vbp vcn vcp vdd vss ota
Xota2 vcm vg out vbn vbp vcn vcp vdd vss ota

* positive sections: sampled at the end of phi1, dumped into vg in phi2
Xp7k50_sig b7k50 s7k50 phi1d phi1db vdd vss sw_tg wn=6 wp=12 nf=2
Xp7k50_gnd b7k50 vcm phi2d vss sw_n w=16 nf=2
Xp7k50_vcm t7k50 vcm phi1 vss sw_n w=16 nf=2
Xp7k50_vg t7k50 vg phi2 vss sw_n w=16 nf=2
Xp10k83_sig b10k83 s10k83 phi1d phi1db vdd vss sw_tg wn=6 wp=12 nf=2
Xp10k83_gnd b10k83 vcm phi2d vss sw_n w=16 nf=2
Xp10k83_vcm t10k83 vcm phi1 vss sw_n w=16 nf=2
Xp10k83_vg t10k83 vg phi2 vss sw_n w=16 nf=2
Xp13k33_sig b13k33 s13k33 phi1d phi1db vdd vss sw_tg wn=6 wp=12 nf=2
Xp13k33_gnd b13k33 vcm phi2d vss sw_n w=16 nf=2
Xp13k33_vcm t13k33 vcm phi1 vss sw_n w=16 nf=2
Xp13k33_vg t13k33 vg phi2 vss sw_n w=16 nf=2

* negative sections: discharged in phi1, connected between section and vg in phi2
Xn6k67_gnd b6k67 vcm phi1d vss sw_n w=16 nf=2
Xn6k67_sig b6k67 s6k67 phi2d phi2db vdd vss sw_tg wn=6 wp=12 nf=2
Xn6k67_vcm t6k67 vcm phi1 vss sw_n w=16 nf=2
Xn6k67_vg t6k67 vg phi2 vss sw_n w=16 nf=2
Xn9k17_gnd b9k17 vcm phi1d vss sw_n w=16 nf=2
Xn9k17_sig b9k17 s9k17 phi2d phi2db vdd vss sw_tg wn=6 wp=12 nf=2
Xn9k17_vcm t9k17 vcm phi1 vss sw_n w=16 nf=2
Xn9k17_vg t9k17 vg phi2 vss sw_n w=16 nf=2
Xn12k50_gnd b12k50 vcm phi1d vss sw_n w=16 nf=2
Xn12k50_sig b12k50 s12k50 phi2d phi2db vdd vss sw_tg wn=6 wp=12 nf=2
Xn12k50_vcm t12k50 vcm phi1 vss sw_n w=16 nf=2
Xn12k50_vg t12k50 vg phi2 vss sw_n w=16 nf=2

* damping capacitor: holds vout in phi1, dumped into vg in phi2
* The toggled plate is the top plate, because its parasitic adds to Cd.
Xd_sig cd_top out phi1d phi1db vdd vss sw_tg wn=6 wp=12 nf=2
Xd_vg cd_top vg phi2 vss sw_n w=16 nf=2

* Charge cancelling dummy on vg, half the channel of the seven 16 um phi2 switches there, on phi2b.
* Without it the charge they release when phi2 falls lifted vout by about 65 mV through phi1.
* Seven fingers of 8 um, the finger width of the switches whose charge it takes.
Xvg_dummy vg vg phi2b vss sw_n w=56 nf=7

* capacitor arrays
* cs_6k67, 13 units
Xcs_6k67_8 t6k67 b6k67 vss cu8
Xcs_6k67_4 t6k67 b6k67 vss cu4
Xcs_6k67_1 t6k67 b6k67 vss cu1

* cs_7k50, 23 units
Xcs_7k50_16 t7k50 b7k50 vss cu16
Xcs_7k50_4 t7k50 b7k50 vss cu4
Xcs_7k50_2 t7k50 b7k50 vss cu2
Xcs_7k50_1 t7k50 b7k50 vss cu1

* cs_9k17, 20 units
Xcs_9k17_16 t9k17 b9k17 vss cu16
Xcs_9k17_4 t9k17 b9k17 vss cu4

* cs_10k83, 20 units
Xcs_10k83_16 t10k83 b10k83 vss cu16
Xcs_10k83_4 t10k83 b10k83 vss cu4

* cs_12k50, 20 units
Xcs_12k50_16 t12k50 b12k50 vss cu16
Xcs_12k50_4 t12k50 b12k50 vss cu4

* cs_13k33, 10 units
Xcs_13k33_8 t13k33 b13k33 vss cu8
Xcs_13k33_2 t13k33 b13k33 vss cu2

* cf, 20 units
Xcf_16 vg out vss cu16
Xcf_4 vg out vss cu4

* cd, 19 units
Xcd_16 cd_top vcm vss cu16
Xcd_2 cd_top vcm vss cu2
Xcd_1 cd_top vcm vss cu1

.ends sum_sh

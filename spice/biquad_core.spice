* Fleischer-Laker bandpass biquad with E-type damping: OTAs and switches
* The capacitor arrays and MIM loads sit in each section's own file.

.subckt biquad_core in out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ vbn vbp vcn vcp vdd vss vg1 v2 vg2 in_bot in_top cp_bot cp_top fr_bot fr_top

* integrators
Xota1 vcm vg1 out vbn vbp vcn vcp vdd vss ota
Xota2 vcm vg2 v2 vbn vbp vcn vcp vdd vss ota

* input capacitor, sampled in phi2 and dumped into vg1 in phi1
Xin_sig in_bot in phi2d phi2db vdd vss sw_tg wn=1 wp=2 nf=1
Xin_gnd in_bot vcm phi1d vss sw_n w=2 nf=1
Xin_vcm in_top vcm phi2 vss sw_n w=2 nf=1
Xin_vg in_top vg1 phi1 vss sw_n w=2 nf=1

* coupling capacitor, v1 sampled in phi2 and dumped into vg2 in phi1
Xcp_sig cp_bot out phi2d phi2db vdd vss sw_tg wn=2.5 wp=5 nf=2
Xcp_gnd cp_bot vcm phi1d vss sw_n w=6 nf=2
Xcp_vcm cp_top vcm phi2 vss sw_n w=6 nf=2
Xcp_vg cp_top vg2 phi1 vss sw_n w=6 nf=2

* frequency capacitor, v2 into vg1 within phi1, discharged in phi2
Xfr_sig fr_bot v2 phi1d phi1db vdd vss sw_tg wn=2.5 wp=5 nf=2
Xfr_gnd fr_bot vcm phi2d vss sw_n w=6 nf=2
Xfr_vg fr_top vg1 phi1 vss sw_n w=6 nf=2
Xfr_vcm fr_top vcm phi2 vss sw_n w=6 nf=2
.ends biquad_core

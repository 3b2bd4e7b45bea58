* Analog switches for the switched-capacitor paths

* Sizing rule
* Ron x C stays under 11 ns (1/80 of a 917 ns phase) at every corner, worst at ss_cold 1.62 V,
* for each switch and also for the two switches in series that a capacitor settles through.
* sw_n is judged at vcm +-50 mV and sw_tg over 0.36 to 1.26 V (benches/switch_sweep.sp).
* | capacitor served   | sw_n w | sw_tg wn / wp |
* | 0.2 pF input       | 2      | 1 / 2         |
* | 1 pF coupling/freq | 6      | 2.5 / 5       |
* | 3 pF summing       | 16     | 6 / 12        |
* nf is the finger count that the layout draws: one finger up to 2 um (wp for sw_tg), else two.

* Near-vcm switch
* Keep it to virtual grounds and plates returned to vcm. Its gate overdrive at vcm is only
* about 0.1 V at ss_cold, and it is off above about 0.95 V there. w must stay >= 0.42.
.subckt sw_n a b g vss w=2 nf=1
* l=0.5 for a 0.73 V threshold at vcm, ss_cold (0.82 V at 0.15 um)
XM1 a g b vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.5 nf={nf}
+ ad={floor((nf+1)/2)*w/nf*0.29} as={floor((nf+2)/2)*w/nf*0.29}
+ pd={2*floor((nf+1)/2)*(w/nf+0.29)} ps={2*floor((nf+2)/2)*(w/nf+0.29)}
.ends sw_n

* Swinging-node switch
* pfet_01v8_lvt, because pfet_01v8 leaves a dead band near 0.9 to 1.0 V at ss_cold.
.subckt sw_tg a b g gb vdd vss wn=2 wp=4 nf=1
* l=0.35, the shortest pfet_01v8_lvt
XMN a g b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.35 nf={nf}
+ ad={floor((nf+1)/2)*wn/nf*0.29} as={floor((nf+2)/2)*wn/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wn/nf+0.29)} ps={2*floor((nf+2)/2)*(wn/nf+0.29)}
* wp = 2 wn for about equal Ron at the two ends of the swing
XMP a gb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 nf={nf}
+ ad={floor((nf+1)/2)*wp/nf*0.29} as={floor((nf+2)/2)*wp/nf*0.29}
+ pd={2*floor((nf+1)/2)*(wp/nf+0.29)} ps={2*floor((nf+2)/2)*(wp/nf+0.29)}
.ends sw_tg

Bias reference waking from power-down
* bias_ref loaded by the gates of 13 OTAs in unity feedback, as in the start-up bench. pd is
* high from the start, so the run opens with the core held off, and falls at 5 us. The wake-up
* time runs from pd's fall until the supply current and every bias line stay within 1% of
* their values at the end of the run, vbp and vcp taken from vdd.
* Gear integration, as in the start-up bench: the trapezoidal rule keeps the current of the
* extracted vdd to vss wiring capacitor ringing by about 1% at ss_hot.
.option method=gear

vsupply vdd 0 {vdd}
vpd pd 0 pwl(0 {vdd} 5u {vdd} 5.005u 0)
vcm_source vcm_drive 0 {vdd/2}
rcm vcm_drive vcm 100
ccm vcm 0 100p
vsense vdd vdd_ref 0
xbias vbn vbp vcn vcp pd vdd_ref 0 bias_ref
xota1 vcm out1 out1 vbn vbp vcn vcp vdd 0 ota
cload_out1 out1 0 2p
xota2 vcm out2 out2 vbn vbp vcn vcp vdd 0 ota
cload_out2 out2 0 2p
xota3 vcm out3 out3 vbn vbp vcn vcp vdd 0 ota
cload_out3 out3 0 2p
xota4 vcm out4 out4 vbn vbp vcn vcp vdd 0 ota
cload_out4 out4 0 2p
xota5 vcm out5 out5 vbn vbp vcn vcp vdd 0 ota
cload_out5 out5 0 2p
xota6 vcm out6 out6 vbn vbp vcn vcp vdd 0 ota
cload_out6 out6 0 2p
xota7 vcm out7 out7 vbn vbp vcn vcp vdd 0 ota
cload_out7 out7 0 2p
xota8 vcm out8 out8 vbn vbp vcn vcp vdd 0 ota
cload_out8 out8 0 2p
xota9 vcm out9 out9 vbn vbp vcn vcp vdd 0 ota
cload_out9 out9 0 2p
xota10 vcm out10 out10 vbn vbp vcn vcp vdd 0 ota
cload_out10 out10 0 2p
xota11 vcm out11 out11 vbn vbp vcn vcp vdd 0 ota
cload_out11 out11 0 2p
xota12 vcm out12 out12 vbn vbp vcn vcp vdd 0 ota
cload_out12 out12 0 2p
xota13 vcm out13 out13 vbn vbp vcn vcp vdd 0 ota
cload_out13 out13 0 2p

.control
set num_threads=1
save i(vsense) vbn vbp vcn vcp vdd
tran 20n 155u 0 0.1u

* last time outside the 1% band, from pd's fall, against their averages from 140 to 150 us,
* because ngspice's supply current at the run's last points can be off by 1%
let current = abs(i(vsense))
let from_vdd_bp = v(vdd) - v(vbp)
let from_vdd_cp = v(vdd) - v(vcp)
meas tran current_end avg current from=140u to=150u
meas tran vbn_end avg v(vbn) from=140u to=150u
meas tran vcn_end avg v(vcn) from=140u to=150u
meas tran bp_end avg from_vdd_bp from=140u to=150u
meas tran cp_end avg from_vdd_cp from=140u to=150u
let bad = (abs(current/current_end - 1) gt 0.01) | (abs(v(vbn)/vbn_end - 1) gt 0.01)
let bad = bad | (abs(v(vcn)/vcn_end - 1) gt 0.01)
let bad = bad | (abs(from_vdd_bp/bp_end - 1) gt 0.01)
let bad = bad | (abs(from_vdd_cp/cp_end - 1) gt 0.01)
let bad = bad & (time lt 150e-6)
let wake_us = (vecmax(time*bad) - 5.005e-6)*1e6
if wake_us < 0
  let wake_us = 0
end
* a reference that stayed off must not read as awake
if current_end < 10e-6
  echo "bias_ref: final supply current under 10 uA, the reference did not wake"
  let wake_us = 1000
end
meas tran pd_current avg i(vsense) from=3u to=5u
let pd_current_na = abs(pd_current)*1e9
let bias_current_ua = current_end*1e6
echo "wake_us = $&wake_us"
echo "bias_pd_current_na = $&pd_current_na"
echo "bias_current_ua = $&bias_current_ua"
.endc
.end

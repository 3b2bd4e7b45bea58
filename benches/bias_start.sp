Bias reference start-up under slow and fast supply ramps
* Two copies of the reference, each loaded by the gates of 13 OTAs in unity feedback. The slow
* supply ramps over 1 ms and the fast one over 1 us, both from 0 V with every node discharged.
* A ramp's start-up time runs from its end until the reference's supply current and vbn both stay
* within 1% of their final values.
* Every OTA output carries 2 pF: without a load its unity-feedback loop runs at GHz and
* the 1 ms ramp creeps along at 60 ns steps.
* Gear integration, because the trapezoidal rule keeps the current of a capacitor across the
* ideal supply (the extracted vdd to vss wiring) ringing after the fast ramp's corner, 3% of the
* supply current at ss_cold, which the 1% band would read as a reference that never settles.
.option method=gear

* slow ramp
vsupply_slow vdd_slow 0 pwl(0 0 1u 0 1.001m {vdd})
vcm_source_slow vcm_drive_slow 0 pwl(0 0 1u 0 1.001m {vdd/2})
rcm_slow vcm_drive_slow vcm_slow 100
ccm_slow vcm_slow 0 100p
vsense_slow vdd_slow vdd_ref_slow 0
xbias_slow vbn_slow vbp_slow vcn_slow vcp_slow 0 vdd_ref_slow 0 bias_ref
xota_slow1 vcm_slow out_slow1 out_slow1 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow1 out_slow1 0 2p
xota_slow2 vcm_slow out_slow2 out_slow2 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow2 out_slow2 0 2p
xota_slow3 vcm_slow out_slow3 out_slow3 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow3 out_slow3 0 2p
xota_slow4 vcm_slow out_slow4 out_slow4 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow4 out_slow4 0 2p
xota_slow5 vcm_slow out_slow5 out_slow5 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow5 out_slow5 0 2p
xota_slow6 vcm_slow out_slow6 out_slow6 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow6 out_slow6 0 2p
xota_slow7 vcm_slow out_slow7 out_slow7 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow7 out_slow7 0 2p
xota_slow8 vcm_slow out_slow8 out_slow8 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow8 out_slow8 0 2p
xota_slow9 vcm_slow out_slow9 out_slow9 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow9 out_slow9 0 2p
xota_slow10 vcm_slow out_slow10 out_slow10 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow10 out_slow10 0 2p
xota_slow11 vcm_slow out_slow11 out_slow11 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow11 out_slow11 0 2p
xota_slow12 vcm_slow out_slow12 out_slow12 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow12 out_slow12 0 2p
xota_slow13 vcm_slow out_slow13 out_slow13 vbn_slow vbp_slow vcn_slow vcp_slow vdd_slow 0 ota
cload_out_slow13 out_slow13 0 2p

* fast ramp
vsupply_fast vdd_fast 0 pwl(0 0 1u 0 2u {vdd})
vcm_source_fast vcm_drive_fast 0 pwl(0 0 1u 0 2u {vdd/2})
rcm_fast vcm_drive_fast vcm_fast 100
ccm_fast vcm_fast 0 100p
vsense_fast vdd_fast vdd_ref_fast 0
xbias_fast vbn_fast vbp_fast vcn_fast vcp_fast 0 vdd_ref_fast 0 bias_ref
xota_fast1 vcm_fast out_fast1 out_fast1 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast1 out_fast1 0 2p
xota_fast2 vcm_fast out_fast2 out_fast2 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast2 out_fast2 0 2p
xota_fast3 vcm_fast out_fast3 out_fast3 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast3 out_fast3 0 2p
xota_fast4 vcm_fast out_fast4 out_fast4 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast4 out_fast4 0 2p
xota_fast5 vcm_fast out_fast5 out_fast5 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast5 out_fast5 0 2p
xota_fast6 vcm_fast out_fast6 out_fast6 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast6 out_fast6 0 2p
xota_fast7 vcm_fast out_fast7 out_fast7 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast7 out_fast7 0 2p
xota_fast8 vcm_fast out_fast8 out_fast8 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast8 out_fast8 0 2p
xota_fast9 vcm_fast out_fast9 out_fast9 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast9 out_fast9 0 2p
xota_fast10 vcm_fast out_fast10 out_fast10 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast10 out_fast10 0 2p
xota_fast11 vcm_fast out_fast11 out_fast11 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast11 out_fast11 0 2p
xota_fast12 vcm_fast out_fast12 out_fast12 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast12 out_fast12 0 2p
xota_fast13 vcm_fast out_fast13 out_fast13 vbn_fast vbp_fast vcn_fast vcp_fast vdd_fast 0 ota
cload_out_fast13 out_fast13 0 2p

.control
set num_threads=1
save i(vsense_slow) i(vsense_fast) vbn_slow vbn_fast
tran 0.2u 1.101m 0 0.5u uic

* last time outside the 1% band, counted from the end of each ramp
let current_slow = abs(i(vsense_slow))
let current_fast = abs(i(vsense_fast))
let last = length(time) - 1
let bad_slow = (abs(current_slow/current_slow[last] - 1) gt 0.01) | (abs(v(vbn_slow)/v(vbn_slow)[last] - 1) gt 0.01)
let bad_fast = (abs(current_fast/current_fast[last] - 1) gt 0.01) | (abs(v(vbn_fast)/v(vbn_fast)[last] - 1) gt 0.01)
let start_slow = (vecmax(time*bad_slow) - 1.001e-3)*1e6
let start_fast = (vecmax(time*bad_fast) - 2e-6)*1e6
if start_slow < 0
  let start_slow = 0
end
if start_fast < 0
  let start_fast = 0
end
* a reference stuck near zero current must not read as settled
if abs(current_slow[last]) < 10e-6
  echo "bias_ref slow ramp: final supply current under 10 uA, the reference did not start"
  let start_slow = 1000
end
if abs(current_fast[last]) < 10e-6
  echo "bias_ref fast ramp: final supply current under 10 uA, the reference did not start"
  let start_fast = 1000
end
let start = start_slow
if start_fast > start_slow
  let start = start_fast
end
let ref_ua = current_slow[last]*1e6
let vbn_final = v(vbn_slow)[last]
echo "bias_current_ua = $&ref_ua"
echo "vbn_final = $&vbn_final"
echo "start_slow_us = $&start_slow"
echo "start_fast_us = $&start_fast"
echo "start_us = $&start"
.endc
.end

OTA DC gain at the ends of the output swing, vcm -0.45 V and +0.45 V
* A DC source in the inductive feedback shifts the output, while inn still sits at vcm.
vsupply vdd 0 {vdd}
vcm_source vcm 0 {vdd/2}
xbias vbn vbp vcn vcp 0 vdd 0 bias_ref
* output at vcm - 0.45 V
xota_low vcm gate_low out_low vbn vbp vcn vcp vdd 0 ota
vinj_low gate_low ret_low dc 0 ac 1
lfb_low out_low shift_low 1e6
vshift_low shift_low ret_low dc -0.45
cl_low out_low 0 5p
* output at vcm + 0.45 V
xota_high vcm gate_high out_high vbn vbp vcn vcp vdd 0 ota
vinj_high gate_high ret_high dc 0 ac 1
lfb_high out_high shift_high 1e6
vshift_high shift_high ret_high dc 0.45
cl_high out_high 0 5p
.control
set num_threads=1
op
print v(out_low) v(out_high)
ac dec 10 0.01 100
let g_low = db(-v(ret_low)/v(gate_low))
let g_high = db(-v(ret_high)/v(gate_high))
meas ac gain_low_end_db find g_low at=0.1
meas ac gain_high_end_db find g_high at=0.1
.endc
.end

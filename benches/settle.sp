Written by benches/settle_decks.py: OTA settling in the clocked 7.5 kHz biquad, both OTAs moving
.include spice/switches.spice
.include spice/cap_units.spice
.include spice/biquad_core.spice
.include spice/biquad_7k50.spice
.include spice/ota.spice
.include spice/sum_sh.spice
.include spice/phase_gen.spice
.include spice/bias_ref.spice

.param period={1/545k} edge=5n
.param vcm={vdd/2}

* Both states start at the low end of the swing and vin at the top of the full-scale sine, so
* that phi1 brings the largest transfers that operation can: c_couple into vg2, and c_in, c_freq
* and c_damp into vg1 while OTA2 moves. They run through the real switches and phases.
* The phase after it is judged too, because c_couple samples out at the end of phi2, and a
* negative section's summing capacitor takes out in phi2 as well. There OTA1 settles back from
* that kick to 0.05% of out - vcm, the level that the capacitors take.
* This is a positive section, summed in phi1, whose transfers load its output most.

* supplies, clock and input
Vdd vdd 0 {vdd}
Vvcm vcm_source 0 {vcm}
Rvcm vcm_source vcm 100
Cvcm vcm 0 100p
Vin vin_source 0 {vcm+0.25}
Rin vin_source vin 1k
* the run opens in phi2; phi1 starts near period/2 and ends where clk starts to fall at period
Vclk clk_source 0 PULSE(0 {vdd} {period/2} {edge} {edge} {period/2-edge} {period})
Rclk clk_source clk 50

* blocks
Xclock clk 0 phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vdd 0 phase_gen
Xbias vbn vbp vcn vcp 0 vdd 0 bias_ref
Xsection vin out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd 0 biquad_7k50
* the section output on its own sum_sh input, through the estimated wire
Cwire out 0 40f
Xsum vcm out vcm vcm vcm vcm sum_out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ vbn vbp vcn vcp vdd 0 sum_sh
Csum_load sum_out 0 5p

.nodeset v(phi2)={vdd} v(phi2d)={vdd} v(phi2b)=0 v(phi2db)=0 v(phi1)=0 v(phi1d)=0 v(phi1b)={vdd} v(phi1db)={vdd}
* sum_out starts 0.2 V down
.ic v(out)={vcm-0.45} v(xsection.v2)={vcm-0.45} v(xsection.vg1)={vcm} v(xsection.vg2)={vcm}
.ic v(sum_out)={vcm-0.2} v(xsum.vg)={vcm}

* reference RC of 30 ns, stepped by 0.4 V at the start
Vstep step 0 PULSE(0 0.4 0 0.1n 0.1n 1 2)
Rref step rc 10k
Cref rc 0 3p

* rshunt gives the floating virtual grounds a DC path for the operating point under the presets
.options method=gear maxord=2 reltol=1e-6 vntol=1e-8 abstol=1e-14 rshunt=1e12
.tran 0.1n 2.76u 0 0.5n

.control
set num_threads=1
save v(out) v(xsection.v2) v(sum_out) v(phi1) v(phi2) v(vcm) v(rc)
let vdd_level = @vdd[dc]

* main run, phi2, phi1 and the next phi2 to its end
* phase ends: phi1 where clk starts to fall, the next phi2 where clk rises, and the same phi1
* held one period longer
set phase_end = 1.834862e-6
set phi2_end = 2.752294e-6
set long_end = 3.669725e-6
tran 0.1n 2.76u 0 0.5n
let half = vdd_level/2
meas tran edge when v(phi1)=half rise=1
meas tran edge2 when v(phi2)=half rise=1 from=$phase_end
let edge_ns = edge*1e9
set edge_at = "$&edge"
set edge2_at = "$&edge2"
meas tran final1 find v(out) at=$phase_end
meas tran start1 find v(out) at=$edge_at
meas tran final2 find v(xsection.v2) at=$phase_end
meas tran start2 find v(xsection.v2) at=$edge_at
meas tran final3 find v(out) at=$phi2_end
meas tran level3 find v(vcm) at=$phi2_end
let band1 = 5e-4*abs(final1-start1)
let band2 = 5e-4*abs(final2-start2)
let band3 = 5e-4*abs(final3-level3)
let error1 = abs(v(out)-final1)*(time lt $phase_end)
let error2 = abs(v(xsection.v2)-final2)*(time lt $phase_end)
let error3 = abs(v(out)-final3)*(time gt $edge2_at)*(time lt $phi2_end)
meas tran last1 when error1=band1 cross=last
meas tran last2 when error2=band2 cross=last
meas tran last3 when error3=band3 cross=last
let settle_ota1_ns = (last1-$edge_at)*1e9
let settle_ota2_ns = (last2-$edge_at)*1e9
let settle_phi2_ns = (last3-$edge2_at)*1e9
let settle_ns = settle_ota1_ns
if settle_ota2_ns > settle_ns
  let settle_ns = settle_ota2_ns
end
if settle_phi2_ns > settle_ns
  let settle_ns = settle_phi2_ns
end
let step_ota1_v = final1-start1
let step_ota2_v = final2-start2
let level_phi2_v = final3-level3
let rc_error = abs(v(rc)-0.4)
meas tran settle_rc when rc_error=2e-4 cross=last
let settle_rc_ns = settle_rc*1e9
let settle_rc_error_ns = abs(settle_rc_ns-30*ln(2000))
set settle_main = "$&settle_ns"
set start1_at = "$&start1"
set start2_at = "$&start2"
print edge_ns settle_ota1_ns settle_ota2_ns settle_phi2_ns settle_ns step_ota1_v step_ota2_v level_phi2_v
print settle_rc_ns settle_rc_error_ns

* the same run at a tenfold tighter tolerance
option reltol=1e-7
tran 0.1n 2.76u 0 0.5n
meas tran final1t find v(out) at=$phase_end
meas tran start1t find v(out) at=$edge_at
meas tran final2t find v(xsection.v2) at=$phase_end
meas tran start2t find v(xsection.v2) at=$edge_at
meas tran final3t find v(out) at=$phi2_end
meas tran level3t find v(vcm) at=$phi2_end
let band1t = 5e-4*abs(final1t-start1t)
let band2t = 5e-4*abs(final2t-start2t)
let band3t = 5e-4*abs(final3t-level3t)
let error1t = abs(v(out)-final1t)*(time lt $phase_end)
let error2t = abs(v(xsection.v2)-final2t)*(time lt $phase_end)
let error3t = abs(v(out)-final3t)*(time gt $edge2_at)*(time lt $phi2_end)
meas tran last1t when error1t=band1t cross=last
meas tran last2t when error2t=band2t cross=last
meas tran last3t when error3t=band3t cross=last
let settle_tight_ns = (last1t-$edge_at)*1e9
if (last2t-$edge_at)*1e9 > settle_tight_ns
  let settle_tight_ns = (last2t-$edge_at)*1e9
end
if (last3t-$edge2_at)*1e9 > settle_tight_ns
  let settle_tight_ns = (last3t-$edge2_at)*1e9
end
let settle_tolerance_ns = abs(settle_tight_ns-$settle_main)
print settle_tight_ns settle_tolerance_ns
option reltol=1e-6

* What is left at the end of each phase, against the same phase held for a whole extra period:
* phi1 runs to 2 periods, and the following phi2, in which sum_sh takes the section, to 4.
* The trajectory up to the normal end of each phase is that of the main run.
let long_high = 1.5/545e3-5e-9
alter @vclk[pulse] = [ 0 $&vdd_level 0.9174312u 5n 5n $&long_high 10u ]
tran 0.1n 7.35u 0 1n
meas tran held1 find v(out) at=$long_end
meas tran held2 find v(xsection.v2) at=$long_end
meas tran end1 find v(out) at=$phase_end
meas tran end2 find v(xsection.v2) at=$phase_end
let residue_ota1_ppm = 1e6*abs(end1-held1)/abs(held1-$start1_at)
let residue_ota2_ppm = 1e6*abs(end2-held2)/abs(held2-$start2_at)
* sum_sh takes the section in the phi2 after the long phi1
meas tran sum_start find v(sum_out) at=$long_end
meas tran sum_end find v(sum_out) at=4.587156e-6
meas tran sum_held find v(sum_out) at=7.319450e-6
let residue_sum_ppm = 1e6*abs(sum_end-sum_held)/abs(sum_held-sum_start)
let step_sum_v = sum_held-sum_start
print residue_ota1_ppm residue_ota2_ppm residue_sum_ppm step_sum_v
.endc
.end

"""Writes the settling deck of each section (benches/settle.sp for 7.5 kHz, settle_SECTION.sp for the others)."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from haclin.lerner import CENTRES, NAMES, SIGNS  # noqa: E402

BENCHES = Path(__file__).resolve().parent

TEMPLATE = """\
Written by benches/settle_decks.py: OTA settling in the clocked @FREQ@ kHz biquad, both OTAs moving
.include spice/switches.spice
.include spice/cap_units.spice
.include spice/biquad_core.spice
.include spice/biquad_@NAME@.spice
.include spice/ota.spice
.include spice/sum_sh.spice
.include spice/phase_gen.spice
.include spice/bias_ref.spice

.param fclk=545e3
.param period={1/fclk} edge=5n
.param vcm={vdd/2}

* Both states start at the low end of the swing and vin at the top of the full-scale sine, so
* that phi1 brings the largest transfers that operation can: c_couple into vg2, and c_in, c_freq
* and c_damp into vg1 while OTA2 moves. They run through the real switches and phases.
* The phase after it is judged too, because c_couple samples out at the end of phi2, and a
* negative section's summing capacitor takes out in phi2 as well. There OTA1 settles back from
* that kick to 0.05% of out - vcm, the level that the capacitors take.
* This is a @SIGN@ section, summed in @SUMMED@.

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
Xsection vin out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db vbn vbp vcn vcp vdd 0 biquad_@NAME@
* the section output on its own sum_sh input, through the estimated wire
Cwire out 0 40f
Xsum @SUM_INPUTS@ sum_out vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db
+ vbn vbp vcn vcp vdd 0 sum_sh
Csum_load sum_out 0 5p

.nodeset v(phi2)={vdd} v(phi2d)={vdd} v(phi2b)=0 v(phi2db)=0 v(phi1)=0 v(phi1d)=0 v(phi1b)={vdd} v(phi1db)={vdd}
* the power-down release flip-flop held running at the operating point, or the first phi2 is lost
.ic v(xclock.release_state)={vdd}
* sum_out starts 0.2 V down
.ic v(out)={vcm-0.45} v(xsection.v2)={vcm-0.45} v(xsection.vg1)={vcm} v(xsection.vg2)={vcm}
.ic v(sum_out)={vcm-0.2} v(xsum.vg)={vcm}

* reference RC of 30 ns, stepped by 0.4 V at the start
Vstep step 0 PULSE(0 0.4 0 0.1n 0.1n 1 2)
Rref step rc 10k
Cref rc 0 3p

* rshunt gives the floating virtual grounds a DC path for the operating point under the presets
.options method=gear maxord=2 reltol=1e-6 vntol=1e-8 abstol=1e-14 rshunt=1e12
.tran 0.1n {2.76u*545e3*period} 0 0.5n

.control
set num_threads=1
save v(out) v(xsection.v2) v(sum_out) v(phi1) v(phi2) v(vcm) v(rc)
let vdd_level = @vdd[dc]
* the clock's own period; a probe source of its own would move the operating point
let clock_pulse = @vclk[pulse]
let period = clock_pulse[6]

* main run, phi2, phi1 and the next phi2 to its end
* phase ends: phi1 where clk starts to fall, the next phi2 where clk rises, and the same phi1
* held one period longer
let phase_end_at = period
let phi2_end_at = 1.5*period
let long_end_at = 2*period
let sum_end_at = 2.5*period
let sum_held_at = 4*period-20e-9
let main_stop = 2.76e-6*545e3*period
let long_stop = 7.35e-6*545e3*period
let half_period = period/2
let long_period = 10e-6*545e3*period
let short_high = period/2-5e-9
let ref1_at = period/2+0.5/545e3
let ref2_at = period+0.5/545e3
let phi2_stop = ref2_at+10e-9
let half_level = vdd_level/2
set phase_end = "$&phase_end_at"
set phi2_end = "$&phi2_end_at"
set long_end = "$&long_end_at"
tran 0.1n $&main_stop 0 0.5n
let half = vdd_level/2
meas tran edge when v(phi1)=half rise=1
meas tran edge2 when v(phi2)=half rise=1 from=$phase_end
let edge_ns = edge*1e9
set edge_at = "$&edge"
set edge2_at = "$&edge2"
@WINDOWS@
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

@TIGHT@
* What is left at the end of each phase, against the same phase held for a whole extra period:
* phi1 runs to 2 periods, and the following phi2, in which sum_sh takes the section, to 4.
* The trajectory up to the normal end of each phase is that of the main run.
let long_high = 1.5*period-5e-9
alter @vclk[pulse] = [ 0 $&vdd_level $&half_period 5n 5n $&long_high $&long_period ]
tran 0.1n $&long_stop 0 1n
meas tran held1 find v(out) at=$long_end
meas tran held2 find v(xsection.v2) at=$long_end
meas tran end1 find v(out) at=$phase_end
meas tran end2 find v(xsection.v2) at=$phase_end
let residue_ota1_ppm = 1e6*abs(end1-held1)/abs(held1-$start1_at)
let residue_ota2_ppm = 1e6*abs(end2-held2)/abs(held2-$start2_at)
* sum_sh takes the section in the phi2 after the long phi1
meas tran sum_start find v(sum_out) at=$long_end
meas tran sum_end find v(sum_out) at=$&sum_end_at
meas tran sum_held find v(sum_out) at=$&sum_held_at
let residue_sum_ppm = 1e6*abs(sum_end-sum_held)/abs(sum_held-sum_start)
let step_sum_v = sum_held-sum_start
print residue_ota1_ppm residue_ota2_ppm residue_sum_ppm step_sum_v

* Settling in phases as long as at 545 kHz, to the level that such a phase reaches, as the
* ota_settling rows judge it. The main run's level at its own phase end is unsettled at a faster
* clock, so that settle_ns would always fit its phase. Here phi1 of the run above is the long one.
meas tran ref1 find v(out) at=$&ref1_at
meas tran ref2 find v(xsection.v2) at=$&ref1_at
let band1f = 5e-4*abs(ref1-$start1_at)
let band2f = 5e-4*abs(ref2-$start2_at)
let error1f = abs(v(out)-ref1)*(time lt ref1_at)
let error2f = abs(v(xsection.v2)-ref2)*(time lt ref1_at)
meas tran last1f when error1f=band1f cross=last
meas tran last2f when error2f=band2f cross=last
let settle_full_ota1_ns = (last1f-$edge_at)*1e9
let settle_full_ota2_ns = (last2f-$edge_at)*1e9
set full_ota1 = "$&settle_full_ota1_ns"
set full_ota2 = "$&settle_full_ota2_ns"

* the next phi2 held long, for OTA1 settling back from the kick
alter @vclk[pulse] = [ 0 $&vdd_level $&half_period 5n 5n $&short_high $&long_period ]
tran 0.1n $&phi2_stop 0 0.5n
meas tran edge2f when v(phi2)=half_level rise=1 from=$phase_end
meas tran ref3 find v(out) at=$&ref2_at
meas tran level3f find v(vcm) at=$&ref2_at
let band3f = 5e-4*abs(ref3-level3f)
let error3f = abs(v(out)-ref3)*(time gt edge2f)*(time lt ref2_at)
meas tran last3f when error3f=band3f cross=last
let settle_full_phi2_ns = (last3f-edge2f)*1e9

* slack: the shorter of the two phase windows less what settles in it
let phase1_ns = (phase_end_at - $edge_at)*1e9
let phase2_ns = (phi2_end_at - $edge2_at)*1e9
let settle_full_ota1_ns = $full_ota1
let settle_full_ota2_ns = $full_ota2
let settle_full_ns = settle_full_ota1_ns
if settle_full_ota2_ns > settle_full_ns
  let settle_full_ns = settle_full_ota2_ns
end
let settle_slack_ns = phase1_ns-settle_full_ns
if phase2_ns-settle_full_phi2_ns < settle_slack_ns
  let settle_slack_ns = phase2_ns-settle_full_phi2_ns
end
if settle_full_phi2_ns > settle_full_ns
  let settle_full_ns = settle_full_phi2_ns
end
print settle_full_ota1_ns settle_full_ota2_ns settle_full_phi2_ns settle_full_ns phase1_ns phase2_ns settle_slack_ns
.endc
.end
"""


# The run at a tenfold tighter tolerance, in the 7.5 kHz deck only: it checks the integration of
# the OTA and switches that every section shares, and took 35 of the deck's 95 s at tt alone.
TIGHT = """\
* the same run at a tenfold tighter tolerance
option reltol=1e-7
tran 0.1n $&main_stop 0 0.5n
@WINDOWS_TIGHT@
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
"""


# The three settling windows: each output's start and final level, its 0.05% band and the last
# time it leaves that band. The tight run repeats them with "t" after every name, so that both
# runs judge the same windows.
WINDOWS = """\
meas tran final1{s} find v(out) at=$phase_end
meas tran start1{s} find v(out) at=$edge_at
meas tran final2{s} find v(xsection.v2) at=$phase_end
meas tran start2{s} find v(xsection.v2) at=$edge_at
meas tran final3{s} find v(out) at=$phi2_end
meas tran level3{s} find v(vcm) at=$phi2_end
let band1{s} = 5e-4*abs(final1{s}-start1{s})
let band2{s} = 5e-4*abs(final2{s}-start2{s})
let band3{s} = 5e-4*abs(final3{s}-level3{s})
let error1{s} = abs(v(out)-final1{s})*(time lt $phase_end)
let error2{s} = abs(v(xsection.v2)-final2{s})*(time lt $phase_end)
let error3{s} = abs(v(out)-final3{s})*(time gt $edge2_at)*(time lt $phi2_end)
meas tran last1{s} when error1{s}=band1{s} cross=last
meas tran last2{s} when error2{s}=band2{s} cross=last
meas tran last3{s} when error3{s}=band3{s} cross=last"""


def deck(k):
    name = NAMES[k]
    inputs = ["out" if other == name else "vcm" for other in NAMES]
    text = TEMPLATE.replace("@NAME@", name).replace("@FREQ@", f"{CENTRES[k] / 1e3:.3g}")
    tight = TIGHT.replace("@WINDOWS_TIGHT@", WINDOWS.format(s="t")) if name == "7k50" else ""
    text = text.replace("@TIGHT@", tight).replace("@WINDOWS@", WINDOWS.format(s=""))
    text = text.replace("@SUM_INPUTS@", " ".join(inputs))
    if SIGNS[k] > 0:
        return text.replace("@SIGN@", "positive").replace("@SUMMED@", "phi1, whose transfers load its output most")
    return text.replace("@SIGN@", "negative").replace("@SUMMED@", "phi2, where its output drives its summing capacitor")


def path(name):
    return BENCHES / ("settle.sp" if name == "7k50" else f"settle_{name}.sp")


def main():
    for k, name in enumerate(NAMES):
        path(name).write_text(deck(k))
        print(path(name))


if __name__ == "__main__":
    main()

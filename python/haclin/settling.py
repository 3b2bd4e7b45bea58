"""What each OTA leaves of a transfer at the end of its phase, from one clocked run of the drawn
7.5 kHz section with a phase held a period longer. The model takes these fractions."""

import numpy as np

from haclin import bench, measure

BLOCKS = ["switches", "cap_units", "biquad_core", "biquad_7k50", "sum_sh"]
PHASES = "phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db"
PHASE_END = bench.PERIOD
LONG_END = 2 * bench.PERIOD
SUM_END = LONG_END + bench.PERIOD / 2
SUM_HELD = 4 * bench.PERIOD - 20e-9
STOP = 7.35e-6 / bench.SCALE


def deck(corner):
    vdd, vcm = corner.vdd, corner.vcm
    # clk rises at half a period and stays high for a period and a half, then low to the end
    high = 1.5 * bench.PERIOD - bench.EDGE
    return f"""* OTA residues left at the phase ends, 7.5 kHz section
{bench.includes(corner, BLOCKS)}

{bench.supplies(corner)}
Vin vin_source 0 {vcm + 0.25}
Rin vin_source vin 1k
Vclk clk_source 0 PULSE(0 {vdd} {bench.PERIOD / 2} {bench.EDGE} {bench.EDGE} {high} {10e-6 / bench.SCALE})
Rclk clk_source clk 50

Xclock clk 0 {PHASES} vdd 0 phase_gen
Xbias vbn vbp vcn vcp 0 vdd 0 bias_ref
Xsection vin out vcm {PHASES} vbn vbp vcn vcp vdd 0 biquad_7k50
Xsum vcm out vcm vcm vcm vcm sum_out vcm {PHASES} vbn vbp vcn vcp vdd 0 sum_sh
Csum_load sum_out 0 5p

{bench.phase_nodeset(corner)}
* both states at the low end of the swing and vin near the top, the largest transfers
.ic v(out)={vcm - 0.45} v(xsection.v2)={vcm - 0.45} v(xsection.vg1)={vcm} v(xsection.vg2)={vcm}
.ic v(sum_out)={vcm - 0.2} v(xsum.vg)={vcm}

* The residues read the same to 0.3% at reltol 1e-6 and a 1 ns step, at a third of the time.
.options method=gear maxord=2 reltol=1e-4 vntol=1e-6 abstol=1e-14 rshunt=1e12
.tran 0.5n {STOP} 0 5n

.control
set num_threads=1
save v(out) v(xsection.v2) v(sum_out) v(phi1)
run
wrdata residues.dat v(out) v(xsection.v2) v(sum_out) v(phi1)
.endc
.end
"""


def residues(time_axis, out, v2, sum_out, phi1, vdd):
    """Fractions of the phi1 transfers of OTA1 and OTA2 and of sum_sh's phi2 transfer left undone."""
    rising = np.flatnonzero((phi1[:-1] < vdd / 2) & (phi1[1:] >= vdd / 2))
    if not rising.size:
        raise ValueError("phi1 never rises")
    i = rising[0]
    edge = time_axis[i] + (vdd / 2 - phi1[i]) * (time_axis[i + 1] - time_axis[i]) / (phi1[i + 1] - phi1[i])

    def left(v, start, end, held):
        at = measure.values_at(time_axis, v, [start, end, held])
        if at[2] == at[0]:
            raise ValueError("no transfer to measure")
        return abs(at[1] - at[2]) / abs(at[2] - at[0])

    return {
        "ota1": left(out, edge, PHASE_END, LONG_END),
        "ota2": left(v2, edge, PHASE_END, LONG_END),
        "sum": left(sum_out, LONG_END, SUM_END, SUM_HELD),
    }


def measure_residues(corner):
    bench.run_ngspice(corner, "residues", deck(corner))
    _, data = measure.read_wrdata(corner.folder / "residues.dat")
    return residues(data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], corner.vdd)

#!/usr/bin/env python3
"""phase_gen leaving power-down: the non-overlap gap when pd falls anywhere in a clock period."""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "python"))

from haclin import bench, measure  # noqa: E402

PHASES = ("phi1", "phi1b", "phi1d", "phi1db", "phi2", "phi2b", "phi2d", "phi2db")
LOADS = {"phi1": "3p", "phi2": "3p", "phi1b": "2p", "phi2b": "2p", "phi1d": "2p", "phi1db": "2p", "phi2d": "2p",
         "phi2db": "2p"}
# pd falls within one period from RELEASE_START, which holds a falling and then a rising clk edge
RELEASE_START = 0.75 * bench.PERIOD
AFTER = 2.5 * bench.PERIOD
# 1 ns steps read the gap within 0.6 ns of 0.2 ns steps at ss_hot, in a quarter of the time
TMAX = 1e-9


def edge_mid(rising):
    start = 1.5 * bench.PERIOD if rising else bench.PERIOD
    return start + bench.EDGE / 2


def release_times():
    """pd's fall at 12 instants evenly across one period, and finely near each clk edge, most
    finely at the rising edge that the release flip-flop samples on."""
    even = RELEASE_START + bench.PERIOD * (np.arange(12) + 0.5) / 12
    near_rise = edge_mid(True) + np.arange(-1.5e-9, 1.51e-9, 0.25e-9)
    near_fall = edge_mid(False) + np.arange(-2e-9, 2.01e-9, 1e-9)
    return np.sort(np.concatenate([even, near_rise, near_fall]))


def deck(corner, release, name):
    vdd = corner.vdd
    loads = "\n".join(f"Cload_{phase} {phase} 0 {LOADS[phase]}" for phase in PHASES)
    return f"""* phase_gen leaving power-down at {release * 1e6:.5f} us
{bench.includes(corner, ["phase_gen"])}

Vdd vdd 0 {vdd}
{bench.clock_source(corner)}
Vpd pd 0 PWL(0 {vdd} {release:.5e} {vdd} {release + bench.EDGE:.5e} 0)
Xphase clk pd {" ".join(PHASES)} vdd 0 phase_gen
{loads}

.tran {TMAX} {release + AFTER:.5e} 0 {TMAX}

.control
set num_threads=1
run
wrdata {name}.dat v(phi1) v(phi1d) v(phi2) v(phi2d)
.endc
.end
"""


def run(corner, k, release):
    name = f"pd_gap_{k}"
    bench.run_ngspice(corner, name, deck(corner, release, name))
    _, data = measure.read_wrdata(corner.folder / f"{name}.dat")
    return data[:, 0], [data[:, 2 * column + 1] for column in range(4)]


def crossings(time_axis, v, level, rising):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return time_axis[index] + fraction * (time_axis[index + 1] - time_axis[index])


def gaps(time_axis, early, delayed_other, level):
    """Time from the other side's delayed phase falling to each rise of this phase; negative
    where the delayed phase is still high at the rise (an overlap), by how long it stays high."""
    found = []
    falls = crossings(time_axis, delayed_other, level, rising=False)
    for rise in crossings(time_axis, early, level, rising=True):
        if np.interp(rise, time_axis, delayed_other) > level:
            later = falls[falls > rise]
            found.append(-(later[0] - rise) if later.size else -np.inf)
        elif (earlier := falls[falls < rise]).size:
            found.append(rise - earlier[-1])
    return found


def main():
    corner = bench.corner_from_environment()
    releases = release_times()
    bench.spice_init(corner.folder)
    with ThreadPoolExecutor(2) as pool:
        runs = [pool.submit(run, corner, k, release) for k, release in enumerate(releases)]
        results = [job.result() for job in runs]
    level = corner.vdd / 2

    worst, first_lengths, steady_lengths = np.inf, [], []
    for k, (release, (time_axis, (phi1, phi1d, phi2, phi2d))) in enumerate(zip(releases, results)):
        found = gaps(time_axis, phi1, phi2d, level) + gaps(time_axis, phi2, phi1d, level)
        worst = min([worst] + found)
        rises = crossings(time_axis, phi1, level, rising=True)
        falls = crossings(time_axis, phi1, level, rising=False)
        rises = rises[rises > release]
        if rises.size == 0 or not (falls > rises[0]).any():
            raise bench.BenchError(f"copy {k}: phi1 never ran a whole phase after pd fell at {release * 1e6:.4f} us")
        first_lengths.append(falls[falls > rises[0]][0] - rises[0])
        # the last whole phi1 of the run, an ordinary one
        whole = [(rise, falls[falls > rise][0]) for rise in rises if (falls > rise).any()]
        steady_lengths.append(whole[-1][1] - whole[-1][0])

    print(f"releases = {len(releases)}")
    print(f"pd_gap_min_ns = {worst * 1e9:.3f}")
    print(f"first_phase_min_ns = {min(first_lengths) * 1e9:.2f}")
    print(f"phase_ns = {min(steady_lengths) * 1e9:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, ValueError, OSError) as error:
        sys.exit(f"pd_gap: {error}")

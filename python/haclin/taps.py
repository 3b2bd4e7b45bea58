"""sum_sh driven one section input at a time by a step, as the sum_taps bench and the model take it."""

from concurrent.futures import ThreadPoolExecutor

import numpy as np

from haclin import bench, lerner, measure

STEP = 0.1
BLOCKS = ["switches", "cap_units", "sum_sh"]
# a tap counts as moved at a tenth of the step, a quarter of the smallest weight
THRESHOLD = 0.1


def step_source(name, corner, step_period):
    # A section output moves only in phi1, so the bench input steps in the middle of phi1.
    start = bench.PERIOD / 2 + step_period * bench.PERIOD + bench.PERIOD / 4
    return f"Vstep_{name} in_{name} 0 PWL(0 {corner.vcm} {start} {corner.vcm} {start + 10e-9} {corner.vcm + STEP})"


def sum_instance(name, vcm):
    inputs = " ".join(f"in_{name}" if other == name else "vcm" for other in lerner.NAMES)
    return (
        f"Xsum_{name} {inputs} out_{name} vcm phi1 phi1b phi1d phi1db phi2 phi2b phi2d phi2db\n"
        f"+ vbn vbp vcn vcp vdd 0 sum_sh\n"
        f"Cload_{name} out_{name} 0 5p\n"
        f".ic v(out_{name})={vcm} v(xsum_{name}.vg)={vcm}"
    )


def deck(corner, title, periods, step_period, options, step="5n", names=lerner.NAMES, ideal=False):
    sources = "\n".join(step_source(name, corner, step_period) for name in names)
    instances = "\n".join(sum_instance(name, corner.vcm) for name in names)
    outputs = [f"v(out_{name})" for name in names]
    return bench.clocked_deck(corner, title, BLOCKS, f"{sources}\n{instances}", outputs, periods, options, step,
                              ideal)


def run_each(corner, title, periods, step_period, options, step="5n", ideal=False):
    """One run a section input, side by side; the time axis and held vout of each, by name."""
    def one(name):
        label = f"{title} {name}"
        bench.run_ngspice(corner, label.replace(" ", "_"),
                          deck(corner, label, periods, step_period, options, step, names=(name,), ideal=ideal))
        _, data = measure.read_wrdata(corner.folder / f"{label.replace(' ', '_')}.dat")
        return data[:, 0], data[:, 1]

    bench.spice_init(corner.folder)
    with ThreadPoolExecutor(len(lerner.NAMES)) as pool:
        runs = {name: pool.submit(one, name) for name in lerner.NAMES}
        return {name: run.result() for name, run in runs.items()}


# The model's own short run: the step in period 2 and two periods after it. Signs and the phase
# in which each tap lands need no tight tolerance, since the smallest tap moves vout by 48 mV.
# The phase and sample in which a tap lands are set by sum_sh's switches, so the run clocks sum_sh
# with ideal phases: at ff_cold a run took 2.1 s of CPU against 14.6 s for the same deck with
# phase_gen from the CI run on 5c30db6, and read the same arrival. sum_taps and section_taps keep the drawn phase_gen.
ARRIVAL_PERIODS = 4
ARRIVAL_STEP_PERIOD = 2


def first_arrival(ends, step_period):
    """Phase end (1 the end of the step's phi1, 2 its phi2, 3 the next phi1...) and sign of a tap.

    ends holds vout at every phase end of the run, phi1 first. Each is taken against the same
    phase's end in the period before the step, because vout can stand apart by a few mV in phi1
    and phi2 for reasons of its own. A tap that never shows is returned as 0 with no sign.
    """
    ends = np.asarray(ends, float)
    first = 2 * step_period
    if len(ends) <= first or first < 2:
        raise ValueError(f"{len(ends)} phase ends hold nothing after a step in period {step_period}")
    moved = np.array([ends[j] - ends[first - 2 + j % 2] for j in range(first, len(ends))])
    # At this run's loose tolerance the held vout wanders by up to 12 mV from one phase end to
    # the next (ff_cold, mismatch sample 1), more than a tenth of the step. The tap has landed
    # where vout has moved by half its largest move, 24 mV or more for the smallest tap.
    threshold = max(THRESHOLD * STEP, np.max(np.abs(moved)) / 2)
    for j, move in enumerate(moved):
        if abs(move) > threshold:
            return j + 1, int(np.sign(move))
    return 0, 0


def arrivals(corner):
    """Sign, phase (1 or 2) and delay in periods of every section's tap through sum_sh alone."""
    runs = run_each(corner, "tap arrivals", ARRIVAL_PERIODS, ARRIVAL_STEP_PERIOD, "reltol=1e-3", "10n", ideal=True)
    instants = bench.phase_end_instants(ARRIVAL_PERIODS)

    found = {}
    for name in lerner.NAMES:
        time_axis, vout = runs[name]
        ends = measure.values_at(time_axis, vout, instants)
        arrival, sign = first_arrival(ends, ARRIVAL_STEP_PERIOD)
        if not arrival:
            raise bench.BenchError(f"the {name} tap never reaches vout within {ARRIVAL_PERIODS} periods")
        found[name] = {"sign": sign, "phase": 2 - arrival % 2, "delay": (arrival - 1) // 2}
    return found

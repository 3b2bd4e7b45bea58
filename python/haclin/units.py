"""Integer capacitor units for the six biquads and the summing sample-and-hold."""

import argparse

import numpy as np

from haclin import lerner, statespace
from haclin.statespace import Design, Section, Summer, pole_of
from haclin.measure import group_delay

INT_RANGE = (50, 80)
LOOP_MAX = 40
IN_RANGE = (1, 4)
SUM_MAX = 30
HOLD_GAPS = (1, 2)

LIMIT_ANGLE = 2e-4
LIMIT_RADIUS = 3e-5
LIMIT_RESIDUE = 3e-3

# 10 kHz gain of the rounded units, up to 0.4 dB above the nominal -0.5 dB, because the OTAs'
# finite gain takes about that much (the whole filter at tt read 0.34 dB under its units)
GAIN_WINDOW = (-0.5, -0.1)
DELAY_LIMITS = (260e-6, 340e-6)
DELAY_MARGIN = 3.5e-6
RHO_SPAN = 0.012

INPUT_PEAK = 0.2
STATE_PEAK = 0.4
STATE_FLOOR = 0.3

# kT/C at 85 C, whose budget is 220 uV. Pole limits and noise pull against each other
# in 50-80 unit integrators, so the search holds the noise and lets the limits give.
NOISE_TEMPERATURE = 358.15
NOISE_LIMIT = 240e-6
SUM_NOISE_SHARE = 0.03
UNIT_WEIGHT = 5.0
EXCESS_WEIGHT = 2000.0
POOL_ERROR = 3.0

# OTA1 settles on c_int1 over everything on vg1, so a section whose damping and frequency
# capacitors load vg1 heavily settles slowly (0.59 took 570 ns at ss_hot where 0.76 took 300).
# A positive section's summing capacitor also loads OTA1 while it settles in phi1, so those
# sections need the higher feedback factor.
BETA_MIN = {1: 0.70, -1: 0.55}
# c_in of the main sections, taken for every section when the bound is applied
BETA_C_IN = 2

SCALE_STEP = 2e-4
SHORTLIST = 400


def shape_norms(pole, length=6000):
    """L1 norms of (1 - z^-1)/D(z) and z^-1/D(z), the v1 and v2 shapes per unit k_in."""
    n = np.arange(length)
    r, theta = abs(pole), np.angle(pole)
    u = r ** n * np.sin((n + 1) * theta) / np.sin(theta)
    delayed = np.concatenate([[0.0], u[:-1]])
    return np.abs(u - delayed).sum(), np.abs(delayed).sum()


def pole_candidates(theta, int_range=INT_RANGE, loop_max=LOOP_MAX):
    """Every (c_int1, c_int2, c_couple, c_damp) with c_freq next to the pole angle.

    The error is the larger of the angle and radius errors, each over its limit.
    """
    ints = np.arange(int_range[0], int_range[1] + 1)
    loops = np.arange(1, loop_max + 1)
    c_int1, c_int2, c_couple, c_damp = (
        grid.ravel().astype(float) for grid in np.meshgrid(ints, ints, loops, loops, indexing="ij")
    )

    # c_freq from 2 r cos(theta) = 2 - k_c (k_f + k_d), and its two neighbours
    nearest = np.round((2 - 2 * lerner.R * np.cos(theta)) * c_int1 * c_int2 / c_couple - c_damp)
    found = []
    for offset in (-1, 0, 1):
        c_freq = nearest + offset
        keep = (c_freq >= 1) & (c_freq <= loop_max)
        r, angle = pole_of(c_int1[keep], c_int2[keep], c_couple[keep], c_freq[keep], c_damp[keep])
        error = np.maximum(np.abs(angle / theta - 1) / LIMIT_ANGLE, np.abs(r - lerner.R) / LIMIT_RADIUS)
        found.append((c_int1[keep], c_int2[keep], c_couple[keep], c_freq[keep], c_damp[keep], error))
    names = ("c_int1", "c_int2", "c_couple", "c_freq", "c_damp", "error")
    return {name: np.concatenate([part[i] for part in found]) for i, name in enumerate(names)}


def pole_pool(theta, beta_min, int_range=INT_RANGE, loop_max=LOOP_MAX, bound=POOL_ERROR):
    """Sets within bound times the pole limits, or within 5% of the least error where none is."""
    pool = pole_candidates(theta, int_range, loop_max)
    beta = pool["c_int1"] / (pool["c_int1"] + BETA_C_IN + pool["c_freq"] + pool["c_damp"])
    pool = {key: value[beta >= beta_min] for key, value in pool.items()}
    bound = max(bound, 1.05 * pool["error"].min())
    return {key: value[pool["error"] <= bound] for key, value in pool.items()}


def section_noise(pool, c_in, residue, temperature=NOISE_TEMPERATURE, points=201):
    """In-band kT/C variance at vout from c_in, c_freq and c_couple, per (pole set, c_in).

    Cs/Cf is the residue over k_in, so a section with small states needs a large summing
    ratio and brings its noise up with it. The hold's own shaping is left out.
    """
    f = np.linspace(*statespace.NOISE_BAND, points)
    zi = lerner.unit_delay(f)[None, :]
    k_c = (pool["c_couple"] / pool["c_int2"])[:, None]
    k_f = (pool["c_freq"] / pool["c_int1"])[:, None]
    k_d = (pool["c_damp"] / pool["c_int1"])[:, None]
    denominator = 1 - (2 - k_c * (k_f + k_d)) * zi + (1 - k_c * k_d) * zi ** 2
    shape = np.trapezoid(np.abs((1 - zi) / denominator) ** 2, f, axis=1)
    coupled = np.trapezoid(np.abs(k_c * (k_f + k_d - k_d * zi) / denominator) ** 2, f, axis=1)

    # 2 kT/C per transfer, white, one-sided density 2 sigma^2 T
    density = 2 * (2 * statespace.BOLTZMANN * temperature / statespace.UNIT_CAP) * lerner.T
    k_in = c_in[None, :] / pool["c_int1"][:, None]
    v1 = (
        (k_in ** 2 / c_in[None, :] + k_f ** 2 / pool["c_freq"][:, None]) * shape[:, None]
        + (coupled / pool["c_couple"])[:, None]
    )
    return density * v1 * (residue / k_in) ** 2


def section_candidates(pool, pole, residue, floor=STATE_FLOOR, sum_max=SUM_MAX):
    """Every pole set with every c_in and summing cap, states within the peak.

    gain is c_in Cs / c_int1, the residue times Cf, and noise the section's kT/C variance
    at vout in uV^2. The state floor is dropped only where no set reaches it.
    """
    norms = shape_norms(pole)
    c_in = np.arange(IN_RANGE[0], IN_RANGE[1] + 1, dtype=float)
    k_in = c_in[None, :] / pool["c_int1"][:, None]
    v1_peak = INPUT_PEAK * k_in * norms[0]
    v2_peak = INPUT_PEAK * k_in * (pool["c_couple"] / pool["c_int2"])[:, None] * norms[1]
    usable = (v1_peak <= STATE_PEAK) & (v2_peak <= STATE_PEAK)
    level = usable & (np.maximum(v1_peak, v2_peak) >= floor)
    if level.any():
        usable = level
    if not usable.any():
        raise ValueError("no unit set keeps every state within its peak")

    loop_units = pool["c_int1"] + pool["c_int2"] + pool["c_couple"] + pool["c_freq"] + pool["c_damp"]
    noise = 1e12 * section_noise(pool, c_in, residue)
    i, j = np.nonzero(usable)
    cs = np.arange(1, sum_max + 1, dtype=float)
    pick, cs_grid = np.repeat(i, len(cs)), np.tile(cs, len(i))
    c_in_grid = np.repeat(c_in[j], len(cs))
    candidates = {name: pool[name][pick] for name in ("c_int1", "c_int2", "c_couple", "c_freq", "c_damp", "error")}
    candidates.update(
        c_in=c_in_grid,
        cs=cs_grid,
        gain=c_in_grid * cs_grid / pool["c_int1"][pick],
        noise=np.repeat(noise[i, j], len(cs)),
        units=np.repeat(loop_units[i] + c_in[j], len(cs)) + cs_grid,
    )
    return candidates


def cheapest(candidates, lattice, tolerance, cost, allowed):
    """Least cost and its candidate at every lattice scale within the residue tolerance.

    Each candidate sits on its nearest lattice point, so the reach is cut by half a step
    to keep the true residue error within the tolerance.
    """
    reach = int(np.floor((np.log1p(tolerance) - 0.5 * SCALE_STEP) / SCALE_STEP))
    best = np.full(len(lattice) + 2 * reach, np.inf)
    index = np.full(best.shape, -1)
    point = np.round((np.log(candidates["gain"]) - lattice[0]) / SCALE_STEP).astype(int) + reach
    keep = allowed & (point >= 0) & (point < len(best))
    order = np.nonzero(keep)[0]
    order = order[np.argsort(-cost[order], kind="stable")]
    best[point[order]] = cost[order]
    index[point[order]] = order
    if reach < 0:
        return np.full(len(lattice), np.inf), np.full(len(lattice), -1)

    # least over the 2 reach + 1 points around every lattice scale
    window = np.lib.stride_tricks.sliding_window_view(best, 2 * reach + 1)
    where = np.argmin(window, axis=1)
    rows = np.arange(len(lattice))
    return window[rows, where], index[rows + where]


def hold_gain(damping):
    return abs(lerner.hold(10e3, damping))


def summers(scale, rho_values, sum_max=SUM_MAX):
    """Least (cf + cd) per lattice scale and weight that puts the 10 kHz gain in its window.

    The gain of a common scale S over Cf is the ideal one times S / (Cf scale), with
    scale the ideal scale for that weight and hold. No two choices have the same units.
    """
    base = np.log(np.array([lerner.scale(rho) for rho in rho_values]))
    choices = [(cf, cf - gap) for cf in range(2, sum_max + 1) for gap in HOLD_GAPS if cf - gap >= 1]
    window = (np.array(GAIN_WINDOW) - lerner.GAIN_10K_DB) * np.log(10) / 20
    best_units = np.full((len(scale), len(rho_values)), np.inf)
    best_choice = np.full(best_units.shape, -1)
    for n in sorted(range(len(choices)), key=lambda n: -sum(choices[n])):
        cf, cd = choices[n]
        centre = np.log(cf) + base - np.log(hold_gain(1 - cd / cf))
        first = np.searchsorted(scale, centre + window[0])
        last = np.searchsorted(scale, centre + window[1], side="right")
        for m in range(len(rho_values)):
            best_units[first[m]:last[m], m] = cf + cd
            best_choice[first[m]:last[m], m] = n
    return best_units, best_choice, choices


class Lattice:
    """Log lattice of the common scale S, and of rho S for the correctors."""

    def __init__(self, candidates, rho_range, sum_max=SUM_MAX):
        self.candidates = candidates
        self.main = np.nonzero(~lerner.CORRECTORS)[0]
        self.correctors = np.nonzero(lerner.CORRECTORS)[0]
        low = max(np.log(candidates[k]["gain"].min()) for k in self.main)
        high = min(np.log(candidates[k]["gain"].max()) for k in self.main)

        # scales that some Cf up to sum_max can bring into the gain window
        reach = lerner.scale(rho_range[0]) * 10 ** ((GAIN_WINDOW[1] - lerner.GAIN_10K_DB) / 20)
        low = max(low, np.log(0.5 * reach))
        high = min(high, np.log(sum_max * reach))
        self.scale = np.arange(np.floor(low / SCALE_STEP), np.ceil(high / SCALE_STEP) + 1) * SCALE_STEP
        self.shifts = np.arange(
            np.ceil(np.log(rho_range[0]) / SCALE_STEP), np.floor(np.log(rho_range[1]) / SCALE_STEP) + 1
        ).astype(int)
        if len(self.shifts) == 0:
            self.shifts = np.array([int(np.round(np.log(rho_range[0]) / SCALE_STEP))])
        self.rho = np.exp(self.shifts * SCALE_STEP)

        # corrector point of scale i and weight m is rows[i, m] on the wide lattice
        span = self.shifts.max() - self.shifts.min()
        self.wide = self.scale[0] + (self.shifts.min() + np.arange(len(self.scale) + span)) * SCALE_STEP
        self.rows = np.arange(len(self.scale))[:, None] + (self.shifts - self.shifts.min())[None, :]
        self.sum_units, self.sum_choice, self.sum_choices = summers(self.scale, self.rho, sum_max)

    def least(self, level, key):
        """Least total of key over the lattice with every error within level times its limit.

        Returns the total per (scale, weight) and the candidate picked for each section.
        """
        tolerance = level * LIMIT_RESIDUE
        total = np.where(np.isfinite(self.sum_units), 0.0, np.inf)
        picks = {}
        for k, candidates in enumerate(self.candidates):
            cost = key(candidates)
            allowed = candidates["error"] <= level
            if k in self.main:
                value, picks[k] = cheapest(candidates, self.scale, tolerance, cost, allowed)
                total = total + value[:, None]
            else:
                value, index = cheapest(candidates, self.wide, tolerance, cost, allowed)
                total = total + value[self.rows]
                picks[k] = index[self.rows]
        return total, picks

    def feasible(self, level, noise_cap):
        noise, _ = self.least(level, lambda candidates: candidates["noise"])
        return bool((noise <= noise_cap).any())

    def designs(self, level, noise_cap, count=SHORTLIST):
        """Designs of least cost with noise under the cap, at most count of them."""
        noise, _ = self.least(level, lambda candidates: candidates["noise"])
        total, picks = self.least(level, cost)
        total = total + UNIT_WEIGHT * self.sum_units
        total = np.where(noise <= noise_cap, total, np.inf)
        found = {}
        for flat in np.argsort(total, axis=None)[:min(count, np.count_nonzero(np.isfinite(total)))]:
            i, m = np.unravel_index(flat, total.shape)
            chosen = [picks[k][i] if k in self.main else picks[k][i, m] for k in range(len(self.candidates))]
            design = build(self.candidates, chosen, *self.sum_choices[self.sum_choice[i, m]])
            found.setdefault((design.sections, design.summer), (total[i, m], design))
        return list(found.values())


def cost(candidates):
    """Noise in uV^2, units, and pole errors past their limits where the level allows it."""
    excess = np.maximum(candidates["error"] - 1, 0)
    return candidates["noise"] + UNIT_WEIGHT * candidates["units"] + EXCESS_WEIGHT * excess


def least_level(lattice, noise_cap, low, high=50.0):
    """Least common error level, in limits, that keeps the noise under the cap."""
    if lattice.feasible(low, noise_cap):
        return low
    if not lattice.feasible(high, noise_cap):
        raise ValueError(f"no unit set within {high} times the limits keeps the noise under the cap")
    for _ in range(24):
        middle = 0.5 * (low + high)
        low, high = (low, middle) if lattice.feasible(middle, noise_cap) else (middle, high)
    return high


def search(rho=None, int_range=INT_RANGE, loop_max=LOOP_MAX, sum_max=SUM_MAX, floor=STATE_FLOOR,
           noise_limit=NOISE_LIMIT):
    """Unit counts with the least worst rounding error that keeps kT/C under its limit.

    Every error (pole angle, radius and residue against the common scale) is taken over
    its limit, and the search finds the least level that every section holds at some
    common scale S and corrector weight rho. These run over a log lattice, and each
    section takes the candidates whose residue c_in Cs / c_int1 lies within the level of
    S (or rho S). At that level the cheapest designs in noise and units are built, and
    the delay window of the rounded units decides among them, because rounding moves it
    by a few microseconds.
    """
    thetas = lerner.angle(lerner.CENTRES)
    ideal = lerner.poles()
    centre = lerner.centred_rho() if rho is None else rho
    rho_range = (centre - RHO_SPAN, centre + RHO_SPAN) if rho is None else (rho, rho)
    residues = np.abs(lerner.ideal_residues(centre))

    candidates = []
    for k, theta in enumerate(thetas):
        pool = pole_pool(theta, BETA_MIN[lerner.SIGNS[k]], int_range, loop_max)
        section_floor = 0.0 if lerner.CORRECTORS[k] else floor
        candidates.append(section_candidates(pool, ideal[k], residues[k], section_floor, sum_max))
    lattice = Lattice(candidates, rho_range, sum_max)

    # the summing caps and Cd add a few percent of variance, left to the cap's margin
    noise_cap = (1e6 * noise_limit) ** 2 / (1 + SUM_NOISE_SHARE)
    low = max(1.0, max(candidates_k["error"].min() for candidates_k in candidates))
    level = least_level(lattice, noise_cap, low)
    designs = lattice.designs(level * (1 + 1e-9), noise_cap)

    # The window above is placed on the common scale. The rounded residues move the gain a
    # little more, so the response itself decides between designs near its edges.
    def rank(entry):
        total, design = entry
        gain = lerner.figures(statespace.response(design))["gain_10k_db"]
        outside = not GAIN_WINDOW[0] <= gain <= GAIN_WINDOW[1]
        return (outside, -min(delay_margin(design), DELAY_MARGIN), total)

    return min(designs, key=rank)[1]


def build(candidates, picks, cf, cd):
    """Design from one candidate per section, with rho fitted to the corrector residues."""
    names = ("c_int1", "c_int2", "c_in", "c_couple", "c_freq", "c_damp")
    sections = tuple(Section(*(int(candidates[k][name][j]) for name in names)) for k, j in enumerate(picks))
    summer = Summer(tuple(int(candidates[k]["cs"][j]) for k, j in enumerate(picks)), cf, cd)
    gains = np.array([candidates[k]["gain"][j] for k, j in enumerate(picks)])
    main, corrector = gains[~lerner.CORRECTORS], gains[lerner.CORRECTORS]
    rho = (corrector.min() + corrector.max()) / (main.min() + main.max())
    return Design(sections, summer, float(rho))


def delay_margin(design):
    f = np.linspace(*lerner.PASSBAND, 401)
    delay = group_delay(f, statespace.response(design)(f))
    return min(delay.min() - DELAY_LIMITS[0], DELAY_LIMITS[1] - delay.max())


def report(design):
    errors = design.errors()
    peaks = statespace.state_peaks(design)
    lines = [f"rho = {design.rho:.4f}", ""]
    lines.append(
        f"{'section':>8} {'c_int1':>6} {'c_int2':>6} {'c_in':>4} {'c_couple':>8} {'c_freq':>6} {'c_damp':>6} "
        f"{'cs':>4} {'angle %':>8} {'radius':>8} {'residue %':>9} {'v1 V':>6} {'v2 V':>6}"
    )
    for k, (name, section) in enumerate(zip(lerner.NAMES, design.sections)):
        lines.append(
            f"{name:>8} {section.c_int1:>6} {section.c_int2:>6} {section.c_in:>4} {section.c_couple:>8} "
            f"{section.c_freq:>6} {section.c_damp:>6} {design.summer.cs[k]:>4} "
            f"{100 * errors['angle'][k]:>8.4f} {errors['radius'][k]:>8.1e} {100 * errors['residue'][k]:>9.3f} "
            f"{peaks['v1'][k]:>6.3f} {peaks['v2'][k]:>6.3f}"
        )
    lines.append(f"sum_sh: cf = {design.summer.cf}, cd = {design.summer.cd}, vout peak {peaks['vout']:.3f} V")
    lines.append(f"total units: {design.total}")

    figures = lerner.figures(statespace.response(design))
    sampled = lerner.figures(statespace.response(design, with_latency=False))
    lines += [
        "",
        f"gain at 10 kHz    {figures['gain_10k_db']:.3f} dB",
        f"ripple            {figures['ripple_db']:.3f} dB (margin {2.0 - figures['ripple_db']:.3f} dB)",
        f"delay, held vout  {1e6 * figures['delay_min']:.2f} to {1e6 * figures['delay_max']:.2f} us "
        f"(margins {1e6 * figures['delay_min'] - 260:.2f} and {340 - 1e6 * figures['delay_max']:.2f} us)",
        f"delay, sampled    {1e6 * sampled['delay_min']:.2f} to {1e6 * sampled['delay_max']:.2f} us",
        f"stopband          {figures['stopband_db']:.2f} dB (margin {figures['stopband_db'] - 36:.2f} dB)",
        f"-6 dB edges       {figures['edge_low'] / 1e3:.4f} and {figures['edge_high'] / 1e3:.4f} kHz",
        f"kT/C noise        {1e6 * statespace.noise_rms(design, 300.15):.1f} uV at 27 C, "
        f"{1e6 * statespace.noise_rms(design, 358.15):.1f} uV at 85 C",
    ]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="capacitor unit search")
    parser.add_argument("--rho", type=float, help="corrector weight (default: fitted within the delay window)")
    parser.add_argument("--int-min", type=int, default=INT_RANGE[0])
    parser.add_argument("--int-max", type=int, default=INT_RANGE[1])
    parser.add_argument("--loop-max", type=int, default=LOOP_MAX)
    parser.add_argument("--sum-max", type=int, default=SUM_MAX)
    parser.add_argument("--floor", type=float, default=STATE_FLOOR)
    parser.add_argument("--noise", type=float, default=1e6 * NOISE_LIMIT, help="kT/C limit at 85 C, uV rms")
    args = parser.parse_args()
    design = search(args.rho, (args.int_min, args.int_max), args.loop_max, args.sum_max, args.floor,
                    1e-6 * args.noise)
    print(report(design))


if __name__ == "__main__":
    main()

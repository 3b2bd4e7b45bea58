"""Charge-equation state-space model of the biquads and sum_sh.

Capacitors are in units of UNIT_CAP: the netlists' integer counts, or measured capacitances
over UNIT_CAP as floats.
"""

from dataclasses import dataclass

import numpy as np

from haclin import lerner

BOLTZMANN = 1.380649e-23
UNIT_CAP = 100e-15
NOISE_BAND = (6.67e3, 13.33e3)

SECTION_CAPS = ("c_in", "c_couple", "c_freq")


def pole_of(c_int1, c_int2, c_couple, c_freq, c_damp):
    """r^2 = 1 - k_c k_d and 2 r cos(theta) = 2 - k_c (k_f + k_d)."""
    k_c = np.asarray(c_couple, float) / c_int2
    k_f = np.asarray(c_freq, float) / c_int1
    k_d = np.asarray(c_damp, float) / c_int1
    r = np.sqrt(np.clip(1 - k_c * k_d, 0, None))
    theta = np.arccos(np.clip((2 - k_c * (k_f + k_d)) / (2 * r), -1, 1))
    return r, theta


@dataclass(frozen=True)
class Section:
    c_int1: int
    c_int2: int
    c_in: int
    c_couple: int
    c_freq: int
    c_damp: int

    @property
    def k_in(self):
        return self.c_in / self.c_int1

    @property
    def k_c(self):
        return self.c_couple / self.c_int2

    @property
    def k_f(self):
        return self.c_freq / self.c_int1

    @property
    def k_d(self):
        return self.c_damp / self.c_int1

    @property
    def pole(self):
        r, theta = pole_of(self.c_int1, self.c_int2, self.c_couple, self.c_freq, self.c_damp)
        return r * np.exp(1j * theta)

    @property
    def total(self):
        return self.c_int1 + self.c_int2 + self.c_in + self.c_couple + self.c_freq + self.c_damp


@dataclass(frozen=True)
class Summer:
    cs: tuple
    cf: int
    cd: int

    @property
    def damping(self):
        return 1 - self.cd / self.cf

    @property
    def total(self):
        return sum(self.cs) + self.cf + self.cd


@dataclass
class Design:
    sections: tuple
    summer: Summer
    rho: float

    def residues(self):
        return np.array([
            sign * section.k_in * cs / self.summer.cf
            for sign, section, cs in zip(lerner.SIGNS, self.sections, self.summer.cs)
        ])

    def common_scale(self):
        """Scale that sets the least worst residue error, each residue over sign and weight."""
        ratios = self.residues() / (lerner.SIGNS * lerner.weights(self.rho))
        return 0.5 * (ratios.min() + ratios.max())

    def errors(self):
        """Pole errors against the ideal poles, residue errors against the common scale.

        A common scale error only moves the 10 kHz gain, so each residue is judged
        against the others and the gain is checked on its own.
        """
        poles = np.array([section.pole for section in self.sections])
        target = self.common_scale() * lerner.SIGNS * lerner.weights(self.rho)
        return {
            "angle": np.abs(np.angle(poles) / lerner.angle(lerner.CENTRES) - 1),
            "radius": np.abs(np.abs(poles) - lerner.R),
            "residue": np.abs(self.residues() / target - 1),
        }

    @property
    def total(self):
        return sum(section.total for section in self.sections) + self.summer.total


def state_names():
    names = []
    for name in lerner.NAMES:
        names += [f"v1_{name}", f"v2_{name}"]
    return names + ["vout"]


def step(design, state, x, noise=None, gain=np.inf, settling=0.0):
    """One clock period: v2 and v1 settle in phi1, vout in phi2.

    state has shape (13, ...). noise maps (section index or "sum", cap name) to an
    equivalent voltage added to what that cap samples. gain is the OTA DC gain A0, so
    every virtual ground sits at -v_out/A0. settling is the fraction of each step left
    unsettled at the end of its phase, one for every OTA or a dict with keys ota1, ota2 and sum.
    """
    noise = noise or {}
    if isinstance(settling, dict):
        left1, left2, left_sum = settling["ota1"], settling["ota2"], settling["sum"]
    else:
        left1 = left2 = left_sum = settling
    beta = 0.0 if np.isinf(gain) else 1.0 / gain
    new = np.zeros_like(state, dtype=np.result_type(state, x, float))

    for k, section in enumerate(design.sections):
        v1, v2 = state[2 * k], state[2 * k + 1]
        c_int1, c_int2 = section.c_int1, section.c_int2
        c_in, c_couple, c_freq, c_damp = section.c_in, section.c_couple, section.c_freq, section.c_damp
        e_in = noise.get((k, "c_in"), 0.0)
        e_couple = noise.get((k, "c_couple"), 0.0)
        e_freq = noise.get((k, "c_freq"), 0.0)

        # vg2 in phi1: c_couple dumps v1 of the last phi2
        v2_new = (c_int2 * (1 + beta) * v2 + c_couple * (v1 + e_couple)) / (c_int2 * (1 + beta) + c_couple * beta)
        v2_new = v2_new - left2 * (v2_new - v2)

        # vg1 in phi1: c_in, c_freq and the unswitched c_damp
        v1_new = (
            (c_int1 * (1 + beta) + c_damp * beta) * v1
            + c_damp * v2
            + c_in * (x + e_in)
            - (c_damp + c_freq) * v2_new
            - c_freq * e_freq
        ) / (c_int1 * (1 + beta) + (c_damp + c_in + c_freq) * beta)
        v1_new = v1_new - left1 * (v1_new - v1)

        new[2 * k], new[2 * k + 1] = v1_new, v2_new

    # vg3 in phi2: each Cs_k on its own phase, Cd de-integrates the last vout
    summer = design.summer
    vout = state[-1]
    charge = (summer.cf * (1 + beta) - summer.cd) * vout - summer.cd * noise.get(("sum", "cd"), 0.0)
    for k, cs in enumerate(summer.cs):
        charge = charge + lerner.SIGNS[k] * cs * (new[2 * k] + noise.get(("sum", f"cs_{k}"), 0.0))
    vout_new = charge / (summer.cf * (1 + beta) + beta * (sum(summer.cs) + summer.cd))
    new[-1] = vout_new - left_sum * (vout_new - vout)
    return new


def matrices(design, gain=np.inf, settling=0.0):
    """s[n] = A s[n-1] + B x[n]; vout is the last state."""
    size = 2 * len(design.sections) + 1
    a = step(design, np.eye(size), 0.0, gain=gain, settling=settling)
    b = step(design, np.zeros(size), 1.0, gain=gain, settling=settling)
    return a, b


def design_from_capacitances(capacitances, rho=None, unit=UNIT_CAP):
    """Design of measured capacitances (F), keyed NAME_CAP for the sections and sum_CAP for sum_sh."""
    def value(key):
        try:
            farads = float(capacitances[key])
        except KeyError:
            raise ValueError(f"no capacitance {key}") from None
        if not np.isfinite(farads) or farads <= 0:
            raise ValueError(f"capacitance {key} is {farads}")
        return farads / unit

    caps = ("c_int1", "c_int2", "c_in", "c_couple", "c_freq", "c_damp")
    sections = tuple(Section(**{cap: value(f"{name}_{cap}") for cap in caps}) for name in lerner.NAMES)
    summer = Summer(tuple(value(f"sum_cs_{name}") for name in lerner.NAMES), value("sum_cf"), value("sum_cd"))
    return Design(sections, summer, rho)


def decompose(design, gain=np.inf, settling=0.0):
    """Pole, zero and residue of each section and the hold's pole, exactly as the matrices give them.

    vout(z) = sum_k residue_k (1 - zero_k z^-1) / ((1 - p_k z^-1)(1 - p_k* z^-1)) / (1 - hold z^-1),
    with the pole of positive angle. The residue is section k's first sample at vout, which
    with ideal OTAs is its sign times k_in Cs/Cf. The zero leaves z = 1 only with finite gain.
    """
    a, b = matrices(design, gain, settling)
    poles, zeros, residues = [], [], []
    for k in range(len(design.sections)):
        block = a[2 * k:2 * k + 2, 2 * k:2 * k + 2]
        eigenvalues = np.linalg.eigvals(block)
        poles.append(eigenvalues[np.argmax(eigenvalues.imag)])
        zeros.append(block[1, 1])
        # vout takes c_k of the new v1, so its column for an old v1 is c_k times A[v1, v1]
        residues.append(a[-1, 2 * k] / a[2 * k, 2 * k] * b[2 * k])
    return {"poles": np.array(poles), "zeros": np.array(zeros), "residues": np.array(residues), "hold": a[-1, -1]}


def noise_inputs(design):
    """Equivalent input column and kT/C variance factor (V^2 times C/kT) for every switched cap."""
    size = 2 * len(design.sections) + 1
    sources = {}
    for k, section in enumerate(design.sections):
        for cap in SECTION_CAPS:
            column = step(design, np.zeros(size), 0.0, noise={(k, cap): 1.0})
            sources[(k, cap)] = (column, getattr(section, cap))
    for k, cs in enumerate(design.summer.cs):
        column = step(design, np.zeros(size), 0.0, noise={("sum", f"cs_{k}"): 1.0})
        sources[("sum", f"cs_{k}")] = (column, cs)
    column = step(design, np.zeros(size), 0.0, noise={("sum", "cd"): 1.0})
    sources[("sum", "cd")] = (column, design.summer.cd)
    return sources


def transfer(a, b, f, row=-1):
    """Row of (I - A z^-1)^-1 b on the unit circle."""
    f = np.atleast_1d(np.asarray(f, float))
    zi = lerner.unit_delay(f)
    system = np.eye(len(a))[None, :, :] - zi[:, None, None] * a[None, :, :]
    states = np.linalg.solve(system, np.broadcast_to(b.astype(complex), (len(f), len(b)))[..., None])[..., 0]
    return states[:, row]


def response(design, gain=np.inf, settling=0.0, with_latency=True):
    """Continuous vin to held vout as a callable of f."""
    a, b = matrices(design, gain, settling)

    def h(f):
        out = transfer(a, b, f)
        return out * lerner.latency(f) if with_latency else out

    return h


def impulse(design, length=6000, gain=np.inf, settling=0.0):
    a, b = matrices(design, gain, settling)
    states = np.empty((length, len(b)))
    states[0] = b
    for n in range(1, length):
        states[n] = a @ states[n - 1]
    return states


def state_peaks(design, input_peak=0.2, gain=np.inf):
    """Worst-waveform peak of every state: input peak times the L1 norm from vin."""
    peaks = input_peak * np.abs(impulse(design, gain=gain)).sum(axis=0)
    return {"v1": peaks[0:-1:2], "v2": peaks[1:-1:2], "vout": peaks[-1]}


def steady_state(design, amplitude, f, phase=0.0, t0=0.0, index=0, gain=np.inf, settling=0.0):
    """States after the transfers of period `index` for vin = A sin(2 pi f t + phase).

    The input is sampled at t_n = n T + t0, at the end of the phi2 that starts period n.
    """
    a, b = matrices(design, gain, settling)
    w = 2 * np.pi * f * lerner.T
    phasor = amplitude * np.exp(1j * (2 * np.pi * f * t0 + phase))
    states = np.linalg.solve(np.eye(len(a)) - np.exp(-1j * w) * a, b * phasor)
    values = np.imag(states * np.exp(1j * w * index))
    return dict(zip(state_names(), values))


def noise_densities(design, temperature, f, row=-1, unit_cap=UNIT_CAP, only=None):
    """One-sided density (V^2/Hz) at one state from the kT/C of every switched cap, at f.

    Each switched cap is switched in both phases and so leaves 2 kT/C per transfer,
    white from sample to sample. The one-sided density of the held output is then
    2 sigma^2 T |H|^2 (the hold's sinc droop, under 0.1% in band, is left out).
    """
    a, _ = matrices(design)
    kt = BOLTZMANN * temperature
    result = {}
    for key, (column, units) in noise_inputs(design).items():
        if only is not None and key not in only:
            continue
        result[key] = 2 * (2 * kt / (units * unit_cap)) * lerner.T * np.abs(transfer(a, column, f, row)) ** 2
    return result


def noise_contributions(design, temperature, band=NOISE_BAND, row=-1, unit_cap=UNIT_CAP, points=4001, only=None):
    """In-band variance (V^2) at one state from the kT/C of every switched cap."""
    f = np.linspace(band[0], band[1], points)
    densities = noise_densities(design, temperature, f, row, unit_cap, only)
    return {key: np.trapezoid(density, f) for key, density in densities.items()}


def noise_rms(design, temperature, band=NOISE_BAND, row=-1):
    return np.sqrt(sum(noise_contributions(design, temperature, band, row).values()))

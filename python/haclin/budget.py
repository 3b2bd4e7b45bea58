"""Error budget of the response: ripple, group delay and stopband split among their causes."""

import argparse
import re
import sys
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from haclin import lerner, netlist, statespace, units
from haclin.measure import group_delay
from haclin.statespace import Section, Summer

# name, the direction that is worse, limit
FIGURES = (
    ("ripple_db", 1, 2.0),
    ("delay_min_us", -1, 260.0),
    ("delay_max_us", 1, 340.0),
    ("stopband_db", -1, 36.0),
)
PARTS = ("rounding", "mismatch", "ota_gain", "settling", "parasitics")

# cap_mim_m3_1: 0.47% over the square root of the area in um2, for one 7.07 um square unit
UNIT_MISMATCH = 0.0047 / 7.07
DRAWS = 1000
SEED = 1
DRAWN_SECTION = "7k50"

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


class BudgetError(ValueError):
    pass


def figures(design, gain=np.inf, settling=0.0):
    """Ripple, least and greatest delay and stopband of vin to the held vout.

    The grids are those of lerner.figures. The response is summed from each section's pole,
    zero and residue, which is exact and far quicker than solving the state space per point.
    """
    parts = statespace.decompose(design, gain, settling)

    def response(f):
        zi = lerner.unit_delay(f)
        total = np.zeros(len(f), complex)
        for pole, zero, residue in zip(parts["poles"], parts["zeros"], parts["residues"]):
            total += residue * (1 - zero * zi) / ((1 - pole * zi) * (1 - np.conj(pole) * zi))
        return total * lerner.latency(f) / (1 - parts["hold"] * zi)

    f_pass = np.linspace(*lerner.PASSBAND, 2001)
    h_pass = response(f_pass)
    gain_pass = 20 * np.log10(np.abs(h_pass))
    delay = group_delay(f_pass, h_pass)
    gain_10k = 20 * np.log10(abs(response(np.array([10e3]))[0]))
    f_stop = np.concatenate([np.linspace(10.0, lerner.STOP_LOW, 2000), np.linspace(lerner.STOP_HIGH, lerner.FS / 2, 20000)])
    return {
        "ripple_db": gain_pass.max() - gain_pass.min(),
        "delay_min_us": 1e6 * delay.min(),
        "delay_max_us": 1e6 * delay.max(),
        "stopband_db": gain_10k - 20 * np.log10(np.abs(response(f_stop))).max(),
    }


def fitted_rho(design):
    """Corrector weight of a unit design: corrector over main residues, as the unit search fits it."""
    gains = np.array([section.k_in * cs for section, cs in zip(design.sections, design.summer.cs)])
    main, corrector = gains[~lerner.CORRECTORS], gains[lerner.CORRECTORS]
    return (corrector.min() + corrector.max()) / (main.min() + main.max())


def ideal_figures(rho, damping):
    f_response = lerner.ideal_response(rho, damping)
    full = lerner.figures(f_response)
    return {
        "ripple_db": full["ripple_db"],
        "delay_min_us": 1e6 * full["delay_min"],
        "delay_max_us": 1e6 * full["delay_max"],
        "stopband_db": full["stopband_db"],
    }


def drawn(design, rng, unit_sigma=UNIT_MISMATCH):
    """One mismatch draw: every capacitor the sum of its own units, each drawn apart."""

    def draw(count):
        return count * (1 + unit_sigma / np.sqrt(count) * rng.standard_normal())

    sections = tuple(
        Section(*(draw(getattr(section, cap)) for cap in netlist.SECTION_CAPS)) for section in design.sections
    )
    summer = Summer(tuple(draw(cs) for cs in design.summer.cs), draw(design.summer.cf), draw(design.summer.cd))
    return replace(design, sections=sections, summer=summer)


def mismatch_shift(design, draws=DRAWS, seed=SEED, unit_sigma=UNIT_MISMATCH):
    """Mean plus three sigma of each figure's shift, on its worse side, over fixed-seed draws."""
    rng = np.random.default_rng(seed)
    nominal = figures(design)
    shifts = {name: [] for name, *_ in FIGURES}
    for _ in range(draws):
        found = figures(drawn(design, rng, unit_sigma))
        for name in shifts:
            shifts[name].append(found[name] - nominal[name])
    return {
        name: float(np.mean(shifts[name]) + worse * 3 * np.std(shifts[name]))
        for name, worse, _ in FIGURES
    }


def with_parasitics(design, added_units):
    """Every section with the drawn section's extra capacitance (in units) on each capacitor."""
    sections = tuple(
        Section(*(getattr(section, cap) + added_units.get(cap, 0.0) for cap in netlist.SECTION_CAPS))
        for section in design.sections
    )
    return replace(design, sections=sections)


@dataclass
class Split:
    reference: dict
    shifts: dict

    def stacked(self, name, worse):
        """Every part's shift taken at its full size on the worse side, added and in quadrature."""
        sizes = np.array([abs(self.shifts[part][name]) for part in PARTS])
        return self.reference[name] + worse * sizes.sum(), self.reference[name] + worse * np.sqrt((sizes ** 2).sum())


def split(design, reference, gain, residues, parasitic_units, draws=DRAWS, seed=SEED):
    """Shift of each figure from each part, every part taken alone on the netlists' units.

    Rounding is the netlists' units against the ideal response. The others are taken
    against the units with ideal OTAs.
    """
    nominal = figures(design)
    shifts = {"rounding": {name: nominal[name] - reference[name] for name in nominal}}
    shifts["mismatch"] = mismatch_shift(design, draws, seed)
    for part, found in (
        ("ota_gain", figures(design, gain=gain)),
        ("settling", figures(design, settling=residues)),
        ("parasitics", figures(with_parasitics(design, parasitic_units))),
    ):
        shifts[part] = {name: found[name] - nominal[name] for name in nominal}
    return Split(reference, shifts)


# Measured inputs from a signoff run

def run_figures(folder):
    """Every 'name = value' the run's benches printed, as {bench.name: {where: text}}."""
    folder = Path(folder)
    spec = folder / "spec"
    if not spec.is_dir():
        raise BudgetError(f"{folder}: no spec folder, so not a signoff run")
    found = {}
    for log in sorted(spec.glob("*/*/command.log")) + sorted(spec.glob("*/*/run.log")):
        bench, where = log.parent.parent.name, log.parent.name
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line)
            if match:
                found.setdefault(f"{bench}.{match[1].lower()}", {})[where] = match[2]
    return found


def drawn_netlist(folder, where="tt"):
    """Whether the sections run at the nominal point simulated the drawn section extracted.

    signoff's values.csv marks every row of a models configuration as schematic, so the run's
    own netlist decides: the schematic builds the section from cu<N> arrays, and the extracted
    netlist holds the kit's MIM devices themselves.
    """
    path = Path(folder) / "spec" / "sections" / where / "cells.spice"
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise BudgetError(f"cannot read {path}: {error}") from None
    name = f"biquad_{DRAWN_SECTION}"
    body, inside = [], False
    for line in lines:
        fields = line.lower().split()
        if fields[:2] == [".subckt", name]:
            inside = True
        elif inside and fields[:1] == [".ends"]:
            break
        elif inside:
            body.append(fields)
    if not body:
        raise BudgetError(f"{path} defines no {name}")
    arrays = any(fields and fields[-1].startswith("cu") and fields[-1][2:].isdigit() for fields in body)
    mims = any("sky130_fd_pr__cap_mim_m3_1" in fields for fields in body)
    if arrays == mims:
        raise BudgetError(f"{path}: {name} is neither the schematic nor an extracted netlist")
    return "extracted" if mims else "schematic"


def values(found, figure):
    """{where: number} of one figure, failing when it is absent or not a number."""
    if figure not in found:
        raise BudgetError(f"the run has no figure {figure}")
    numbers = {}
    for where, text in found[figure].items():
        try:
            numbers[where] = float(text)
        except ValueError:
            raise BudgetError(f"{figure} at {where} is not a number ({text!r})") from None
        if not np.isfinite(numbers[where]):
            raise BudgetError(f"{figure} at {where} is {text}")
    return numbers


def least(found, figure):
    numbers = values(found, figure)
    where = min(numbers, key=numbers.get)
    return numbers[where], where


def greatest(found, figure):
    numbers = values(found, figure)
    where = max(numbers, key=numbers.get)
    return numbers[where], where


def drawn_parasitics(found, expected, where="tt"):
    """Extra capacitance of the drawn section in units, from its measured capacitors at the
    nominal point against its unit counts times the measured unit."""
    unit = values(found, "sections.unit_ff")
    if where not in unit:
        raise BudgetError(f"the run has no nominal sections point {where!r} (only {', '.join(sorted(unit))})")
    added = {}
    for cap in netlist.SECTION_CAPS:
        measured = values(found, f"sections.cap_{DRAWN_SECTION}_{cap}_ff")
        if where not in measured:
            raise BudgetError(f"sections.cap_{DRAWN_SECTION}_{cap}_ff has no point {where!r}")
        added[cap] = measured[where] / unit[where] - expected[cap]
    return added


def parse_parasitics(text):
    """c_int1=0.5,c_damp=1.2 in fF, as units."""
    added = {}
    for item in text.split(","):
        cap, _, value = item.partition("=")
        cap = cap.strip()
        if cap not in netlist.SECTION_CAPS:
            raise BudgetError(f"unknown section capacitor {cap!r} in --parasitics-ff")
        try:
            added[cap] = float(value) * 1e-15 / statespace.UNIT_CAP
        except ValueError:
            raise BudgetError(f"{item!r} in --parasitics-ff is not CAP=FF") from None
    return added


def inputs(args, design):
    """OTA gain, settling residues and parasitics, each from the run or by hand, with its source."""
    found = run_figures(args.run) if args.run else {}
    sources = {}

    if args.ota_gain_db is not None:
        gain_db = args.ota_gain_db
        sources["ota_gain"] = f"{gain_db:.2f} dB, given by hand"
    else:
        gain_db, where = least(found, "sections.ota_gain_db")
        sources["ota_gain"] = f"{gain_db:.2f} dB, least of sections.ota_gain_db ({where})"

    residues = {}
    for ota in ("ota1", "ota2", "sum"):
        given = getattr(args, f"residue_{ota}_ppm")
        if given is not None:
            residues[ota] = given
            sources[f"residue_{ota}"] = f"{given:g} ppm, given by hand"
        else:
            residues[ota], where = greatest(found, f"settle.residue_{ota}_ppm")
            sources[f"residue_{ota}"] = f"{residues[ota]:g} ppm, greatest of settle.residue_{ota}_ppm ({where})"

    if args.parasitics_ff is not None:
        parasitics = parse_parasitics(args.parasitics_ff)
        sources["parasitics"] = f"{args.parasitics_ff} fF, given by hand"
    else:
        if drawn_netlist(args.run) != "extracted":
            raise BudgetError(f"the sections run simulated biquad_{DRAWN_SECTION} as its schematic, "
                              "not extracted; give --parasitics-ff by hand")
        sections, _ = netlist.read_design_units(args.root)
        parasitics = drawn_parasitics(found, sections[DRAWN_SECTION])
        sources["parasitics"] = "extracted biquad_" + DRAWN_SECTION + ", " + ", ".join(
            f"{cap} {added * 100:+.2f} fF" for cap, added in parasitics.items())

    settling = {ota: 1e-6 * value for ota, value in residues.items()}
    return 10 ** (gain_db / 20), settling, parasitics, sources


def table(result):
    heads = ("Part",) + tuple(name for name, *_ in FIGURES)
    lines = ["  ".join(f"{head:>14}" for head in heads)]
    lines.append("  ".join(f"{value:>14}" for value in ["reference"] + [f"{result.reference[name]:.3f}" for name, *_ in FIGURES]))
    for part in PARTS:
        lines.append("  ".join([f"{part:>14}"] + [f"{result.shifts[part][name]:>+14.3f}" for name, *_ in FIGURES]))
    for label, index in (("adverse sum", 0), ("quadrature", 1)):
        lines.append("  ".join([f"{label:>14}"] + [
            f"{result.stacked(name, worse)[index]:>14.3f}" for name, worse, _ in FIGURES]))
    lines.append("  ".join(f"{value:>14}" for value in ["limit"] + [
        f"{'max' if worse > 0 else 'min'} {limit:g}" for _, worse, limit in FIGURES]))
    return "\n".join(lines)


def verdicts(result):
    lines = []
    for label, index in (("adverse sum", 0), ("quadrature", 1)):
        low = result.stacked("delay_min_us", -1)[index]
        high = result.stacked("delay_max_us", 1)[index]
        holds = low >= 260 and high <= 340
        lines.append(f"delay window, {label}: {low:.2f} to {high:.2f} us, "
                     f"{'holds' if holds else 'does not hold'} within 260 to 340 us")
        for name, worse, limit in FIGURES:
            value = result.stacked(name, worse)[index]
            if (value - limit) * worse > 0:
                lines.append(f"  {name} {value:.3f} is past its limit {limit:g} ({label})")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="error budget of ripple, delay and stopband")
    parser.add_argument("--run", help="signoff run folder, build/signoff/NAME, with the sections and settle benches")
    parser.add_argument("--root", default=".", help="project root holding spice/")
    parser.add_argument("--ota-gain-db", type=float, help="OTA DC gain at the worst corner, by hand")
    parser.add_argument("--residue-ota1-ppm", type=float, help="OTA1 transfer left at the end of phi1, by hand")
    parser.add_argument("--residue-ota2-ppm", type=float, help="OTA2 transfer left at the end of phi1, by hand")
    parser.add_argument("--residue-sum-ppm", type=float, help="sum_sh transfer left at the end of phi2, by hand")
    parser.add_argument("--parasitics-ff", help="drawn section's extra capacitance by hand, e.g. c_int1=0.5,c_damp=1")
    parser.add_argument("--draws", type=int, default=DRAWS)
    parser.add_argument("--seed", type=int, default=SEED)
    args = parser.parse_args(argv)
    if args.run is None and None in (args.ota_gain_db, args.residue_ota1_ppm, args.residue_ota2_ppm,
                                     args.residue_sum_ppm, args.parasitics_ff):
        parser.error("give --run, or every measured input by hand")

    try:
        design = netlist.design_from_netlists(args.root, rho=None)
        gain, settling, parasitics, sources = inputs(args, design)
    except (BudgetError, ValueError, OSError) as error:
        sys.exit(f"budget: {error}")

    rho = fitted_rho(design)
    reference = ideal_figures(rho, design.summer.damping)
    result = split(design, reference, gain, settling, parasitics, args.draws, args.seed)
    errors = replace(design, rho=rho).errors()

    print(f"reference: ideal poles and residues, rho {rho:.4f}, hold pole {design.summer.damping:.4f}")
    print(f"rounding: the netlists' units, worst angle {100 * errors['angle'].max():.3f}% (target "
          f"{100 * units.LIMIT_ANGLE:.2f}%), radius {errors['radius'].max():.1e} (target {units.LIMIT_RADIUS:.0e}), "
          f"residue {100 * errors['residue'].max():.2f}% (target {100 * units.LIMIT_RESIDUE:.1f}%)")
    print(f"mismatch: {args.draws} draws from seed {args.seed}, {100 * UNIT_MISMATCH:.4f}% per 100 fF unit, mean plus 3 sigma")
    for name, text in sources.items():
        print(f"{name}: {text}")
    if args.run:
        print(f"run: {args.run}")
    print()
    print(table(result))
    print()
    print(verdicts(result))


if __name__ == "__main__":
    main()

"""Capacitor unit counts in the hand-written SPICE files, read and printed."""

import argparse
import re
from pathlib import Path

from haclin import lerner
from haclin.statespace import Design, Section, Summer
from haclin.units import search

UNIT_SIZES = (64, 32, 16, 8, 4, 2, 1)
SECTION_CAPS = ("c_int1", "c_int2", "c_in", "c_couple", "c_freq", "c_damp")
SUM_CAPS = tuple(f"cs_{name}" for name in lerner.NAMES) + ("cf", "cd")

# Plate nodes used by the printer, top then bottom. Top plates face the virtual grounds
# and bottom plates the driven side, to keep the bottom-plate parasitic off vg1, vg2, vg.
SECTION_NODES = {
    "c_int1": ("vg1", "out"),
    "c_int2": ("vg2", "v2"),
    "c_in": ("in_top", "in_bot"),
    "c_couple": ("cp_top", "cp_bot"),
    "c_freq": ("fr_top", "fr_bot"),
    "c_damp": ("vg1", "v2"),
}
SUM_NODES = {
    **{f"cs_{name}": (f"t{name}", f"b{name}") for name in lerner.NAMES},
    "cf": ("vg", "out"),
    "cd": ("cd_top", "vcm"),
}

INSTANCE = re.compile(r"^x(?P<cap>[a-z][a-z0-9_]*?)_(?P<size>\d+)(?P<letter>[a-z]?)$", re.IGNORECASE)
SUBCKT = re.compile(r"^cu(?P<size>\d+)$", re.IGNORECASE)


def logical_lines(path):
    """Numbered SPICE lines with '+' continuations joined and comments dropped."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ValueError(f"{path}: no such netlist") from None
    except UnicodeDecodeError as error:
        raise ValueError(f"{path}: unreadable netlist ({error.reason})") from None

    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split(";")[0].split("$ ")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"{path}:{number}: continuation with no line before it")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + line[1:])
            continue
        lines.append((number, line))
    return lines


def read_units(path, caps):
    """Units of each cap group in one file, from instances X<cap>_<N>[letter] of cu<N>."""
    path = Path(path)
    units = {}
    names = set()
    for number, line in logical_lines(path):
        if line[0] not in "xX":
            continue
        fields = [field for field in line.split() if "=" not in field]
        match = INSTANCE.match(fields[0])
        subckt = SUBCKT.match(fields[-1]) if len(fields) > 1 else None
        if match is None and subckt is None:
            continue
        where = f"{path}:{number}"

        if match is None:
            raise ValueError(f"{where}: {fields[0]} is a cu{subckt['size']} but not named X<cap>_<N>")
        cap, size = match["cap"].lower(), int(match["size"])
        if cap not in caps:
            if subckt is None:
                continue
            raise ValueError(f"{where}: unknown cap {cap!r} (expected one of {', '.join(caps)})")
        if subckt is None:
            raise ValueError(f"{where}: {fields[0]} instantiates {fields[-1]}, expected cu{size}")
        if len(fields) not in (4, 5):
            raise ValueError(f"{where}: expected 'X<cap>_<N> top bot [sub] cu<N>', got {line!r}")
        if int(subckt["size"]) != size:
            raise ValueError(f"{where}: {fields[0]} is named for {size} units but instantiates {fields[-1]}")
        if size not in UNIT_SIZES:
            raise ValueError(f"{where}: no unit array cu{size}")
        if fields[0].lower() in names:
            raise ValueError(f"{where}: duplicate instance {fields[0]}")
        names.add(fields[0].lower())
        units[cap] = units.get(cap, 0) + size

    missing = [cap for cap in caps if cap not in units]
    if missing:
        raise ValueError(f"{path}: no instances for {', '.join(missing)}")
    return units


def read_design_units(root):
    """Units of every biquad and of sum_sh under a project root."""
    spice = Path(root) / "spice"
    sections = {name: read_units(spice / f"biquad_{name}.spice", SECTION_CAPS) for name in lerner.NAMES}
    summer = read_units(spice / "sum_sh.spice", SUM_CAPS)
    return sections, summer


def design_from_netlists(root, rho):
    sections, summer = read_design_units(root)
    return Design(
        tuple(Section(**sections[name]) for name in lerner.NAMES),
        Summer(tuple(summer[f"cs_{name}"] for name in lerner.NAMES), summer["cf"], summer["cd"]),
        rho,
    )


def instance_lines(cap, units, nodes):
    """Binary split of a unit count into cu<N> instances."""
    if not 1 <= units <= 127:
        raise ValueError(f"{cap}: {units} units is outside 1 to 127")
    lines = []
    for size in UNIT_SIZES:
        if units & size:
            lines.append(f"X{cap}_{size} {nodes[0]} {nodes[1]} vss cu{size}")
    return lines


def print_units(design):
    out = []
    for name, section in zip(lerner.NAMES, design.sections):
        out.append(f"* biquad_{name}")
        for cap in SECTION_CAPS:
            out += instance_lines(cap, getattr(section, cap), SECTION_NODES[cap])
        out.append("")
    out.append("* sum_sh")
    for name, cs in zip(lerner.NAMES, design.summer.cs):
        out += instance_lines(f"cs_{name}", cs, SUM_NODES[f"cs_{name}"])
    out += instance_lines("cf", design.summer.cf, SUM_NODES["cf"])
    out += instance_lines("cd", design.summer.cd, SUM_NODES["cd"])
    return "\n".join(out)


def main():
    parser = argparse.ArgumentParser(description="capacitor units in the SPICE files")
    parser.add_argument("--print-units", action="store_true", help="print instance lines for the searched units")
    parser.add_argument("--root", default=".", help="project root holding spice/")
    args = parser.parse_args()
    if args.print_units:
        print(print_units(search()))
        return
    sections, summer = read_design_units(args.root)
    for name in lerner.NAMES:
        print(f"biquad_{name}: " + " ".join(f"{cap}={sections[name][cap]}" for cap in SECTION_CAPS))
    print("sum_sh: " + " ".join(f"{cap}={summer[cap]}" for cap in SUM_CAPS))


if __name__ == "__main__":
    main()

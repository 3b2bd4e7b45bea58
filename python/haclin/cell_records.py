"""Area, extracted net capacitance and pole shift of the seven drawn cells."""

import argparse
import math
import re
import sys
from pathlib import Path

from haclin.lerner import NAMES

SECTIONS = [f"biquad_{name}" for name in NAMES]
CELLS = SECTIONS + ["sum_sh"]

# the estimated nets, under the table's four net columns
SECTION_NETS = ("vg1", "vg2", "out", "v2")
SUM_SH_NETS = ("vg", None, "out", "cd_top")

# Cw_* wire and plate loads (to vss) of the schematics at commit b803074, before each cell was
# drawn. biquad_7k50 was drawn first and its file never carried any.
ESTIMATES_FF = {
    "biquad_6k67": {"vg1": 31.4, "vg2": 31.2, "out": 147, "v2": 189},
    "biquad_9k17": {"vg1": 35.2, "vg2": 33.6, "out": 183, "v2": 215},
    "biquad_10k83": {"vg1": 34.2, "vg2": 29.6, "out": 185, "v2": 163},
    "biquad_12k50": {"vg1": 34.4, "vg2": 32.4, "out": 185, "v2": 193},
    "biquad_13k33": {"vg1": 36.2, "vg2": 32.0, "out": 201, "v2": 191},
    "sum_sh": {"vg": 37, "out": 105, "cd_top": 8.8},
}

# layers drawn by --plot, bottom first
PLOT_LAYERS = [((65, 20), "#66bb6a"), ((66, 20), "#e53935"), ((70, 20), "#ab47bc"), ((89, 44), "#ffca28"),
               ((71, 20), "#26a69a")]

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15,
            "a": 1e-18}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa])?f?$", re.IGNORECASE)
FIGURE = re.compile(r"^(\w+) = (\S+)$")


class RecordError(Exception):
    pass


def spice_value(text):
    match = NUMBER.match(text)
    if not match:
        raise RecordError(f"not a SPICE value: {text!r}")
    return float(match.group(1)) * SUFFIXES.get((match.group(2) or "").lower(), 1.0)


def area_um2(path, cell):
    """Bounding box of the named top cell of a GDS file, in um2."""
    import gdstk

    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such GDS file (make layout)")
    library = gdstk.read_gds(str(path))
    tops = {top.name: top for top in library.top_level()}
    if cell not in tops:
        raise RecordError(f"{path}: no top cell {cell}, only {', '.join(sorted(tops)) or 'none'}")
    box = tops[cell].bounding_box()
    if box is None:
        raise RecordError(f"{path}: {cell} is empty")
    (x0, y0), (x1, y1) = box
    scale = library.unit / 1e-6
    return (x1 - x0) * (y1 - y0) * scale * scale


def parasitics(path, nets):
    """Sum of the C elements on each net of a Magic netlist, in fF.

    The designed capacitors are MIM devices (X lines) and stay out of the sums. Any other
    capacitor model stops the count, because we could not tell its share.
    """
    path = Path(path)
    if not path.is_file():
        raise RecordError(f"{path}: no such extracted netlist (make layout)")
    totals = {net: 0.0 for net in nets}
    counts = {net: 0 for net in nets}
    seen = set()

    for number, line in enumerate(path.read_text().splitlines(), 1):
        tokens = line.split(" $ ")[0].split()
        if not tokens or tokens[0].startswith("*"):
            continue
        where = f"{path}:{number}"
        head = tokens[0].lower()

        if head.startswith("+"):
            raise RecordError(f"{where}: continuation lines are not read: {line.strip()}")
        if head.startswith("."):
            if head == ".subckt":
                seen.update(tokens[2:])
            elif head != ".ends":
                raise RecordError(f"{where}: unexpected control line: {line.strip()}")
            continue

        if head.startswith("c"):
            if len(tokens) != 4:
                raise RecordError(f"{where}: a C element needs two nets and a value: {line.strip()}")
            a, b = tokens[1:3]
            value = spice_value(tokens[3])
            seen.update((a, b))
            if a == b:
                continue
            for net in (a, b):
                if net in totals:
                    totals[net] += value * 1e15
                    counts[net] += 1
            continue

        if head.startswith("x"):
            nets_and_model = [token for token in tokens[1:] if "=" not in token]
            if len(nets_and_model) < 2:
                raise RecordError(f"{where}: a device needs nets and a model: {line.strip()}")
            model = nets_and_model[-1].lower()
            if "cap" in model and "cap_mim" not in model:
                raise RecordError(f"{where}: capacitor model {model} is neither MIM nor a C element")
            seen.update(nets_and_model[:-1])
            continue

        if not head.startswith("m"):
            raise RecordError(f"{where}: {head[0].upper()} elements are not read: {line.strip()}")

    for net in nets:
        if net not in seen:
            raise RecordError(f"{path}: no net {net}")
        if not counts[net]:
            raise RecordError(f"{path}: no C element on {net}, so this is no parasitic extraction")
    return totals


def read_figures(source):
    """The name = value lines of a sections run: its folder, or a text file holding its log."""
    source = Path(source)
    if source.is_dir():
        logs = sorted(source.glob("spec/sections/*/command.log"))
        if len(logs) != 1:
            raise RecordError(f"{source}: expected one spec/sections/CORNER/command.log, found {len(logs)}")
        source = logs[0]
    if not source.is_file():
        raise RecordError(f"{source}: no such run folder or file")

    figures = {}
    for line in source.read_text().splitlines():
        match = FIGURE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise RecordError(f"{source}: unparsed figure: {line.strip()}")
        figures[match.group(1)] = value
    return source, figures


def poles(source):
    """Angle in degrees and radius of every section's pole from a sections run."""
    source, figures = read_figures(source)
    found = {}
    for name in NAMES:
        keys = (f"angle_{name}_deg", f"radius_{name}")
        missing = [key for key in keys if key not in figures]
        if missing:
            raise RecordError(f"{source}: no {' or '.join(missing)}")
        found[f"biquad_{name}"] = tuple(figures[key] for key in keys)
    return found


def records(build, schematic_run, extracted_run):
    build = Path(build)
    schematic = poles(schematic_run)
    extracted = poles(extracted_run)
    rows = []
    for cell in CELLS:
        nets = SECTION_NETS if cell in SECTIONS else SUM_SH_NETS
        measured = parasitics(build / "extracted" / "magic" / f"{cell}.spice", [net for net in nets if net])
        row = {"cell": cell, "area": area_um2(build / "gds" / f"{cell}.gds", cell), "nets": []}
        for net in nets:
            if net:
                row["nets"].append((net, measured[net], ESTIMATES_FF.get(cell, {}).get(net)))
            else:
                row["nets"].append(None)
        if cell in SECTIONS:
            (angle_sch, radius_sch), (angle_ext, radius_ext) = schematic[cell], extracted[cell]
            row["pole"] = (angle_ext, 100 * (angle_ext - angle_sch) / angle_sch, radius_ext, radius_ext - radius_sch)
        rows.append(row)
    return rows


HEADING = ["Cell", "Area (um2)", "vg1, vg (fF)", "vg2 (fF)", "out (fF)", "v2, cd_top (fF)", "Angle (deg)",
           "Angle shift (%)", "Radius", "Radius shift"]


def cells_of(row):
    nets = []
    for entry in row["nets"]:
        if entry is None:
            nets.append("-")
        else:
            net, value, estimate = entry
            nets.append(f"{value:.0f} / " + ("-" if estimate is None else f"{estimate:g}"))
    if "pole" in row:
        angle, angle_shift, radius, radius_shift = row["pole"]
        pole = [f"{angle:.6f}", f"{angle_shift:+.4f}", f"{radius:.8f}", f"{radius_shift:+.1e}"]
    else:
        pole = ["-"] * 4
    return [row["cell"], f"{row['area']:,.0f}"] + nets + pole


def table(rows, rst=False):
    lines = [HEADING] + [cells_of(row) for row in rows]
    widths = [max(len(line[k]) for line in lines) for k in range(len(HEADING))]

    def text(line):
        return "  ".join(cell.ljust(width) for cell, width in zip(line, widths)).rstrip()

    if rst:
        rule = "  ".join("=" * width for width in widths)
        return "\n".join([rule, text(lines[0]), rule] + [text(line) for line in lines[1:]] + [rule])
    return "\n".join(text(line) for line in lines)


def plot(build, path):
    """The seven cells side by side, to scale, from their GDS files."""
    import gdstk
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    gap = 40.0
    placed = []
    x = 0.0
    for cell in CELLS:
        source = Path(build) / "gds" / f"{cell}.gds"
        if not source.is_file():
            raise RecordError(f"{source}: no such GDS file (make layout)")
        tops = {top.name: top for top in gdstk.read_gds(str(source)).top_level()}
        if cell not in tops:
            raise RecordError(f"{source}: no top cell {cell}")
        flat = tops[cell].copy(cell + "_flat").flatten()
        (x0, y0), (x1, y1) = flat.bounding_box()
        placed.append((cell, flat, x, x - x0, -y0, x1 - x0, y1 - y0))
        x += x1 - x0 + gap

    width = x - gap
    height = max(entry[-1] for entry in placed)
    figure, axes = plt.subplots(figsize=(14, 14 * (height + 60) / width + 0.5))
    for cell, flat, left, dx, dy, w, h in placed:
        for layer, colour in PLOT_LAYERS:
            polygons = [p.points + (dx, dy) for p in flat.polygons if (p.layer, p.datatype) == layer]
            axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.55))
        axes.add_patch(plt.Rectangle((left, 0), w, h, fill=False, linewidth=0.5, edgecolor="0.4"))
        axes.text(left + w / 2, h + 12, cell, ha="center", va="bottom", fontsize=9)

    axes.set_xlim(-10, width + 10)
    axes.set_ylim(-10, height + 50)
    axes.set_aspect("equal")
    axes.set_yticks([])
    axes.set_xlabel("um")
    for side in ("top", "right", "left"):
        axes.spines[side].set_visible(False)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("schematic", help="sections run on the schematics: its --out folder or its log")
    parser.add_argument("extracted", help="the same run on the extracted netlists")
    parser.add_argument("--build", default="build", help="folder holding gds/ and extracted/magic/")
    parser.add_argument("--rst", action="store_true", help="print a reStructuredText simple table")
    parser.add_argument("--plot", help="also draw the seven cells to this PNG")
    args = parser.parse_args(argv)

    try:
        rows = records(args.build, args.schematic, args.extracted)
        if args.plot:
            plot(args.build, args.plot)
    except RecordError as error:
        sys.exit(f"cell_records: {error}")

    print("Net columns: sum of Magic's parasitic C elements on the net to every other net, MIM units and")
    print("loads left out, against the schematics' Cw_ estimate to vss at b803074 (extracted / estimate).")
    print("Pole: extracted figure, and its shift from the schematic.")
    print()
    print(table(rows, rst=args.rst))


if __name__ == "__main__":
    main()

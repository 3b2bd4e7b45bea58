"""Layout of one biquad section from its netlists: two OTAs, switches and one unit-capacitor array."""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

import gdstk

from common import (CAPM, LABEL, M1, M2, M3, M4, NWELL, LINE2, LINE3, PLATE_CLEAR, STUB, TRACK, UNIT_PITCH, UNIT_VIAS,
                    WIDE, WIRE, Layout, array_size, assign, box, draw_mim, free_y, generate, ota_rows, pack,
                    place_column, snap, square, subckt, switches, top_contact, unit_cell, via1, via2, via3)

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "python"))
from haclin.lerner import NAMES  # noqa: E402
from haclin.netlist import SECTION_CAPS, read_units  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
SECTIONS = [f"biquad_{name}" for name in NAMES]

# Switch rows of the column, by instance of biquad_core: the vg-side switches, the ground-side
# switches with the nfets of the transmission gates, then their pfets.
SWITCH_ROWS = [
    ("n", ["Xin_vg", "Xfr_vg", "Xcp_vg", "Xin_vcm", "Xfr_vcm", "Xcp_vcm"]),
    ("n", ["Xin_gnd", "Xcp_gnd", "Xfr_gnd", "Xin_sig", "Xcp_sig", "Xfr_sig"]),
    ("p", ["Xin_sig", "Xcp_sig", "Xfr_sig"]),
]
# OTA1 drives out and sits above the switches, OTA2 drives v2 and sits below them
OTAS = ("Xota1", "Xota2")


@dataclass
class Section:
    name: str
    ports: list
    units: dict     # unit count of each ratioed capacitor
    plates: dict    # (top, bottom) nets of each ratioed capacitor
    loads: dict     # MIM loads, {top net: (bottom net, w, l)}
    otas: list      # (inn, out, inp) of OTA1 and OTA2
    switches: list  # rows of switch items


def read_section(name):
    """Everything that the layout draws of one section, from its netlists."""
    path = ROOT / "spice" / f"{name}.spice"
    ports, _, body = subckt(path, name)
    try:
        units = read_units(path, SECTION_CAPS)
    except ValueError as error:
        raise SystemExit(str(error)) from None
    plates = {}
    for line in body:
        fields = line.split()
        if re.match(r"cu\d+$", fields[-1]):
            cap = fields[0][1:].rsplit("_", 1)[0].lower()
            if plates.setdefault(cap, tuple(fields[1:3])) != tuple(fields[1:3]):
                raise SystemExit(f"{path}: {cap} has units on {plates[cap]} and on {tuple(fields[1:3])}")
    for cap, nets in plates.items():
        unknown = [net for net in nets if net not in ORDER]
        if unknown:
            raise SystemExit(f"{path}: {cap} has a plate on {unknown}, which the array has no channel line for")

    # the core's ports as the section names them
    cores = [line.split() for line in body if line.split()[-1] == "biquad_core"]
    if len(cores) != 1:
        raise SystemExit(f"{path}: expected one biquad_core instance, found {len(cores)}")
    core = ROOT / "spice" / "biquad_core.spice"
    core_ports, _, core_body = subckt(core, "biquad_core")
    nets = dict(zip(core_ports, cores[0][1:-1]))

    otas = []
    for instance in OTAS:
        lines = [line.split() for line in core_body if line.split()[0] == instance]
        if len(lines) != 1 or lines[0][-1] != "ota":
            raise SystemExit(f"{core}: the layout draws {instance} as an OTA, and the netlist has no such instance")
        inp, inn, out, *rest = (nets.get(net, net) for net in lines[0][1:-1])
        if rest != ["vbn", "vbp", "vcn", "vcp", "vdd", "vss"]:
            raise SystemExit(f"{core}: {instance} has its bias and supply ports on {rest}, the layout draws them "
                             f"on vbn vbp vcn vcp vdd vss")
        otas.append((inn, out, inp))

    found = switches(core, "biquad_core", nets)
    rows, drawn = [], []
    for kind, names in SWITCH_ROWS:
        row = []
        for instance in names:
            if instance not in found:
                raise SystemExit(f"{core}: the layout places switch {instance}, which the netlist does not have")
            item = found[instance]
            if isinstance(item[0], tuple):
                item = item[0] if kind == "n" else item[1]
            elif kind == "p":
                raise SystemExit(f"{core}: {instance} is placed in the pfet row but has no pfet")
            row.append(item)
            drawn.append((instance, kind))
        rows.append(row)
    wanted = [(instance, kind) for instance, item in found.items()
              for kind in (("n", "p") if isinstance(item[0], tuple) else ("n",))]
    if sorted(drawn) != sorted(wanted):
        unplaced = [f"{instance} ({kind}fet)" for instance, kind in sorted(set(wanted) - set(drawn))]
        twice = sorted({instance for instance in drawn if drawn.count(instance) > 1})
        raise SystemExit(f"{core}: the switch rows of the layout leave out {unplaced} and place {twice} twice")
    return Section(name, ports, units, plates, loads(path), otas, rows)


def loads(path):
    """The section's own MIM loads from its netlist: {top net: (bottom net, w, l)}."""
    found = {}
    pattern = r"X\S+\s+(\S+)\s+(\S+)\s+sky130_fd_pr__cap_mim_m3_1\s+w=([\d.]+)\s+l=([\d.]+)"
    for line in path.read_text().splitlines():
        match = re.match(pattern, line)
        if match:
            top, bottom, w, l = match.groups()
            found[top] = (bottom, float(w), float(l))
    if set(found) != {"out", "v2"}:
        raise SystemExit(f"{path} gives MIM loads on {sorted(found)}, the layout draws them on out and v2")
    return found


# Capacitor array

ORDER = ["vg1", "vg2", "in_top", "cp_top", "fr_top", "out", "v2", "in_bot", "cp_bot", "fr_bot"]


def shielded(nets, outer=False):
    """Lines of one channel zone, with a vss line between every two signal lines, and at both
    edges too where outer is set."""
    lines = []
    for net in sorted(nets - {"vss"}, key=ORDER.index):
        lines += ["vss", net] if lines or outer else [net]
    if outer and lines:
        return lines + ["vss"]
    return lines if "vss" in lines or "vss" not in nets else lines + ["vss"]


def plan_array(units, plates, plate, capm):
    """Units and channel lines of the array, with x from 0 at its left edge and y from 0 at its foot."""
    size = array_size(units)
    grid = assign(units, size)
    count = size + 2
    half = count // 2
    nets = {}
    for column in range(count):
        for row in range(count):
            name = grid.get((column - half, row - half))
            nets[column, row] = plates[name] if name else ("vss", "vss")
    (px0, py0), (px1, py1) = plate
    (cx0, cy0), (cx1, cy1) = capm
    top_x = (cx0 + cx1) / 2 - px0
    tab_x = px1 - 0.8 - px0
    units_at, lines, stubs = [], [], []
    line_y, zone = {}, {}
    rows = range(count)

    # Even rows send their top plates up and their bottom plates down, odd rows the other way, so
    # that one channel serves the rows on both its sides and every line is shared by two rows.
    def top_channel(row):
        return row + 1 if row % 2 == 0 else row

    def bottom_channel(row):
        return row if row % 2 == 0 else row + 1

    y = 0.0
    for channel in range(count + 1):
        side = "bottom" if channel % 2 == 0 else "top"
        plate_side = 0 if side == "top" else 1
        owner = top_channel if side == "top" else bottom_channel
        # top-plate lines are shielded from the bottom plates of both rows beside them as well
        zone[channel] = shielded({nets[c, r][plate_side] for c in range(count) for r in rows if owner(r) == channel},
                                 outer=side == "top")
        # met3 must keep 1.2 um from a bottom plate and 1.34 um from capm
        y += PLATE_CLEAR
        for k, net in enumerate(zone[channel]):
            line_y[side, channel, net, k] = y + (WIRE / 2 if side == "top" else 0.15)
            y += LINE3 if side == "top" else LINE2
        y += PLATE_CLEAR
        if channel == count:
            break
        row = channel
        up = row % 2 == 0
        for c in range(count):
            origin = (c * UNIT_PITCH - px0, y - py0)
            top_net, bottom_net = nets[c, row]
            units_at.append((origin, grid.get((c - half, row - half))))
            stubs.append(("top", c * UNIT_PITCH + top_x + (-1.5 if up else 1.5),
                          y + (cy1 - py0 - 0.3 if up else cy0 - py0 + 0.3), ("top", top_channel(row), top_net)))
            stubs.append(("bottom", c * UNIT_PITCH + tab_x - (0 if up else 2.0),
                          y + (0.2 if up else py1 - py0 - 0.2), ("bottom", bottom_channel(row), bottom_net)))
        y += py1 - py0
    stubs = [(kind, x, y0, (key[0], key[1], key[2], zone[key[1]].index(key[2]))) for kind, x, y0, key in stubs]
    widest = max(x for _, x, _, _ in stubs)
    for (side, channel, net, index), at in line_y.items():
        xs = [x for kind, x, _, key in stubs if key == (side, channel, net, index)]
        lines.append((net, at, M3 if side == "top" else M2, max(xs, default=widest)))
    stubs = [(kind, x, y0, line_y[key], key[2]) for kind, x, y0, key in stubs]
    return units_at, lines, stubs, count * UNIT_PITCH, y, grid, size


def build(section, folder):
    # the output load above OTA1 and the v2 load below OTA2, each next to its own OTA
    mims = {net: ("cap", w, l, net, bottom) for net, (bottom, w, l) in section.loads.items()}
    (inn1, out1, inp1), (inn2, out2, inp2) = section.otas
    rows = [[mims["out"]]] + ota_rows(1, inn1, out1, inp1) + section.switches \
        + ota_rows(2, inn2, out2, inp2)[::-1] + [[mims["v2"]]]
    specs = sorted({item[:4] for row in rows for item in row if item[0] != "cap"}, key=str)
    devices = generate(specs, folder)
    placed, stubs, zones, column_right, column_bottom = place_column(rows, devices)
    unit, plate, capm = unit_cell()
    units_at, lines, array_stubs, array_width, array_height, grid, size = plan_array(section.units, section.plates, plate, capm)
    array_y = snap(column_bottom / 2 - array_height / 2)
    lines = [(net, y + array_y, layer, x_max) for net, y, layer, x_max in lines]

    # column tracks
    tracks = {}
    for pin, zone in stubs:
        net, direction = pin[0], pin[4]
        tracks.setdefault((zone, direction, net), []).append(pin[1])
    for zone, keys in enumerate(zones):
        if ("shield", "vss") in keys:
            tracks[(zone, "shield", "vss")] = [0.0, column_right]
    track_y = {key: zones[key[0]][key[1:]] for key in tracks}
    by_net = {}
    for key in tracks:
        by_net.setdefault(key[2], []).append(key)
    array_nets = {net for net, *_ in lines}
    trunked = {net for net, keys in by_net.items() if len(keys) > 1 or net in array_nets or net in section.ports}

    # jumpers between the column's trunks and the array's, clear of every track and line
    taken = [track_y[key] for key in tracks] + [y for _, y, _, _ in lines]
    jumper = {}
    for net in sorted(array_nets & set(by_net)):
        wanted = sum(track_y[key] for key in by_net[net]) / len(by_net[net])
        wanted = min(max(wanted, array_y + 1.0), array_y + array_height - 1.0)
        jumper[net] = free_y(wanted, taken)
        taken.append(jumper[net])

    # column bundle: clocks next to the devices, array nets next to the array
    spans = {}
    for net in trunked & set(by_net):
        ys = [track_y[key] for key in by_net[net]] + ([jumper[net]] if net in jumper else [])
        spans[net] = (min(ys), max(ys))
    groups = [{n for n in spans if n.startswith("phi")}, {n for n in spans if n not in array_nets and not n.startswith("phi")},
              {n for n in spans if n in array_nets}]
    trunk_x, x = {}, column_right + 1.0
    for group, pitch in zip(groups, (TRACK, TRACK, WIDE)):
        columns, width = pack({n: spans[n] for n in group})
        for net, k in columns.items():
            trunk_x[net] = x + k * pitch + WIRE / 2
        x += width * pitch + 1.0
    array_trunk_x = {}
    array_spans = {}
    for net in array_nets:
        ys = [y for n, y, _, _ in lines if n == net] + ([jumper[net]] if net in jumper else [])
        array_spans[net] = (min(ys), max(ys))

    # The array's trunks run the whole height of the array, so a top-plate trunk beside its own
    # bottom-plate trunk would add to that capacitor alone. Bottom-plate trunks go on the left,
    # then vss, then the top-plate trunks next to the array.
    tops = {top for top, _ in section.plates.values()}
    order = sorted(array_nets - tops - {"vss"}, key=ORDER.index) + ["vss"] \
        + sorted(array_nets & tops, key=ORDER.index)
    x += 1.0
    for k, net in enumerate(order):
        array_trunk_x[net] = x + k * WIDE + WIRE / 2
    array_x = x + len(order) * WIDE + 2.0

    cell = Layout(section.name)
    draw = cell.top

    # devices and their stubs
    for item, x0, y0 in placed:
        if item[0] == "cap":
            draw_mim(draw, x0, y0, item[1], item[2])
            box(draw, M3, x0 - 2.0, y0 + item[2] - 1.5, x0, y0 + item[2] + 0.2)
        else:
            draw.add(gdstk.Reference(devices[item[:4]].cell, (x0, y0)))
            cell.use(devices[item[:4]].cell)
    for row in rows:
        wells = [(x0 + devices[item[:4]].well[0][0], y0 + devices[item[:4]].well[0][1],
                  x0 + devices[item[:4]].well[1][0], y0 + devices[item[:4]].well[1][1])
                 for item, x0, y0 in placed if item in row and item[0] != "cap" and devices[item[:4]].well]
        if wells:
            box(draw, NWELL, min(w[0] for w in wells), min(w[1] for w in wells),
                max(w[2] for w in wells), max(w[3] for w in wells))
    for (net, x0, y0, layer, direction), zone in stubs:
        ty = zones[zone][(direction, net)]
        if layer == M1:
            via1(draw, x0, y0)
            box(draw, M2, x0 - STUB / 2, y0, x0 + STUB / 2, ty)
            via2(draw, x0, ty)
        elif layer == M3:
            via2(draw, x0, y0)
            box(draw, M2, x0 - STUB / 2, y0, x0 + STUB / 2, ty)
            via2(draw, x0, ty)
        else:
            box(draw, M4, x0 - WIRE / 2, y0, x0 + WIRE / 2, ty)
            via3(draw, x0, ty)

    # tracks, trunks and jumpers
    for key, xs in tracks.items():
        net, y0 = key[2], track_y[key]
        ends = xs + ([trunk_x[net]] if net in trunk_x else [])
        box(draw, M3, min(ends) - WIRE / 2, y0 - WIRE / 2, max(ends) + WIRE / 2, y0 + WIRE / 2)
        if net in trunk_x:
            via3(draw, trunk_x[net], y0)
    for net, (low, high) in spans.items():
        box(draw, M4, trunk_x[net] - WIRE / 2, low - 0.4, trunk_x[net] + WIRE / 2, high + 0.4)
    for net, y0 in jumper.items():
        box(draw, M3, trunk_x[net] - WIRE / 2, y0 - WIRE / 2, array_trunk_x[net] + WIRE / 2, y0 + WIRE / 2)
        via3(draw, trunk_x[net], y0)
        via3(draw, array_trunk_x[net], y0)
    for net, (low, high) in array_spans.items():
        box(draw, M4, array_trunk_x[net] - WIRE / 2, low - 0.4, array_trunk_x[net] + WIRE / 2, high + 0.4)

    # array units, stubs and lines
    for (ux, uy), name in units_at:
        draw.add(gdstk.Reference(unit, (array_x + ux, array_y + uy)))
    cell.use(unit)
    for kind, x0, y0, line, net in array_stubs:
        x0, y0, line = x0 + array_x, y0 + array_y, line + array_y
        if kind == "top":
            top_contact(draw, x0, y0, UNIT_VIAS)
            box(draw, M4, x0 - WIRE / 2, y0, x0 + WIRE / 2, line)
            via3(draw, x0, line)
        else:
            box(draw, M3, x0 - WIRE / 2, y0, x0 + WIRE / 2, line)
            via2(draw, x0, line, along_x=True)
    for net, y0, layer, x_max in lines:
        x0 = array_trunk_x[net]
        if layer == M3:
            box(draw, M3, x0 - WIRE / 2, y0 - WIRE / 2, array_x + x_max + 0.3, y0 + WIRE / 2)
        else:
            box(draw, M2, x0 - 0.3, y0 - 0.15, array_x + x_max + 0.3, y0 + 0.15)
            via2(draw, x0, y0, along_x=True)
            square(draw, M3, x0, y0, WIRE / 2, 0.31)
        via3(draw, x0, y0)

    # port labels, on the trunks where there are any
    for net in section.ports:
        if net in trunk_x:
            low, high = spans[net]
            draw.add(gdstk.Label(net, (trunk_x[net], (low + high) / 2), layer=LABEL[M4][0], texttype=LABEL[M4][1]))
        elif net in by_net:
            key = by_net[net][0]
            draw.add(gdstk.Label(net, (min(tracks[key]), track_y[key]), layer=LABEL[M3][0], texttype=LABEL[M3][1]))
        else:
            # a port with no device in this section still gets a drawn, labelled stub
            k = [p for p in section.ports if p not in by_net].index(net)
            box(draw, M4, -3.0 - k * TRACK - WIRE / 2, -4.0, -3.0 - k * TRACK + WIRE / 2, -1.0)
            draw.add(gdstk.Label(net, (-3.0 - k * TRACK, -2.5), layer=LABEL[M4][0], texttype=LABEL[M4][1]))
    return cell, grid, size


def array_map(grid, size):
    """Text map of the array, top row first: one letter a unit, a dot for a dummy."""
    letters = {"c_int1": "A", "c_int2": "B", "c_in": "I", "c_couple": "C", "c_freq": "F", "c_damp": "D"}
    half = size // 2 + 1
    rows = []
    for y in range(half, -half - 1, -1):
        rows.append(" ".join(letters.get(grid.get((x, y)), ".") for x in range(-half, half + 1)))
    return "\n".join(rows)


def plot(cell, path):
    """A small picture of the drawn section: wells, diffusion, poly, metals 2 to 4 and MIM plates."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.collections import PolyCollection

    shown = [(NWELL, "#c8e6c9"), ((65, 20), "#66bb6a"), ((66, 20), "#e53935"), (M2, "#42a5f5"),
             (M3, "#ab47bc"), (CAPM, "#ffca28"), (M4, "#26a69a")]
    flat = cell.copy(cell.name + "_flat").flatten()
    (x0, y0), (x1, y1) = flat.bounding_box()
    figure, axes = plt.subplots(figsize=(6, 6 * (y1 - y0) / (x1 - x0)))
    for layer, colour in shown:
        polygons = [p.points for p in flat.polygons if (p.layer, p.datatype) == layer]
        axes.add_collection(PolyCollection(polygons, facecolors=colour, edgecolors="none", alpha=0.55))
    axes.set_xlim(x0, x1)
    axes.set_ylim(y0, y1)
    axes.set_aspect("equal")
    axes.set_xlabel("um")
    axes.set_title(f"{cell.name}, {x1 - x0:.0f} x {y1 - y0:.0f} um")
    figure.tight_layout()
    figure.savefig(path, dpi=110)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("section", choices=SECTIONS)
    parser.add_argument("--out", help="GDS file to write (default build/gds/SECTION.gds)")
    parser.add_argument("--map", action="store_true", help="print the array's assignment of units")
    parser.add_argument("--plot", help="also draw a PNG of the layout here")
    args = parser.parse_args()
    out = Path(args.out or f"build/gds/{args.section}.gds")
    out.parent.mkdir(parents=True, exist_ok=True)
    cell, grid, size = build(read_section(args.section), Path("build/layout", args.section).resolve())
    cell.library.write_gds(str(out))
    if args.map:
        print(array_map(grid, size))
    if args.plot:
        plot(cell.top, args.plot)
    (x0, y0), (x1, y1) = cell.top.bounding_box()
    print(f"{out}: {x1 - x0:.1f} x {y1 - y0:.1f} um")


if __name__ == "__main__":
    main()
